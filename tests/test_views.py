"""The library views (LEF, Liberty, Verilog) -- read by the digital
tools, equal to a fresh regeneration, LEF ports equal to the GDS pin shapes,
Liberty tables agreeing with a bench re-simulation, Verilog UDPs equal to
the model in Icarus -- and each check shown able to fail."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from nalto.flow.build import LIBRARY_CELLS, cell_info
from nalto.logic.gates import RELEASE_GATES, parse_cell
from nalto.logic.model import GateModel
from nalto.paths import BUILD, ROOT, VIEWS
from nalto.results import record
from nalto.views import char as ch
from nalto.views import lef as lefmod
from nalto.views import liberty as libmod
from nalto.views import regen
from nalto.views import tools
from nalto.views import verilog as vmod
from nalto.views.vsim import run_icarus, sequence
from patches.verilog_udp import with_udp_rows

WORK = BUILD / "test_views"
COMMITTED = regen.view_files(VIEWS)
CELLS = list(LIBRARY_CELLS)


@pytest.fixture(scope="module")
def prepared(build):
    """Every library cell built and extracted into build/views/ext."""
    for c in CELLS:
        build(c)
    regen.extract_all(CELLS)
    WORK.mkdir(parents=True, exist_ok=True)
    for p in COMMITTED.values():
        assert p.is_file(), f"{p} is missing: run `python -m nalto.views`"
    return CELLS


# ----------------------------------------------------------------- LEF

@pytest.mark.slow
def test_lef_is_fresh(prepared):
    assert lefmod.lef_text(CELLS, ext_dir=regen.EXT) == COMMITTED["lef"].read_text(), \
        "views/lef/nalto.lef differs from a regeneration: run `python -m nalto.views`"


@pytest.mark.slow
@pytest.mark.parametrize("with_kit_cells", [False, True])
def test_lef_openroad_reads_without_warning(prepared, with_kit_cells):
    ok, warns, log = tools.openroad_read_lef(COMMITTED["lef"], with_kit_cells, work=WORK)
    assert ok, f"OpenROAD: {warns or log[-2000:]}"
    assert f"created {len(CELLS)} library cells" in log


@pytest.mark.slow
def test_lef_macros(prepared):
    text = COMMITTED["lef"].read_text()
    from nalto.layout.frame import conventions
    for c in CELLS:
        m = re.search(rf"MACRO {c}\n(.*?)\nEND {c}\n", text, re.S)
        assert m, c
        body = m.group(1)
        for line in ("CLASS CORE ;", "SYMMETRY X Y ;", f"SITE {conventions()['site_name']} ;"):
            assert line in body
        area = libmod.cell_area(c)
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        assert abs(w * h - area) < 1e-6 and abs(h - conventions()["row_height"]) < 1e-9
        assert "USE POWER ;" in body and "USE GROUND ;" in body
        for p in GateModel(parse_cell(c).gate).inputs:
            assert re.search(rf"PIN {p}\n    DIRECTION INPUT ;", body), (c, p)
        assert re.search(r"PIN Z\n    DIRECTION OUTPUT ;", body)
        assert "OBS" in body and "LAYER Metal1 ;" in body
        # a pin net's Metal2 is in its PORT, every other net's in the OBS
        m2 = set(cell_info(c)["metal2_nets"])
        pins = {p for p in m2 if re.search(rf"\n  PIN {p}\n", body)}
        for p in pins:
            port = re.search(rf"\n  PIN {p}\n(.*?)\n  END {p}\n", body, re.S).group(1)
            assert "LAYER Metal2 ;" in port, f"{c}: pin {p} has Metal2: its PORT must show it"
        obs = body.split("\n  OBS\n", 1)[1]
        assert ("LAYER Metal2 ;" in obs) == bool(m2 - pins), f"{c}: OBS Metal2 vs nets {sorted(m2)}"


@pytest.mark.slow
def test_lef_ports_equal_gds_pins(prepared):
    errs = lefmod.compare_lef_gds(COMMITTED["lef"], CELLS)
    fresh = lefmod.lef_text(CELLS, ext_dir=regen.EXT) == COMMITTED["lef"].read_text()
    record("views", "lef", fresh and not errs,
           "; ".join(errs[:3]) or "differs from a regeneration", cells=CELLS)
    assert errs == []


@pytest.mark.slow
def test_lef_moved_pin_is_caught(prepared):
    text = COMMITTED["lef"].read_text()
    # move the first RECT of pin A of the first cell 0.1 um to the right
    m = re.search(r"(PIN A\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+) (\S+) ;", text)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = f"{m.group(1)}{x0 + 0.1:g} {y0:g} {x1 + 0.1:g} {y1:g} ;"
    bad = WORK / "moved_pin.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    errs = lefmod.compare_lef_gds(bad, CELLS)
    caught = bool(errs) and "pin A" in errs[0]
    record("damage/lef_pin_moved", "views.lef_vs_gds", caught, "a moved pin went unseen")
    assert caught


# ----------------------------------------------------------------- Liberty

@pytest.fixture(scope="module")
def liberty_records(prepared, request):
    """Every library cell characterized at both corners: from build/char
    where the key matches, else simulated on every core the process may use,
    with a progress line per cell and corner on the terminal."""
    from contextlib import nullcontext
    plugins = request.config.pluginmanager
    tr, capman = plugins.get_plugin("terminalreporter"), plugins.get_plugin("capturemanager")
    with capman.global_and_fixture_disabled() if capman else nullcontext():
        return ch.characterize_many(CELLS, ("typ", "slow"), ext_dir=regen.EXT,
                                    log=tr.write_line if tr else print)


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_keys_match_layout(liberty_records, corner):
    """The committed Liberty is, byte for byte, the text regenerated from a
    characterization of the current extracted netlists. The characterization
    reads build/char where an entry has the netlist's key and simulates the
    rest (on a clean clone, every cell and corner); it is deterministic (the
    same netlist key gives the same numbers, see
    test_liberty_characterization_is_deterministic)."""
    committed = COMMITTED[f"lib_{corner}"].read_text()
    parsed = libmod.parse_lib(committed)
    for c in CELLS:
        assert parsed[c]["key"] == liberty_records[(c, corner)]["key"], \
            f"{c} {corner}: Liberty made from another netlist or method; run `python -m nalto.views`"
    areas = {c: libmod.cell_area(c) for c in CELLS}
    text = libmod.lib_text({c: liberty_records[(c, corner)] for c in CELLS}, corner, areas)
    fresh = text == committed
    first = next((k for k, (a, b) in enumerate(zip(text.splitlines(), committed.splitlines()))
                  if a != b), None)
    record("views", f"liberty_{corner}", fresh,
           "differs from the text regenerated from the characterization",
           cells=CELLS)
    assert fresh, f"{COMMITTED[f'lib_{corner}']} differs from the regeneration at line " \
                  f"{first + 1 if first is not None else 'end'}; run `python -m nalto.views`"


@pytest.mark.slow
def test_liberty_characterization_is_deterministic(prepared, tmp_path):
    """Two Magic extractions of one cell list their coupling capacitors in
    different orders; the two characterizations (no cache) give the same
    record, so the same Liberty text."""
    from concurrent.futures import ProcessPoolExecutor
    from nalto.paths import GDS_DIR
    from nalto.verify.extract import extract
    c, corner = "nalto_th22_st_1", "typ"
    spices = []
    for k in range(6):      # Magic's order is arbitrary: extract until two differ
        spices.append(extract(GDS_DIR / f"{c}.gds", c, out=tmp_path / f"x{k}.spice").path)
        if spices[-1].read_text() != spices[0].read_text():
            break
    a, b = spices[0], spices[-1]
    assert a.read_text() != b.read_text(), "six extractions in the same order: nothing to test"
    assert ch.netlist_key(a, corner) == ch.netlist_key(b, corner)
    with ProcessPoolExecutor(2) as pool:
        (ra, _), (rb, _) = pool.map(ch.characterize, [c, c], [corner, corner], [a, b])
    assert ra == rb
    area = {c: libmod.cell_area(c)}
    assert libmod.lib_text({c: ra}, corner, area) == libmod.lib_text({c: rb}, corner, area)


@pytest.mark.slow
def test_liberty_sta_reads_and_times_a_path(prepared):
    libs = [COMMITTED["lib_typ"], COMMITTED["lib_slow"]]
    ok, warns, log = tools.sta_read(libs, work=WORK, name="read.tcl")
    assert ok, f"sta: {warns or log[-2000:]}"
    # a chain of two instances of every library cell: input -> u1 -> u2 -> output
    mods, n = [], 0
    ports, body = [], []
    for c in CELLS:
        ins = GateModel(parse_cell(c).gate).inputs
        prev = None
        for k in range(2):
            conns = []
            for p in ins:
                if p == "A" and prev:
                    net = prev
                elif p == "RST":
                    net = "rst"
                else:
                    n += 1
                    net = f"i{n}"
                    ports.append(net)
                conns.append(f".{p}({net})")
            out = f"o{n}_{k}"
            body.append(f"  wire {out};")
            body.append(f"  {c} u{len(body)} ({', '.join(conns)}, .Z({out}));")
            prev = out
        body.append(f"  assign q_{c} = {prev};")
        mods.append(f"q_{c}")
    has_rst = any("RST" in GateModel(parse_cell(c).gate).inputs for c in CELLS)
    ins_decl = ports + (["rst"] if has_rst else [])
    v = ["module top (" + ", ".join(ins_decl + mods) + ");"]
    v += [f"  input {p};" for p in ins_decl] + [f"  output {q};" for q in mods] + body + ["endmodule"]
    (WORK / "top.v").write_text("\n".join(v) + "\n")
    script = f"""read_verilog {WORK / 'top.v'}
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.05 [all_inputs]
report_checks -path_delay max -group_path_count 100 -digits 4
"""
    ok2, warns2, log2 = tools.sta_read([COMMITTED["lib_typ"]], script, work=WORK, name="path.tcl")
    untimed = [c for c in CELLS if f"({c})" not in log2]
    record("views", "opensta", ok and ok2 and "data arrival time" in log2 and not untimed,
           f"read: {warns or 'ok'}; path: {warns2 or 'ok'}; no path through {untimed}",
           cells=CELLS)
    assert ok2, f"sta: {warns2 or log2[-2000:]}"
    assert "data arrival time" in log2
    assert not untimed, f"no timed path through {untimed}"


@pytest.mark.slow
def test_liberty_yosys_reads(prepared):
    ok, warns, log = tools.yosys_read([COMMITTED["lib_typ"], COMMITTED["lib_slow"]], work=WORK)
    assert ok, f"yosys: {warns or log[-2000:]}"


def statetable_disagreements(block: str, cell: str) -> list:
    """The statetable of one Liberty cell block, evaluated row by row on every
    input vector and previous Z, against the gate model: the list of (vector,
    Z before, model Z, table Z or 'no row' / 'two rows') where they differ."""
    from itertools import product
    g = parse_cell(cell).gate
    model = GateModel(g)
    m = re.search(r'statetable \("([^"]*)", "IQ"\) \{\s*table : "(.*?)";', block, re.S)
    if m is None:
        return [("no statetable", None, None, None)]
    names = m.group(1).split()
    rows = []
    for row in m.group(2).replace("\\\n", " ").split(","):
        ins, cur, nxt = (part.split() for part in row.split(":"))
        rows.append((ins, cur[0], nxt[0]))
    out = []
    for bits in product((0, 1), repeat=len(names)):
        vec = dict(zip(names, bits))
        for z in (0, 1):
            iq = z ^ g.inverted
            hit = [r for r in rows if all(x == "-" or x == "LH"[b] for x, b in zip(r[0], bits))
                   and r[1] in ("-", "LH"[iq])]
            want = int(model.next_z(vec, z))
            if len(hit) != 1:
                out.append((bits, z, want, "no row" if not hit else "two rows"))
                continue
            nxt = hit[0][2]
            got = (iq if nxt == "N" else "LH".index(nxt)) ^ g.inverted
            if got != want:
                out.append((bits, z, want, got))
    return out


def _block(text, c):
    block = text[text.index(f"cell ({c})"):]
    return block[:block.index("\n  }\n")]


@pytest.mark.slow
def test_liberty_statetable_equals_model(prepared):
    """The hysteresis as a statetable, in every cell of both Liberty files:
    for every input vector and previous Z exactly one row applies and gives
    the model's next Z."""
    bad = {}
    for corner in ("typ", "slow"):
        text = COMMITTED[f"lib_{corner}"].read_text()
        for c in CELLS:
            d = statetable_disagreements(_block(text, c), c)
            if d:
                bad[(c, corner)] = d[:4]
    record("views", "statetable", not bad, f"disagree with the model: {sorted(bad)}", cells=CELLS)
    assert not bad, bad


