"""Write reports/transistor_counts.md: devices per gate and style beside the
counts the references give (the DITL thesis, section 2, Table 2.1 for st;
the NCL gate-styles chapter, section 4, Table 5 for st and nst). Every difference must carry an explanation in NOTES, or this
script fails: a change in a generator cannot silently move a count.

    python -m nalto.schematic.counts [--check]"""
import sys

from nalto.logic.gates import BASE_GATES, RELEASE_GATES, parse_gate
from nalto.paths import REPORTS, ROOT, NaltoError
from nalto.schematic.netlist import write_atomic
from nalto.schematic.nst import conversion, pulldown_plan, pullup_plan
from nalto.schematic.styles import build_subckt, st_pulldown_plan, st_pullup_plan

CASES = ROOT / "tests" / "cases"
REPORT = REPORTS / "transistor_counts.md"
STYLES = ("st", "nst", "sst", "dyn")
SWITCHERS = ("set", "reset")
KEEPERS = ("hold1", "hold0", "keeper", "weak")

_SHARE = ("the thesis circuit shares one device more between the switching and hold "
          "networks than our two sharing rules (Z tapping the bottom group of a set "
          "branch; hold0 terms hanging off the reset chain)")
NOTES = {
    ("th24w2", "thesis"): _SHARE + ".",
    ("th34", "thesis"): _SHARE + ".",
    ("th54w322", "thesis"): _SHARE + ".",
    ("thand0", "thesis"): _SHARE + "; the chapter's Table 5 gives 20 for the "
                          "same original static THand0, as we do.",
    ("th44w2", "table5_st"): "the thesis (table 2.1) gives 23 for this gate, as we do; "
                             "the chapter's 22 shares one device more.",
    ("th33", "table5_nst"): "the join search found one chain per network with two "
                            "keepers bypassing parts of it (with Z=1 each input "
                            "alone conducts through a keeper), where the chapter "
                            "duplicates the chain: {nst_keep} keepers instead of the "
                            "original {st_keep}, and fewer devices than the original.",
    ("th44w2", "table5_nst"): "our pull-down stays original static: no join of at "
                              "most 4 keepers converts it with fewer keepers than "
                              "its original {st_pd_keep} (guideline 4); the pull-up is converted.",
    ("th34w2", "table5_nst"): "the exhaustive join search found joins with fewer "
                              "devices than the chapter's design (keepers: {pd_keep} "
                              "in the pull-down, {pu_keep} in the pull-up).",
    ("thxor0", "table5_nst"): "the exhaustive join search found joins with fewer "
                              "devices than the chapter's design (keepers: {pd_keep} "
                              "in the pull-down, {pu_keep} in the pull-up).",
    ("thand0", "table5_nst"): "the chapter could not convert the pull-up and kept it "
                              "original; our search converts it with {pu_keep} keepers "
                              "(original: {st_pu_keep}), at one device more.",
}


def display(g: str) -> str:
    """Gate name as the references write it: TH23w2, THxor0, TH22n."""
    return "TH" + g[2:]


def _facts(g: str) -> dict:
    """Numbers the NOTES quote, computed, so that they cannot go stale."""
    gate = parse_gate(g)
    pd, pu = pulldown_plan(gate), pullup_plan(gate)
    return {"pd_keep": len(pd[1]) if pd else "-", "pu_keep": len(pu[1]) if pu else "-",
            "st_pd_keep": st_pulldown_plan(gate)[3], "st_pu_keep": st_pullup_plan(gate)[0],
            "st_keep": tally(f"nalto_{g}_st_1")["keep"], "nst_keep": tally(f"nalto_{g}_nst_1")["keep"]}


def read_table(name: str) -> list:
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append(line.split())
    return rows


def references() -> dict:
    """gate -> {"thesis": n, "table5_st": n, "table5_nst": n} (those given)."""
    ref = {}
    for row in read_table("ncl_gate_table.txt"):
        ref.setdefault(row[0].lower(), {})["thesis"] = int(row[-1])
    for gate, new, orig, _ in read_table("ncl_table5_counts.txt"):
        ref.setdefault(gate.lower(), {}).update(table5_nst=int(new), table5_st=int(orig))
    return ref


