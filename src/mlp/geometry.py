# ---------------------------------------------------------------------------
# geometry.py : Eq. 1 and the unit ELT's drawn figures
# ---------------------------------------------------------------------------
"""Effective aspect ratio of an enclosed-gate NMOS.

Eq. 1 is taken from "Study of n-channel MOSFETs with an enclosed-gate layout
in a 0.18 micron CMOS technology", Section II.A, read as three terms: the
straight edges, the cut corners and the corner transistors.  All lengths are
in micrometres.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class GeometryError(ValueError):
    """A point outside the validity limits of Eq. 1."""


ALPHA_STUDY = 0.05
ALPHA_FITTED = 0.056


@dataclass(frozen=True)
class Aspect:
    d: float
    c: float
    alpha: float
    strip: float
    length: float
    ld: float
    k: float
    leff: float
    edge_term: float
    corner_cut_term: float
    corner_term: float
    aspect: float
    width: float
    leff_limit: float
    length_limit: float
    aspect_limit: float


# ---------------------------------------------------------------------------
# Eq. 1 terms
# ---------------------------------------------------------------------------

def corner_term(alpha: float, k: float) -> float:
    return k * (1.0 - alpha) / (0.5 * math.sqrt(alpha**2 + 2.0 * alpha + 5.0) * math.log(1.0 / alpha))


def edge_term(d: float, alpha: float, leff: float) -> float:
    return 4.0 * 2.0 * alpha / math.log(d / (d - 2.0 * alpha * leff))


def corner_cut_term(d: float, c: float, leff: float) -> float:
    inner_cut = d - 2.0 * c
    return 3.0 * (d - inner_cut) / (2.0 * leff)


def k_factor(strip: float, length: float) -> float:
    return 8.0 - strip / length


def leff_limit(d: float, c: float, alpha: float) -> float:
    # d - 2*alpha*Leff >= sqrt(2)*c, solved for Leff
    return (d - math.sqrt(2.0) * c) / (2.0 * alpha)


# ---------------------------------------------------------------------------
# the study's aspect bound
# ---------------------------------------------------------------------------

# The study states 2.23 without its derivation. It is read as the corner term at the
# length bound of the study's own device (d 0.54 um, c 0.1/sqrt 2 um, A 0.18 um, LD
# 0.014 um), and held fixed for every geometry.
STUDY_DEVICE = {"d": 0.54, "c": 0.1 / math.sqrt(2.0), "alpha": ALPHA_STUDY, "strip": 0.18, "ld": 0.014}
ASPECT_LIMIT = corner_term(
    STUDY_DEVICE["alpha"],
    k_factor(STUDY_DEVICE["strip"],
             leff_limit(STUDY_DEVICE["d"], STUDY_DEVICE["c"], STUDY_DEVICE["alpha"]) + STUDY_DEVICE["ld"]))


# ---------------------------------------------------------------------------
# guarded evaluation
# ---------------------------------------------------------------------------

def aspect(d: float, c: float, alpha: float, strip: float, length: float, ld: float) -> Aspect:
    for name, value in (("d", d), ("c", c), ("alpha", alpha), ("strip", strip), ("L", length), ("LD", ld)):
        if not math.isfinite(value):
            raise GeometryError(f"{name} = {value} is not a finite number")
    if not 0.0 < alpha < 1.0:
        raise GeometryError(f"alpha = {alpha} lies outside 0 < alpha < 1")
    if d <= 0.0:
        raise GeometryError(f"d = {d} um must be positive")
    if length <= 0.0:
        raise GeometryError(f"L = {length} um must be positive")
    leff = length - ld
    if leff <= 0.0:
        raise GeometryError(f"Leff = L - LD = {leff:.4g} um must be positive")
    if not 0.0 <= c < d / 2.0:
        raise GeometryError(f"c = {c} um lies outside 0 <= c < d/2 = {d / 2.0:.4g} um")
    if strip < 0.0 or not strip < 8.0 * length:
        raise GeometryError(f"strip A = {strip} um lies outside 0 <= A < 8*L = {8.0 * length:.4g} um (K > 0)")

    # Compared in picometres so that the limit as printed (4.40 um) is accepted
    limit = leff_limit(d, c, alpha)
    if round(leff * 1e6) > round(limit * 1e6):
        raise GeometryError(
            f"Leff = {leff:.4f} um exceeds the length limit {limit:.4f} um "
            f"(drawn L {limit + ld:.4f} um at LD {ld} um): d - 2*alpha*Leff < sqrt(2)*c")

    k = k_factor(strip, length)
    edges = edge_term(d, alpha, leff)
    cuts = corner_cut_term(d, c, leff)
    corners = corner_term(alpha, k)
    total = edges + cuts + corners

    aspect_limit = ASPECT_LIMIT
    if total < aspect_limit:
        raise GeometryError(f"(W/L)eff = {total:.4f} lies below the aspect limit {aspect_limit:.4f}")

    return Aspect(d=d, c=c, alpha=alpha, strip=strip, length=length, ld=ld, k=k, leff=leff,
                  edge_term=edges, corner_cut_term=cuts, corner_term=corners, aspect=total,
                  width=total * leff, leff_limit=limit, length_limit=limit + ld,
                  aspect_limit=aspect_limit)


# ---------------------------------------------------------------------------
# unit ELT table
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class UnitElt:
    lm: float
    d: float
    c: float
    strip: float
    outer_cut_step: float
    source_extent: float
    status: str

    @classmethod
    def load(cls, path: Path) -> "UnitElt":
        try:
            table = tomllib.loads(Path(path).read_text())["unit_elt"]
            unit = cls(lm=float(table["lm"]), d=float(table["d"]), c=float(table["c"]),
                       strip=float(table["strip"]), outer_cut_step=float(table["outer_cut_step"]),
                       source_extent=float(table["source_extent"]), status=str(table["status"]))
        except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
            raise GeometryError(f"unit ELT table {path}: {error!r}") from error
        for name in ("lm", "d", "strip", "source_extent"):
            if not getattr(unit, name) > 0.0:
                raise GeometryError(f"unit ELT table {path}: {name} = {getattr(unit, name)} must be positive")
        if not 0.0 <= unit.c < unit.d / 2.0 or unit.outer_cut_step < 0.0:
            raise GeometryError(f"unit ELT table {path}: corner cut c = {unit.c}, step {unit.outer_cut_step} "
                                "out of range")
        return unit

    # inner diffusion (drain), an octagon of side d and cut leg c
    @property
    def drain_area(self) -> float:
        return self.d**2 - 2.0 * self.c**2

    @property
    def drain_perimeter(self) -> float:
        return 4.0 * (self.d - 2.0 * self.c) + 4.0 * math.sqrt(2.0) * self.c

    # outer gate edge, the inner octagon grown by lm with its cut leg on the grid
    @property
    def gate_outer(self) -> float:
        return self.d + 2.0 * self.lm

    @property
    def outer_cut(self) -> float:
        return self.c + self.outer_cut_step if self.c > 0.0 else 0.0

    @property
    def outer_area(self) -> float:
        return self.gate_outer**2 - 2.0 * self.outer_cut**2

    @property
    def outer_perimeter(self) -> float:
        return 4.0 * (self.gate_outer - 2.0 * self.outer_cut) + 4.0 * math.sqrt(2.0) * self.outer_cut

    @property
    def diagonal_length(self) -> float:
        """Gate length across a cut corner."""
        return (2.0 * self.lm - self.outer_cut_step) / math.sqrt(2.0) if self.c > 0.0 else self.lm

    # gate: the ring, and the strip where it crosses the source to its contact
    @property
    def ring_area(self) -> float:
        return self.outer_area - self.drain_area

    @property
    def strip_area(self) -> float:
        return self.strip * self.source_extent

    @property
    def gate_area(self) -> float:
        return self.ring_area + self.strip_area

    @property
    def centre_perimeter(self) -> float:
        return (self.drain_perimeter + self.outer_perimeter) / 2.0

    @property
    def perimeter_width(self) -> float:
        """Centre-line perimeter of the gate ring, the strip left out: the naive width."""
        return self.centre_perimeter

    # gate edges facing each terminal
    @property
    def drain_edge(self) -> float:
        return self.drain_perimeter

    @property
    def source_edge(self) -> float:
        """Outer gate edge less the strip's foot, plus the strip's two sides over the source."""
        return self.outer_perimeter - self.strip + 2.0 * self.source_extent

    # outer diffusion (source), a square ring crossed by the strip
    @property
    def source_side(self) -> float:
        return self.gate_outer + 2.0 * self.source_extent

    @property
    def source_area(self) -> float:
        return self.source_side**2 - self.outer_area - self.strip_area

    @property
    def source_perimeter(self) -> float:
        return 4.0 * self.source_side - self.strip + self.source_edge

    def aspect(self, alpha: float, ld: float) -> Aspect:
        return aspect(self.d, self.c, alpha, self.strip, self.lm, ld)
