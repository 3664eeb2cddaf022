"""The ngspice bench proved on the kit and2_1 (extracted by Magic into build/)
and on schematic TH22 netlists -- and shown able to fail. The extracted
library TH22 compared with the Verilog view through its Icarus table
(nalto.views.vsim.verilog_next_z, as nalto.flow.check does), and a planted
bug in a copy of the Verilog shown to make that comparison fail."""
import os
from itertools import product

import pytest

from nalto.char.bench import (CORNERS, SIMPLE, get_corner, make_walk, model_for, read_subckt,
                              run_bench)
from nalto.logic.gates import parse_cell
from nalto.paths import BUILD, NaltoError
from nalto.schematic.netlist import NMOS, PMOS, Device, Subckt
from nalto.verify.extract import extract
from nalto.verify.kitcells import kit_cell_gds
from nalto.views.verilog import VERILOG_OUT
from nalto.views.vsim import verilog_next_z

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


# ------------------------------------------------------------------ the Verilog view as the model

TH22 = "nalto_th22_st_1"
BUG_LINE = ("// deliberate test bug: {what}; the extracted-netlist check against the "
            "Verilog model must fail\n")


def _copy(tmp_path, name, text, what=None):
    """A copy of the Verilog view in tmp_path, the planted change named on its first line."""
    path = tmp_path / name
    path.write_text((BUG_LINE.format(what=what) if what else "") + text)
    return path


def _module_span(text, cell):
    """(start, end) of `cell`'s `celldefine .. `endcelldefine block."""
    head = text.index(f"module {cell} (")
    start = text.rindex("`celldefine", 0, head)
    end = text.index("`endcelldefine", head) + len("`endcelldefine")
    return start, end


@pytest.fixture(scope="module")
def th22_extracted(build, tmp_path_factory):
    """The library's TH22 st built from source (the session's build) and
    extracted by Magic into a folder of this module's own."""
    ext = extract(build(TH22)["gds"], TH22, out=tmp_path_factory.mktemp("ext") / f"{TH22}.spice")
    return ext.path


def _verilog_bench(cell, verilog, work, spice, corner="typ"):
    """run_bench of the extracted netlist `spice` with the Verilog-backed
    next_z, as nalto.flow.check.check_cell runs it: the Python model's walk,
    the Verilog's Z."""
    assert spice.is_file(), f"{spice} is missing"
    _, ports, _, _ = read_subckt(spice, cell)
    inputs, next_z = model_for(parse_cell(cell).gate.name)
    vmodel = verilog_next_z(cell, verilog, work / "icarus")
    walk = vmodel.walk(make_walk(inputs, next_z))
    res = run_bench(spice, ports, inputs, vmodel, corner=corner, cell=cell, driver="buf",
                    walk=walk, run_dir=work / f"bench_{corner}")
    return vmodel, walk, res


def test_verilog_table_of_th22_is_the_model(tmp_path):
    vmodel = verilog_next_z(TH22, VERILOG_OUT, tmp_path)
    assert vmodel.steps == len((tmp_path / "vec.txt").read_text().splitlines())
    assert set(vmodel.table) == {((a, b), z) for a in (0, 1) for b in (0, 1) for z in (0, 1)}
    for (vec, z), got in vmodel.table.items():
        assert got == th22_model(dict(zip("AB", vec)), z), (vec, z)
    walk = make_walk(["A", "B"], th22_model)
    assert vmodel.walk(walk) == walk and vmodel.z_init == 0


@pytest.mark.slow       # ngspice on the extracted library cell
def test_extracted_th22_matches_verilog_view_typ(th22_extracted, tmp_path):
    vmodel, walk, res = _verilog_bench(TH22, VERILOG_OUT, tmp_path, th22_extracted)
    assert res.passed, res.summary()
    assert vmodel.verilog == VERILOG_OUT.resolve() and vmodel.steps > len(walk)
    # every walk step and the energy steps were compared
    assert len(res.steps) == len(walk) + 4 and res.energy_per_op > 0