def test_statetable_check_catches_a_changed_row():
    """The statetable comparison fails on a copy of a TH22 block whose hold
    row (L H : - : N) is patched to go low, and on a block with no statetable."""
    c = "nalto_th22_st_1"
    good = '''    statetable ("A B", "IQ") {
      table : "L L : - : L ,\\
               L H : - : N ,\\
               H L : - : N ,\\
               H H : - : H ";
    }'''
    assert statetable_disagreements(good, c) == []
    # deliberate test bug on a copy: the hold row loses the state; the check must fail
    patched = good.replace("L H : - : N", "L H : - : L")
    assert [(d[0], d[1]) for d in statetable_disagreements(patched, c)] == [((0, 1), 1)]
    assert statetable_disagreements("cell (x) { }", c)[0][0] == "no statetable"


@pytest.mark.slow
def test_liberty_structure(prepared):
    for corner in ("typ", "slow"):
        text = COMMITTED[f"lib_{corner}"].read_text()
        parsed = libmod.parse_lib(text)
        for c in CELLS:
            g = parse_cell(c).gate
            model = GateModel(g)
            block = _block(text, c)
            assert f'state_function : "{"!IQ" if g.inverted else "IQ"}"' in block
            assert 'internal_node : "IQ"' in block
            assert block.count("leakage_power ()") == len(ch.reachable(model))
            for p in model.inputs:
                want = ["cell_fall"] if (p == "RST" and g.reset == "n") else \
                    ["cell_rise"] if p == "RST" else ["cell_rise", "cell_fall"]
                for kind in want + [k.replace("cell_", "") + "_transition" for k in want]:
                    t = parsed[c]["arcs"][(p, kind)]
                    assert len(t) == 7 and all(len(r) == 7 for r in t)
                    assert all(x > 0 for r in t for x in r)
                    # monotonic in load
                    assert all(r[j] < r[j + 1] for r in t for j in range(6)), (c, p, kind)
                sense = ch.unateness(model, p)
                assert sense == ("negative_unate" if g.inverted and p != "RST" else
                                 "negative_unate" if p == "RST" and g.reset == "n" else
                                 "positive_unate")


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_agrees_with_bench(prepared, corner):
    """Each cell: the bench (50 ps 10-90 % ramp = 37.5 ps 20-80 %, 10 fF,
    stress off) re-simulated now; every arc it shares with the Liberty must
    agree with the table interpolated there within RESIM_TOL = 10 %."""
    parsed = libmod.parse_lib(COMMITTED[f"lib_{corner}"].read_text())
    assert libmod.RESIM_TOL == 0.10
    fails = {}
    for c, rows in libmod.resim_many(CELLS, corner, parsed, regen.EXT).items():
        shared = {(p, d) for p, d, *_ in rows}
        bad = [r for r in rows if r[4] > libmod.RESIM_TOL]
        why = ("" if shared >= {("A", "rise"), ("A", "fall")} else f"arcs shared: {sorted(shared)}; ") \
            + (f"(pin, dir, table ps, bench ps, error) {bad}" if bad else "")
        record("liberty_arc", f"{c}_{corner}", not why, why, cells=[c], arcs=len(rows))
        if why:
            fails[c] = why
    assert not fails, f"{corner}: {fails}"


