"""The ngspice bench proved on the kit and2_1 (extracted by Magic into build/)
and on schematic TH22 netlists -- and shown able to fail."""
import os
from itertools import product

import pytest

from nalto.char.bench import CORNERS, SIMPLE, get_corner, make_walk, run_bench
from nalto.paths import BUILD, NaltoError
from nalto.schematic.netlist import NMOS, PMOS, Device, Subckt
from nalto.verify.extract import extract
from nalto.verify.kitcells import kit_cell_gds

AND2 = "sg13g2_and2_1"
WORK = BUILD / "test_bench" / str(os.getpid())


@pytest.fixture(scope="module")
def and2():
    WORK.mkdir(parents=True, exist_ok=True)
    gds = kit_cell_gds(AND2, WORK)
    return extract(gds, AND2, out=WORK / "and2.spice")


def _and2(v, z):
    return v["A"] & v["B"]


def _or2(v, z):
    return v["A"] | v["B"]


def th22_model(v, z):
    if v["A"] and v["B"]:
        return 1
    if not (v["A"] or v["B"]):
        return 0
    return z


def th23_model(v, z):
    s = v["A"] + v["B"] + v["C"]
    return 1 if s >= 2 else 0 if s == 0 else z


def th22_netlist(hold: bool) -> Subckt:
    """Static TH22 (set, reset, hold1, hold0 stacks) or, without hold, the
    dynamic one whose internal node floats in every hold state."""
    n, p = 0.5, 1.0
    d = [Device("MN1", NMOS, "n", "A", "x1", "VSS", n, 0.13),
         Device("MN2", NMOS, "x1", "B", "VSS", "VSS", n, 0.13),
         Device("MP1", PMOS, "y1", "A", "VDD", "VDD", p, 0.13),
         Device("MP2", PMOS, "n", "B", "y1", "VDD", p, 0.13),
         Device("MN5", NMOS, "Z", "n", "VSS", "VSS", n, 0.13),
         Device("MP5", PMOS, "Z", "n", "VDD", "VDD", p, 0.13)]
    if hold:
        d += [Device("MN3", NMOS, "n", "A", "h", "VSS", n, 0.13),
              Device("MN4", NMOS, "n", "B", "h", "VSS", n, 0.13),
              Device("MN6", NMOS, "h", "Z", "VSS", "VSS", n, 0.13),
              Device("MP3", PMOS, "n", "A", "h2", "VDD", p, 0.13),
              Device("MP4", PMOS, "n", "B", "h2", "VDD", p, 0.13),
              Device("MP6", PMOS, "h2", "Z", "VDD", "VDD", p, 0.13)]
    return Subckt("th22_" + ("static" if hold else "nohold"), ["A", "B", "Z", "VDD", "VSS"], d)


def _write(sub: Subckt):
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{sub.name}.spice"
    path.write_text(sub.spice())
    return path


# ------------------------------------------------------------------ walk

def test_walk_covers_every_flip_and_returns_to_null():
    ins = ["A", "B", "C"]
    walk = make_walk(ins, th23_model)
    assert walk[0] == ((0, 0, 0), [], 0) and walk[-1][0] == (0, 0, 0)
    seen = set()
    for (v0, _, z0), (v1, ch, z1) in zip(walk, walk[1:]):
        assert len(ch) == 1 and sum(a != b for a, b in zip(v0, v1)) == 1
        assert z1 == th23_model(dict(zip(ins, v1)), z0)
        seen.add(((v0, z0), ch[0]))
    reachable = {((v, z), i) for v in product((0, 1), repeat=3) for z in (0, 1) for i in range(3)
                 if not (sum(v) >= 2 and z == 0) and not (sum(v) == 0 and z == 1)}
    assert seen == reachable
    # every DATA vector that sets Z from NULL is reached with Z = 1
    assert {v for v, _, z in walk if z} >= {v for v in product((0, 1), repeat=3) if sum(v) >= 2}


def test_corners():
    assert get_corner("typ") == CORNERS["typ"] and CORNERS["typ"].lib == "mos_tt"
    assert CORNERS["slow"].vdd == 1.08 and CORNERS["slow"].temp == 125
    with pytest.raises(NaltoError, match="corner"):
        get_corner("fastest")


def test_bad_corner_name(and2):
    with pytest.raises(NaltoError, match="unknown corner"):
        run_bench(and2.path, and2.ports, ["A", "B"], _and2, corner="tt", output="X",
                  run_dir=WORK / "badcorner")


def test_missing_ngspice(and2, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NaltoError, match="ngspice"):
        run_bench(and2.path, and2.ports, ["A", "B"], _and2, output="X", run_dir=WORK / "notool")


# ------------------------------------------------------------------ kit and2

def test_extracted_and2_passes_typ(and2):
    res = run_bench(and2.path, and2.ports, ["A", "B"], _and2, corner="typ", output="X",
                    run_dir=WORK / "and2_typ")
    assert res.passed, res.summary()
    assert res.tplh and res.tphl
    assert all(20e-12 < d < 400e-12 for d in res.tplh + res.tphl)
    # 10 fF x 1.2 V^2 = 14.4 fJ per op at least, plus the cell's own
    assert 14e-15 < res.energy_per_op < 100e-15
    assert res.log.is_file()


def test_extracted_and2_fails_with_wrong_model(and2):
    res = run_bench(and2.path, and2.ports, ["A", "B"], _or2, corner="typ", output="X",
                    run_dir=WORK / "and2_as_or2")
    assert not res.passed
    step, expected, got = res.mismatches[0]
    assert expected == 1 and got == "0"


def test_extracted_and2_slow_corner_with_buffer_driver(and2):
    typ = run_bench(and2.path, and2.ports, ["A", "B"], _and2, corner="typ", output="X",
                    driver="buf", run_dir=WORK / "and2_typ_buf")
    slow = run_bench(and2.path, and2.ports, ["A", "B"], SIMPLE["and2"][1], corner="slow",
                     output="X", driver="buf", run_dir=WORK / "and2_slow_buf")
    assert typ.passed and slow.passed, slow.summary()
    assert max(slow.tplh) > max(typ.tplh)


def test_port_mismatch_is_an_error(and2):
    with pytest.raises(NaltoError):
        run_bench(and2.path, ["A", "B", "Z", "VDD", "VSS"], ["A", "B"], _and2,
                  run_dir=WORK / "badports")


# ------------------------------------------------------------------ hold stress

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_static_th22_passes(corner):
    sub = th22_netlist(hold=True)
    res = run_bench(_write(sub), sub.pins, ["A", "B"], th22_model, corner=corner,
                    run_dir=WORK / f"th22_static_{corner}")
    assert res.passed, res.summary()
    assert "n" in res.stressed


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_missing_hold_is_caught_by_stress(corner):
    sub = th22_netlist(hold=False)
    path = _write(sub)
    res = run_bench(path, sub.pins, ["A", "B"], th22_model, corner=corner,
                    run_dir=WORK / f"th22_nohold_{corner}")
    assert not res.passed
    # every failing step is a hold step (A != B)
    assert all(m.vector["A"] != m.vector["B"] for m in res.mismatches)
    # the trap this guards against: without the stress the broken cell passes
    plain = run_bench(path, sub.pins, ["A", "B"], th22_model, corner=corner, stress=False,
                      run_dir=WORK / f"th22_nohold_nostress_{corner}")
    assert plain.passed
