# ---------------------------------------------------------------------------
# store.py : the result cache and its keys
# ---------------------------------------------------------------------------
# Outside the key's own sources: a change here changes how results are kept, never a figure.
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from mlp.spice import INCLUDE, LIBNGSPICE, Job, Point, SpiceError, files_state

# ---------------------------------------------------------------------------
# keys
# ---------------------------------------------------------------------------

_file_digests: dict[tuple[str, int, int], str] = {}


def _file_digest(path: Path) -> str:
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _file_digests:
        _file_digests[memo] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[memo]


def included_files(text: str, base: Path) -> list[Path]:
    """Every file a deck reads, each once, followed through .include as a worker writes them out
    (spice.files_state), so that the key and the loaded circuit cover the same files."""
    return list(dict.fromkeys(Path(path) for path, _, _ in files_state(text, base)))


def engine_digest(measure_sources: list[Path], header_key: str) -> str:
    digest = hashlib.sha256()
    if not LIBNGSPICE.is_file():
        raise SpiceError(f"libngspice not found at {LIBNGSPICE}")
    digest.update(_file_digest(LIBNGSPICE).encode())
    for source in measure_sources:
        digest.update(_file_digest(source).encode())
    digest.update(header_key.encode())
    return digest.hexdigest()


def files_digest(deck: str, base: Path) -> str:
    """The digest of every file the deck reads, with each file's path."""
    digest = hashlib.sha256()
    for path in included_files(deck, base):
        digest.update(str(path).encode())
        digest.update(_file_digest(path).encode())
    return digest.hexdigest()


def point_key(deck: str, base: Path, engine: str, identity: str = "", batch: dict | None = None) -> str:
    """The cache key of one point: its deck, every file the deck reads, the engine and `identity`
    (a Point's stop, largest step and measurement settings). `batch` is a dict kept over one batch of
    points whose files do not change meanwhile: each distinct list of includes is then read and checked
    once per batch, not once per point."""
    if batch is None:
        files = files_digest(deck, base)
    else:
        memo = (tuple(INCLUDE.findall(deck)), str(base))
        if memo not in batch:
            batch[memo] = files_digest(deck, base)
        files = batch[memo]
    digest = hashlib.sha256(deck.encode())
    digest.update(identity.encode())
    digest.update(files.encode())
    digest.update(engine.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self._path(key)
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, key: str, result: dict) -> None:
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.tmp")
        partial.write_text(json.dumps(result))
        partial.replace(path)




class Requests:
    """Points gathered into jobs by name; a point asked for again under any name runs once."""

    def __init__(self, base: Path, engine: str):
        self.base = base
        self.engine = engine
        self.jobs: dict[str, Job] = {}
        self.asked: set[str] = set()
        self.batch: dict = {}          # the requests' files, read once (point_key)

    def ask(self, name: str, point: Point, probes: list[str]) -> str:
        point.key = point_key(point.deck, self.base, self.engine, point.identity, self.batch)
        if point.key not in self.asked:
            self.asked.add(point.key)
            self.jobs.setdefault(name, Job(name, point.circuit or point.deck, [], "arc", probes)).points.append(point)
        return point.key