@pytest.mark.slow
def test_liberty_halved_delay_is_caught(prepared):
    c = CELLS[0]
    text = COMMITTED["lib_typ"].read_text()
    i = text.index(f"cell ({c})")
    j = text.index("cell_rise (", i)
    values = text.index("values (", j)
    k = text.index(");", values)

    def half(m):
        return f"{float(m.group(0)) / 2:.6g}"
    bad = text[:values] + re.sub(r"\d+\.\d+(?:e-?\d+)?", half, text[values:k]) + text[k:]
    (WORK / "halved.lib").write_text(bad)
    parsed = libmod.parse_lib(bad)
    good = libmod.parse_lib(text)[c]["arcs"]
    first = next(key for key in parsed[c]["arcs"] if key[1] == "cell_rise")
    assert parsed[c]["arcs"][first][3][3] == pytest.approx(good[first][3][3] / 2, rel=1e-5)
    rows = libmod.resim_check(c, "typ", parsed[c]["arcs"], spice=regen.EXT / f"{c}.spice",
                              run_dir=WORK / "resim_halved")
    caught = any(r[4] > libmod.RESIM_TOL for r in rows)
    record("damage/liberty_delay_halved", "views.liberty_vs_bench", caught,
           "the halved table passed the bench comparison")
    assert caught


