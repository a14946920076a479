# ---------------------------------------------------------------------------
# layout.py : unit ELT layout generator
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mlp import geometry

CELL = "unit_elt"
GRID = 5                     # nm, the kit's manufacturing grid

# sky130 GDS layer and datatype
LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "label": (68, 5),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}

# fixed enclosures (nm)
POLY_LICON = 50              # poly around licon across the strip (licon.8)
LI_LICON = 80                # li beyond licon on two opposite sides (li.5)
LI_SPACE = 170               # li to li (li.3)

# mcon and its met1 pad; every port is labelled on met1
MCON = 170
MET1_PAD = (230, 370)


class LayoutError(ValueError):
    """A table that cannot be drawn on the kit's grid."""


@dataclass(frozen=True)
class Rules:
    licon: float
    licon_gate_space: float
    gate_pad_space: float
    poly_enclosure: float
    npc_enclosure: float
    guard_space: float
    guard_width: float
    implant_margin: float

    @classmethod
    def load(cls, path: Path) -> "Rules":
        try:
            table = tomllib.loads(Path(path).read_text())["layout"]
            return cls(**{name: float(table[name]) for name in cls.__dataclass_fields__})
        except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
            raise LayoutError(f"layout table {path}: {error!r}") from error


def nm(value: float, name: str) -> int:
    """A table length in nanometres, which must lie on the grid."""
    whole = round(value * 1000.0)
    if abs(whole - value * 1000.0) > 1e-6 or whole % GRID:
        raise LayoutError(f"{name} = {value} um is off the {GRID} nm grid")
    return whole


# ---------------------------------------------------------------------------
# shapes
# ---------------------------------------------------------------------------

def rectangle(left: float, bottom: float, right: float, top: float) -> kdb.Region:
    return kdb.Region(kdb.Box(round(left), round(bottom), round(right), round(top)))


def centred(x: float, y: float, width: float, height: float | None = None) -> kdb.Region:
    height = width if height is None else height
    return rectangle(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def octagon(half: int, cut: int) -> kdb.Region:
    """Square of side 2*half with 45 degree corner cuts of leg `cut`."""
    if cut == 0:
        return rectangle(-half, -half, half, half)
    points = [(-half + cut, -half), (half - cut, -half), (half, -half + cut), (half, half - cut),
              (half - cut, half), (-half + cut, half), (-half, half - cut), (-half, -half + cut)]
    return kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in points]))


# ---------------------------------------------------------------------------
# unit ELT
# ---------------------------------------------------------------------------

def shapes(unit: geometry.UnitElt, rules: Rules) -> tuple[dict[str, kdb.Region], dict[str, tuple[int, int]]]:
    """Regions by layer and port label positions, in nm about the drain centre.

    The strip leaves the ring towards +x across the source diffusion, so the ring is closed.
    """
    lm = nm(unit.lm, "lm")
    d = nm(unit.d, "d")
    if d % (2 * GRID):
        raise LayoutError(f"d = {unit.d} um: half of it is off the {GRID} nm grid")
    cut = nm(unit.c, "c")
    outer_cut = cut + nm(unit.outer_cut_step, "outer_cut_step") if cut else 0
    strip = nm(unit.strip, "strip")
    source = nm(unit.source_extent, "source_extent")
    if strip % (2 * GRID):
        raise LayoutError(f"strip = {unit.strip} um must be a whole multiple of {2 * GRID} nm to centre it")
    licon = nm(rules.licon, "licon")
    gate_space = nm(rules.licon_gate_space, "licon_gate_space")
    pad_space = nm(rules.gate_pad_space, "gate_pad_space")
    poly_enclosure = nm(rules.poly_enclosure, "poly_enclosure")
    npc_enclosure = nm(rules.npc_enclosure, "npc_enclosure")
    guard_space = nm(rules.guard_space, "guard_space")
    guard_width = nm(rules.guard_width, "guard_width")
    margin = nm(rules.implant_margin, "implant_margin")
    # contacts and the ring are placed about their centre lines, so their halves must lie on the grid too
    for name, value in (("licon", licon), ("guard_width", guard_width)):
        if value % (2 * GRID):
            raise LayoutError(f"{name} = {value / 1000:g} um: half of it is off the {GRID} nm grid")

    inner = d // 2
    outer = inner + lm
    edge = outer + source
    regions = {name: kdb.Region() for name in LAYERS if name != "label"}

    # diffusion
    regions["diff"] = rectangle(-edge, -edge, edge, edge)

    # gate ring, strip and gate pad
    pad_left = edge + pad_space
    pad_x = pad_left + licon / 2
    pad = centred(pad_x, 0, licon + 2 * POLY_LICON, licon + 2 * poly_enclosure)
    regions["poly"] = (octagon(outer, outer_cut) - octagon(inner, cut)) \
        + rectangle(outer - GRID, -strip / 2, pad_x, strip / 2) + pad
    regions["licon"] += centred(pad_x, 0, licon)
    regions["npc"] += centred(pad_x, 0, licon + 2 * npc_enclosure)
    regions["li"] += centred(pad_x, 0, licon, licon + 2 * LI_LICON)

    # drain contact
    regions["licon"] += centred(0, 0, licon)
    regions["li"] += centred(0, 0, licon, licon + 2 * LI_LICON)

    # source contacts: side centres clear of the strip, and the four corners
    middle = outer + gate_space + licon // 2
    for x, y in ((-middle, 0), (0, middle), (0, -middle),
                 (middle, middle), (-middle, middle), (middle, -middle), (-middle, -middle)):
        regions["licon"] += centred(x, y, licon)
    # inner edge on the licons' inner edges, to keep li.3 to the drain li
    reach = middle - licon // 2
    source_li = rectangle(-edge - 30, -edge - 30, edge + 30, edge + 30) - rectangle(-reach, -reach, reach, reach)
    # opened beside the gate pad's li
    opening = licon / 2 + LI_LICON + LI_SPACE
    regions["li"] += source_li - rectangle(outer, -opening, edge + 60, opening)

    # p+ guard ring
    guard_in = (-edge - guard_space, -edge - guard_space,
                pad.bbox().right + guard_space, edge + guard_space)
    guard_out = (guard_in[0] - guard_width, guard_in[1] - guard_width,
                 guard_in[2] + guard_width, guard_in[3] + guard_width)
    ring = rectangle(*guard_out) - rectangle(*guard_in)
    regions["tap"] = ring
    regions["li"] += ring
    regions["psdm"] = rectangle(*(value + sign * margin for value, sign in zip(guard_out, (-1, -1, 1, 1)))) \
        - rectangle(*(value - sign * margin for value, sign in zip(guard_in, (-1, -1, 1, 1))))
    regions["nsdm"] = rectangle(-edge - margin, -edge - margin, edge + margin, edge + margin)
    along = guard_in[1] - guard_width // 2
    across = guard_in[0] - guard_width // 2
    east = guard_in[2] + guard_width // 2
    top = -along
    pitch = 2 * licon
    for x in range(across + pitch, east - pitch + 1, pitch):
        regions["licon"] += centred(x, along, licon) + centred(x, top, licon)
    for y in range(along + pitch, top - pitch + 1, pitch):
        regions["licon"] += centred(across, y, licon) + centred(east, y, licon)

    # met1 pads over mcons, one per port
    ports = {"D": (0, 0), "G": (pad_x, 0), "S": (-middle, 0), "B": (0, along)}
    for name, (x, y) in ports.items():
        width, height = MET1_PAD if name != "B" else MET1_PAD[::-1]
        regions["mcon"] += centred(x, y, MCON)
        regions["met1"] += centred(x, y, width, height)
    return {name: region.merged() for name, region in regions.items()}, ports


