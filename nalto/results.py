"""What the checks found, recorded under build/results for nalto.unmet.

One JSON file per result: build/results/<kind>/<name>.json holding
{"passed": bool, "reason": str, "cells": {cell: GDS digest}, ...facts}.
A result that names cells holds only while each cell's build/gds file has
the recorded digest: a layout rebuilt with other geometry voids it.

Results are written by the commands that run the real checks (make library)
and by the tests that check the real cells and views (make test). A test
that plants a fault in a copy records only whether the check caught it,
under damage/<fault> or weakkeeper/ (tests/test_schematic.py and
tests/test_views.py do); a record of the real cells or views is never
written from a damaged copy."""
import hashlib
import json
from pathlib import Path

from nalto.paths import BUILD


def results_dir(build=None) -> Path:
    return Path(build or BUILD) / "results"


def gds_digest(cell: str, build=None):
    """sha256 (16 hex digits) of build/gds/<cell>.gds, or None when absent."""
    p = Path(build or BUILD) / "gds" / f"{cell}.gds"
    if not p.is_file():
        return None
    return hashlib.sha256(p.read_bytes()).hexdigest()[:16]


def record(kind: str, name: str, passed: bool, reason: str = "", cells=(), build=None,
           **facts) -> Path:
    """Write one result; `cells` are the cells it was measured on."""
    from nalto.schematic.netlist import write_atomic
    data = {"passed": bool(passed), "reason": "" if passed else (reason or "failed"),
            "cells": {c: gds_digest(c, build) for c in cells}, **facts}
    return write_atomic(results_dir(build) / kind / f"{name}.json",
                        json.dumps(data, indent=1, sort_keys=True, default=str) + "\n")


def load(kind: str, name: str, build=None):
    p = results_dir(build) / kind / f"{name}.json"
    return json.loads(p.read_text()) if p.is_file() else None