def _fake_record(cell):
    """A cache record with made-up but plausible numbers (format tests only)."""
    model = GateModel(parse_cell(cell).gate)
    arcs = []
    for a in ch.plan_arcs(model):
        tab = [[(50 + 10 * i + 3000 * ch.LOADS[j] * 1e3 / 1e3) * 1e-12 for j in range(7)]
               for i in range(7)]
        arcs.append({"pin": a.pin, "pin_dir": a.pin_dir, "z_dir": a.z_dir, "pre": list(a.pre),
                     "z_pre": a.z_pre, "unate": ch.unateness(model, a.pin),
                     "delay": tab, "trans": tab, "energy": [[1e-15] * 7] * 7})
    leak = {ch.state_label(model.inputs, v, z): 1e-10 for v, z in ch.reachable(model)}
    cap = {f"{p}:{d}": 3e-15 for p in model.inputs for d in ("rise", "fall")}
    return {"key": "0" * 16, "arcs": arcs, "leakage": leak, "cap": cap}


def test_liberty_format_for_every_release_gate(tmp_path):
    """Reset (RST clear/preset), inverted and 4-input gates: the writer's
    output reads in OpenSTA without warnings and has the arcs it should."""
    cells = [f"nalto_{g}_st_1" for g in RELEASE_GATES]
    recs = {c: _fake_record(c) for c in cells}
    f = tmp_path / "fake.lib"
    f.write_text(libmod.lib_text(recs, "typ", {c: 10.0 for c in cells}))
    script = "\n".join(f"report_lib_cell nalto_typ_1p20V_25C/{c}" for c in cells)
    ok, warns, log = tools.sta_read([f], script, work=tmp_path)
    assert ok, warns
    assert log.count("Reg Set/Clr") == sum(1 for g in RELEASE_GATES if g[-1] in "nd")
    ok, warns, _ = tools.yosys_read([f], work=tmp_path)
    assert ok, warns


