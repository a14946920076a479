# ---------------------------------------------------------------------------
# test_repository.py : committed Liberty against the [[rebuilt]] rows
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the -D method=... variants of each configuration in CI
CI_METHODS = {"elt_methods.toml": ("eq1fit", "magic", "perimeter", "split")}


def committed_paths() -> set[str]:
    named = set()
    for configuration in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(configuration.read_text()).get("rebuilt", []):
            path = row["committed"]
            if "$" in path:
                named |= {path.replace("${method}", method).replace("$method", method)
                          for method in CI_METHODS[configuration.name]}
            else:
                named.add(path)
    return named


def test_rebuilt_rows_exist():
    assert committed_paths()


def test_every_libs_file_is_named_by_a_rebuilt_row():
    files = {path.relative_to(ROOT).as_posix() for path in (ROOT / "libs").rglob("*") if path.is_file()}
    assert files
    assert files - committed_paths() == set()


def test_every_rebuilt_committed_file_is_present():
    missing = {path for path in committed_paths() if not (ROOT / path).is_file()}
    assert missing == set()