def draw(unit: geometry.UnitElt, rules: Rules) -> kdb.Layout:
    regions, ports = shapes(unit, rules)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for name, region in regions.items():
        if not region.is_empty():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region)
    labels = layout.layer(*LAYERS["label"])
    for name, (x, y) in ports.items():
        cell.shapes(labels).insert(kdb.Text(name, kdb.Trans(round(x), round(y))))
    return layout


def write_gds(unit_path: Path, path: Path) -> Path:
    unit = geometry.UnitElt.load(unit_path)
    rules = Rules.load(unit_path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(unit, rules).write(str(path))
    return path


# ---------------------------------------------------------------------------
# figures read back from the drawn polygons
# ---------------------------------------------------------------------------

def edge_length(edges: kdb.Region | kdb.Edges) -> float:
    """Length in um of a region's outline or of an edge set, each 45 degree edge taken exactly."""
    if isinstance(edges, kdb.Region):
        edges = edges.edges()
    return sum(math.hypot(edge.dx(), edge.dy()) for edge in edges) / 1000.0


def drawn_figures(path: Path) -> dict[str, float]:
    """Gate area, gate edges and junctions of a GDS, in um and um2.

    The gate is the ring and the strip's part over the source. The drain is the ring's hole, and
    the source is the rest of the diffusion.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    if cell is None:
        raise LayoutError(f"{path} has no cell {CELL}")

    def region(name: str) -> kdb.Region:
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    diff, poly = region("diff"), region("poly")
    # merged again, because the boolean may give the ring as one polygon with a cut line
    gate = (diff & poly).merged()
    channels = (diff - poly).merged()
    if gate.count() != 1:
        raise LayoutError(f"{path}: {gate.count()} gate regions, not one")
    (shape,) = list(gate.each())
    if shape.holes() != 1:
        raise LayoutError(f"{path}: the gate is not one closed ring")
    drain = kdb.Region(kdb.Polygon(list(shape.each_point_hole(0))))
    source = channels - kdb.Region(kdb.Polygon(list(shape.each_point_hull())))
    if source.count() != 1 or (channels - drain - source).count() != 0:
        raise LayoutError(f"{path}: the diffusion outside the gate is not one source")

    def shared(first: kdb.Region, second: kdb.Region) -> float:
        return edge_length(first.edges() & second.edges())

    return {"gate_area": gate.area() / 1e6, "drain_area": drain.area() / 1e6,
            "drain_perimeter": edge_length(drain), "drain_edge": shared(gate, drain),
            "source_area": source.area() / 1e6, "source_perimeter": edge_length(source),
            "source_edge": shared(gate, source)}