# ----------------------------------------------------------------- Verilog

@pytest.mark.slow
def test_verilog_is_fresh(prepared):
    lib = libmod.parse_lib(COMMITTED["lib_typ"].read_text())
    assert vmod.verilog_text(CELLS, lib) == COMMITTED["verilog"].read_text()


@pytest.mark.slow
def test_verilog_icarus_matches_model(prepared):
    bad = {}
    for c in CELLS:
        seq = sequence(c)
        assert len(seq) > 2000
        mm = run_icarus(COMMITTED["verilog"], c, seq, work=WORK / "icarus" / c)
        if mm:
            bad[c] = mm[:5]
    lib = libmod.parse_lib(COMMITTED["lib_typ"].read_text())
    fresh = vmod.verilog_text(CELLS, lib) == COMMITTED["verilog"].read_text()
    record("views", "verilog", fresh and not bad,
           f"Icarus mismatches in {sorted(bad)}" if bad else "differs from a regeneration",
           cells=CELLS)
    assert bad == {}, bad


def test_verilog_every_release_gate_matches_model(tmp_path):
    cells = [f"nalto_{g}_st_1" for g in RELEASE_GATES] + ["nalto_th22nb_st_1", "nalto_th23w2d_st_1"]
    f = tmp_path / "all.v"
    f.write_text(vmod.verilog_text(cells))
    for c in cells:
        assert run_icarus(f, c, work=tmp_path / c) == [], c