@pytest.mark.slow       # two ngspice runs on the extracted library cell
def test_planted_verilog_bug_fails_extracted_check(th22_extracted, tmp_path):
    text = VERILOG_OUT.read_text()
    start = text.index("primitive nalto_udp_th22 ")
    end = text.index("endprimitive", start)
    udp = text[start:end]
    row = "     1 0 : ? : -;\n"
    assert udp.count(row) == 1
    bad_udp = udp.replace(row, "     1 0 : 0 : -;\n     1 0 : 1 : 0;\n")
    bad = _copy(tmp_path, "bad.v", text[:start] + bad_udp + text[end:],
                "nalto_udp_th22 row A=1 B=0 with Z=1 gives 0 (the held 1 is lost)")
    assert bad.read_text().startswith("// deliberate test bug:")
    same = _copy(tmp_path, "same.v", text)

    vm_same, walk_same, res_same = _verilog_bench(TH22, same, tmp_path / "same", th22_extracted)
    assert res_same.passed, res_same.summary()

    vm_bad, walk_bad, res_bad = _verilog_bench(TH22, bad, tmp_path / "bad", th22_extracted)
    assert vm_bad.table[((1, 0), 1)] == 0 and vm_same.table[((1, 0), 1)] == 1
    assert [v for v, _, _ in walk_bad] == [v for v, _, _ in walk_same]
    assert not res_bad.passed and len(res_bad.mismatches) >= 1
    # the first mismatch is the hold step the patch broke: the cell holds 1
    first = res_bad.mismatches[0]
    assert first.vector == {"A": 1, "B": 0} and first.expected == 0 and first.got == "1"


def _one_line_error(call):
    with pytest.raises(NaltoError) as exc:
        call()
    msg = str(exc.value)
    assert msg and "\n" not in msg, msg
    return msg


def test_verilog_without_the_cell_is_an_error(tmp_path):
    text = VERILOG_OUT.read_text()
    start, end = _module_span(text, TH22)
    path = _copy(tmp_path, "nocell.v", text[:start] + text[end:],
                 f"module {TH22} removed")
    assert "no module" in _one_line_error(lambda: verilog_next_z(TH22, path, tmp_path / "w"))


def test_empty_or_garbled_verilog_is_an_error(tmp_path):
    empty = _copy(tmp_path, "empty.v", "", "the file holds no Verilog")
    assert "no module" in _one_line_error(lambda: verilog_next_z(TH22, empty, tmp_path / "e"))
    garbled = _copy(tmp_path, "garbled.v",
                    f"module {TH22} (Z, A, B);\n  output Z;\n  this is (( not Verilog\nendmodule\n",
                    "the module body is not Verilog")
    msg = _one_line_error(lambda: verilog_next_z(TH22, garbled, tmp_path / "g"))
    assert "iverilog could not compile" in msg
    missing = tmp_path / "nothere.v"
    assert "not found" in _one_line_error(lambda: verilog_next_z(TH22, missing, tmp_path / "m"))


def _patched_module(tmp_path, name, old, new, what):
    text = VERILOG_OUT.read_text()
    start, end = _module_span(text, TH22)
    block = text[start:end]
    assert block.count(old) == 1
    return _copy(tmp_path, name, text[:start] + block.replace(old, new) + text[end:], what)


def test_verilog_run_without_done_or_with_foreign_output_is_an_error(tmp_path):
    udp = "  nalto_udp_th22 u0 (Z, A, B);\n"
    stop = _patched_module(tmp_path, "stop.v", udp, udp + "  initial #25 $finish;\n",
                           f"{TH22} stops the simulation at 25 ns")
    msg = _one_line_error(lambda: verilog_next_z(TH22, stop, tmp_path / "s"))
    assert "did not finish" in msg and "DONE" in msg
    chatty = _patched_module(tmp_path, "chatty.v", udp, udp + '  initial $display("hello");\n',
                             f"{TH22} prints a line of its own")
    assert "unexpected vvp output" in _one_line_error(
        lambda: verilog_next_z(TH22, chatty, tmp_path / "c"))
    floating = _patched_module(tmp_path, "floating.v", udp, "",
                               f"{TH22} has no UDP instance: Z is not driven")
    msg = _one_line_error(lambda: verilog_next_z(TH22, floating, tmp_path / "f"))
    assert "Verilog Z is z" in msg


def test_missing_icarus_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "iverilog" in _one_line_error(lambda: verilog_next_z(TH22, VERILOG_OUT, tmp_path))


def test_unvisited_pair_is_an_error(tmp_path):
    cell = "nalto_th22n_nst_1"
    vmodel = verilog_next_z(cell, VERILOG_OUT, tmp_path)
    # RST raised from NULL gives Z=0, so RST=1 with data 0 and a previous Z=1 is never reached
    assert ((0, 0, 1), 1) not in vmodel.table and vmodel({"A": 0, "B": 0, "RST": 1}, 0) == 0
    msg = _one_line_error(lambda: vmodel({"A": 0, "B": 0, "RST": 1}, 1))
    assert cell in msg and "A=0 B=0 RST=1" in msg and "previous Z=1" in msg