def tally(cell: str) -> dict:
    roles = [d.role for d in build_subckt(cell).devices]
    return {"total": len(roles), "sw": sum(r in SWITCHERS for r in roles),
            "keep": sum(r in KEEPERS for r in roles)}


def render() -> str:
    ref = references()
    gates = list(RELEASE_GATES) + [g for g in BASE_GATES if g not in RELEASE_GATES]
    counts = {g: {s: tally(f"nalto_{g}_{s}_1") for s in STYLES} for g in gates}
    out = ["# Transistor counts", "",
           "Written by `python -m nalto.schematic.counts` from the generated "
           "netlists; do not edit. `make test` checks that this file equals a fresh run on the "
           "sources it is committed with.", "",
           "Cells: `total (switchers/keepers)`. Switchers are the set and reset "
           "devices; keepers are the hold1/hold0 devices (st), the devices gated "
           "by the feedback net (nst) and the weak feedback inverter (sst). The "
           "rest is the output stage and, on n/d gates, the reset devices. "
           "References: the DITL thesis, section 2, Table 2.1 (original static), and the "
           "NCL gate-styles chapter, section 4, Table 5 (original and new static). nst conversion per network: new, "
           "original (not converted: partial conversion) or n/a (no state).", "",
           "| gate | st | nst | nst PD / PU | sst | dyn | thesis st | Table 5 st | Table 5 nst |",
           "|---|---|---|---|---|---|---|---|---|"]
    diffs = []
    for g in gates:
        if g == gates[len(RELEASE_GATES)]:
            out += ["", "Other NCL gates (not in this release; generated and proven the same way):", "",
                    "| gate | st | nst | nst PD / PU | sst | dyn | thesis st | Table 5 st | Table 5 nst |",
                    "|---|---|---|---|---|---|---|---|---|"]
        c, r = counts[g], ref.get(g, {})
        conv = conversion(parse_gate(g))
        cell = [f"{c[s]['total']} ({c[s]['sw']}/{c[s]['keep']})" for s in STYLES]
        refs = []
        for key, style in (("thesis", "st"), ("table5_st", "st"), ("table5_nst", "nst")):
            if key not in r:
                refs.append("-")
                continue
            mark = "" if r[key] == c[style]["total"] else " *"
            refs.append(f"{r[key]}{mark}")
            if mark:
                if (g, key) not in NOTES:
                    raise NaltoError(f"{g}: {style} count {c[style]['total']} differs from "
                                     f"{key} {r[key]} and NOTES has no explanation")
                diffs.append(f"- {display(g)} {style} {c[style]['total']} vs {key.replace('_', ' ')} "
                             f"{r[key]}: {NOTES[(g, key)].format(**_facts(g))}")
        out.append(f"| {display(g)} | {cell[0]} | {cell[1]} | {conv['pd']} / {conv['pu']} | "
                   f"{cell[2]} | {cell[3]} | " + " | ".join(refs) + " |")
    stale = [k for k in NOTES if not any(d.startswith(f"- {display(k[0])} ") and k[1].replace('_', ' ') in d
                                         for d in diffs)]
    if stale:
        raise NaltoError(f"NOTES explain differences that no longer exist: {stale}")
    partial = [display(g) for g in gates if "original" in conversion(parse_gate(g)).values()]
    out += ["", "## Differences from the references (marked *)", ""] + diffs
    out += ["", "## Notes", "",
            "- st counts include the sharing the chapter shows for TH23 (18 devices).",
            "- n/d gates: RST forces the state node; reset to Z=1 costs 2 devices "
            "(TH22d), reset to Z=0 costs 4 with the RST inverter (TH22n, as Table 5's 16).",
            "- TH12b is a NOR: a TH1n gate holds no state, its inverted output needs no inverter.",
            "- nst gates converted only in part (one network kept original static): "
            + (", ".join(partial) if partial else "none") + "; every release gate is "
            "converted in full.",
            "- dyn is a speed reference only and never a library cell."]
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    text = render()
    if "--check" in argv:
        if not REPORT.exists() or REPORT.read_text() != text:
            raise SystemExit(f"{REPORT} is stale: run python -m nalto.schematic.counts")
        return
    write_atomic(REPORT, text)
    print(REPORT)


if __name__ == "__main__":
    main()