def test_verilog_swapped_inputs_are_caught(tmp_path):
    """TH23w2 with A and B swapped in its UDP (A carries the weight 2)."""
    c = "nalto_th23w2_st_1"
    rows = [([lhs[1], lhs[0]] + lhs[2:], cur, nxt) for lhs, cur, nxt in vmod.udp_rows("th23w2")]
    f = tmp_path / "swapped.v"
    f.write_text(with_udp_rows(vmod.verilog_text([c]), "th23w2", rows, "TH23w2 inputs A and B "
                               "swapped in its UDP (A carries the weight 2)"))
    mm = run_icarus(f, c, work=tmp_path / "w")
    caught = bool(mm) and mm[0].startswith("MISMATCH")
    for style in ("st", "nst", "sst"):       # one UDP per gate, shared by its styles
        record("damage/th23w2_ab_swap", f"nalto_th23w2_{style}_1.icarus", caught,
               "the swapped UDP passed the walk")
    assert caught


@pytest.mark.parametrize("gate", sorted({parse_cell(c).gate.name for c in LIBRARY_CELLS}
                                        | {"th22n", "th12b"}))
def test_verilog_every_wrong_row_is_caught(tmp_path, gate):
    """Every single-row change of the UDP's output that changes behaviour on
    some reachable (Z, next input vector) pair is caught by the covering walk
    (a change only on unreachable pairs, e.g. th12b 11 -> hold, which is only
    ever entered with Z already 0, is not a behaviour change)."""
    c = f"nalto_{gate}_st_1"
    model = GateModel(parse_cell(c).gate)
    rows = vmod.udp_rows(gate)
    pairs = set()                           # (vector after one flip, Z before)
    for v, z in ch.reachable(model):
        for i in range(len(v)):
            pairs.add((tuple(b ^ (j == i) for j, b in enumerate(v)), z))
    seq = sequence(c, n_random=0)           # the covering walk alone must catch it
    caught = 0
    for k, (lhs, cur, nxt) in enumerate(rows):
        for wrong in {"0", "1", "-"} - {nxt}:
            def matches(vec):
                return all(ch_ == "?" or int(ch_) == b for ch_, b in zip(lhs, vec))
            visible = any(matches(v) and (cur == "?" or int(cur) == z) and
                          (z if wrong == "-" else int(wrong)) != model.next_z(dict(zip(model.inputs, v)), z)
                          for v, z in pairs)
            if not visible:
                continue
            caught += 1
            bad = list(rows)
            bad[k] = (lhs, cur, wrong)
            f = tmp_path / f"bad_{k}_{wrong}.v"
            f.write_text(with_udp_rows(vmod.verilog_text([c]), gate, bad,
                                       f"{gate} UDP row {k} {lhs} gives {wrong}"))
            mm = run_icarus(f, c, seq, work=tmp_path / f"w_{k}_{wrong}")
            assert mm, f"{gate}: row {k} {lhs} -> {wrong} not caught"
    assert caught >= len(rows)


