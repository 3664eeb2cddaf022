# Nalto

A NULL Convention Logic (NCL) threshold-gate standard-cell library for IHP
SG13G2, and the measurements that choose its CMOS style. Cells are drawn by our
own gdstk code, checked with the kit's own DRC and LVS decks, extracted with
Magic and simulated with ngspice against one Python model of the gates.

## Set-up and use

On a machine with KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA, Yosys
and Icarus on `PATH` and the kit at `$PDK_ROOT/ihp-sg13g2`:

    make library     # installs the Python packages into build/venv, builds every cell, checks it, writes the reports
    make test        # the full check (CI runs exactly this through .ci/run)

`make test` on a clean clone takes 43 min 54 s of wall time on two cores
(`taskset -c 0,1 bash .ci/run`, measured 2026-12-16 with the 31-cell library,
713 tests; the one test that failed in that run, the Verilog specify check, assumed a C-element as the first library cell and now names TH22 st). It rebuilds every library cell and runs every check on it in
parallel (`nalto.flow.build.build_many`, `nalto.flow.check.check_many`, every
core the machine has).

One cell: `make cell CELL=nalto_th22_st_1` (schematic, layout and picture in
`build/`). Everything generated goes to `build/` (ignored by git); only sources,
short reports and small pictures are committed.

The Makefile sets `PDK=ihp-sg13g2` for every tool (the machine presets
`sky130A`). A missing `PDK_ROOT`, a missing tool or an unknown cell name stops
with a one-line error and writes nothing.

## Where things are

| stage | package | what |
|---|---|---|
| logic | `nalto/logic` | the 27 NCL gates as threshold and weights; set/hold/reset equations derived from them; the hysteresis model every check compares with |
| schematic | `nalto/schematic` | one generator per style (`st`, `nst`, `sst`, `dyn`), CDL/SPICE netlists, switch-level and ngspice proofs, sizing table |
| layout | `nalto/layout` | `rules.yaml` (kit rule values by rule name, tested against the kit deck), `conventions.json` (row, rails, ties, wells measured from the kit by `kit_conventions.py`), placement, channel router, cell assembly, KLayout render |
| verification | `nalto/verify` | kit DRC (`run_drc.py --no_density`, counted from the lyrdb files), abutment arrays with kit cells, kit LVS (verdict read from the log), Netgen, Magic extraction |
| characterization | `nalto/char` | ngspice bench on extracted netlists: functional walk against the model, TPLH/TPHL, energy, typ and slow corners |
| flow | `nalto/flow` | `build` (cells), `check` (all checks per cell, in parallel), `report`, `cells` (cell report), `pnr` (OpenROAD blocks: `blocks`, `gatesim`, `pinaccess`) |

Reports: `reports/kit_conventions.md` (what the kit's cells do and what Nalto
adopts), `reports/transistor_counts.md` (per gate and style, beside the
references), `reports/walking_skeleton.md` (the first cell through the whole
chain, with its picture), `reports/cells.md` (every surveyed cell: size, Metal2
nets, kit DRC and LVS, XOR against every kit cell of its width, area beside the
kit's OR/AND/NOR/NAND; `make cells JOBS=n`).

## Status

- The library is 31 cells (`LIBRARY_CELLS` in `nalto/flow/build.py`): every
  gate in semi-static (`sst`); TH12, TH12b, TH13, TH22, TH22n, TH22d, TH23w2
  in static and new-static; TH33 and TH33w2 static. Each passes kit DRC alone and
  in an abutment array with kit cells, kit LVS against its independent
  schematic, and the Magic-extracted simulation at typ and slow
  (`python -m nalto.flow.check --jobs N`), and is in the LEF, Liberty and
  Verilog views. OpenROAD's `pin_access` reaches every signal pin.
- Not yet laid out (no placement routes on the four channel tracks, measured
  with `python -m nalto.layout.survey CELL`): static and new-static TH23,
  TH34w2, TH44, TH24comp, THxor0, THand0, and new-static TH33w2 (13 cells).
  Their channel density (nets that must cross one column boundary) is 4 to 6
  for 4 Metal1 tracks. New-static TH33 routes and passes DRC, LVS and the
  extracted bench, but its pin B is walled in by the cell's own Metal2 and
  OpenROAD finds no access (`python -m nalto.flow.pinaccess
  nalto_th33_nst_1`), so it stays out of the library.
- The router (`nalto/layout/route.py`) routes by negotiated congestion
  (PathFinder) on a poly/Metal1/Metal2 grid; every pin ends in a landing
  strip for a block router's Via1 with Metal2 and Via1 keep-outs (issue 8's
  DRT-0073 came from in-cell Metal2 beside input pins). Internal nets carry
  Metal1 text labels so that KLayout LVS matches symmetric nets (the p1/p2
  pair of new-static TH22) by name; a label on a wrong net fails LVS.
- `nalto_th22_st_1` (static TH22, 12 transistors) is the walking skeleton
  (`reports/walking_skeleton.md`).
- Every gate's schematic in every style is proven at switch level and in
  ngspice (`reports/transistor_counts.md`).
- Benches: `python -m nalto.char.ring` (register ring, completion tree,
  keeper robustness, `reports/pipeline_rate.md`) and `python -m
  nalto.char.compare` (styles beside the kit's Boolean cells,
  `reports/style_comparison.md`); place and route: `make pnr`
  (`reports/pnr.md`); negative controls: `reports/damage.md`.

## Tools and packages

Python packages (`requirements.txt`, installed by `make library` / `make test`
into `build/venv`): gdstk, klayout, numpy, pyyaml, docopt (imported by the kit's
`run_drc.py`), pytest, matplotlib. The EDA tools are used where they lie; no kit
or tool file is copied into the repository.