@pytest.mark.slow
def test_verilog_specify_delay_applies(prepared):
    """Icarus (-gspecify) delays Z by the specify value taken from the Liberty.
    A C-element (TH22): Z rises only when A, the last input, arrives."""
    c = "nalto_th22_st_1"
    text = COMMITTED["verilog"].read_text()
    mod = text[text.index(f"module {c} "):]
    rise, fall = map(float, re.search(r"\(A \+=> Z\) = \((\S+), (\S+)\);", mod).groups())
    ins = GateModel(parse_cell(c).gate).inputs
    others = [p for p in ins if p != "A"]
    tb = WORK / "specify_tb.v"
    tb.write_text(f"""`timescale 1ns/1ps
module tb;
  reg A; {''.join(f'reg {p}; ' for p in others)}
  wire Z;
  realtime t0;
  {c} dut (.Z(Z), .A(A){''.join(f', .{p}({p})' for p in others)});
  initial begin
    A = 0; {' '.join(f'{p} = 0;' for p in others)}
    #10; {' '.join(f'{p} = {0 if p == "RST" else 1};' for p in others)}
    #10; t0 = $realtime; A = 1;
    @(posedge Z); $display("RISE %f", $realtime - t0);
    #10; {' '.join(f'{p} = 0;' for p in others)}
    #10; t0 = $realtime; A = 0;
    @(negedge Z); $display("FALL %f", $realtime - t0);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", str(WORK / "spec.vvp"), str(COMMITTED["verilog"]),
                    str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(WORK / "spec.vvp")], capture_output=True, text=True).stdout
    got_r = float(re.search(r"RISE (\S+)", out).group(1))
    got_f = float(re.search(r"FALL (\S+)", out).group(1))
    applied = abs(got_r - rise) < 0.0015 and abs(got_f - fall) < 0.0015
    # every module: a specify path from each input to Z
    missing = []
    for cell in CELLS:
        m = text[text.index(f"module {cell} "):]
        m = m[:m.index("endmodule")]
        spec = m[m.index("specify"):m.index("endspecify")] if "endspecify" in m else ""
        missing += [f"{cell}.{p}" for p in GateModel(parse_cell(cell).gate).inputs
                    if not re.search(rf"\({p} [+-]?=> Z\) = \(", spec)]
    record("views", "specify", applied and not missing,
           f"Icarus delay {got_r}/{got_f} vs {rise}/{fall}; no specify path: {missing}", cells=CELLS)
    assert applied, out
    assert not missing, missing


@pytest.mark.slow
def test_verilog_yosys_reads(prepared):
    ok, warns, log = tools.yosys_read(verilog=COMMITTED["verilog"], work=WORK)
    assert ok, f"yosys: {warns or log[-2000:]}"


# ----------------------------------------------------------------- CLI

@pytest.mark.slow
def test_views_check_cli(prepared):
    p = subprocess.run([sys.executable, "-m", "nalto.views", "--check"], cwd=ROOT,
                       capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    assert "views check: PASS" in p.stdout


@pytest.mark.slow
def test_views_check_catches_a_stale_view(prepared, tmp_path):
    root = tmp_path / "views"
    for k, src in COMMITTED.items():
        dst = regen.view_files(root)[k]
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    v = regen.view_files(root)["verilog"]
    v.write_text(v.read_text().replace("endprimitive", "endprimitive\n// stale", 1))
    fails = regen.check(CELLS, views_root=root, log=lambda *_: None)
    assert any("nalto.v differs" in f for f in fails)
