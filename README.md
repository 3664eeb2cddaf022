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

`make test` on a clean clone takes 6 min 36 s of wall time on two cores
(`taskset -c 0,1 bash .ci/run`, measured 2026-12-16 with the 13-cell library,
409 tests).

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
| flow | `nalto/flow` | `build` (cells), `check` (all checks per cell), `report` |

Reports: `reports/kit_conventions.md` (what the kit's cells do and what Nalto
adopts), `reports/transistor_counts.md` (per gate and style, beside the
references), `reports/walking_skeleton.md` (the first cell through the whole
chain, with its picture).

## Status

- The library today is 13 cells (`LIBRARY_CELLS` in `nalto/flow/build.py`):
  TH12, TH12b and TH13 in st, nst and sst, TH22 in st and sst, TH22d and TH33
  in sst. Each passes kit DRC alone and abutted, kit LVS and the extracted
  simulation at typ and slow, and is in the LEF, Liberty and Verilog views.
- `nalto_th22_st_1` (static TH22, 12 transistors) is the walking skeleton: 9 sites, kit DRC 0 alone and in an abutment array with kit
  cells, kit LVS PASS against the independent schematic, correct C-element
  behaviour on the Magic-extracted netlist at typical and slow corners, LEF,
  Liberty (typ, slow) and Verilog views (`reports/walking_skeleton.md`).
- Every gate's schematic in every style is proven at switch level and in
  ngspice (`reports/transistor_counts.md`).
- The layout generator routes 25 of the 45 library cells DRC- and LVS-clean
  (`python -m nalto.layout.survey --set lib`); cells not yet through every
  check stay out of the library. OpenROAD does not yet find an access point on
  every input pin of the TH22 layout (another net's Metal2 runs beside it):
  the views are not ready for place and route.
- Benches: `python -m nalto.char.ring` (register ring, completion tree,
  keeper robustness, `reports/pipeline_rate.md`) and `python -m
  nalto.char.compare` (styles beside the kit's Boolean cells,
  `reports/style_comparison.md`) run on the cells that lay out and say which
  netlists are schematic-only.

## Tools and packages

Python packages (`requirements.txt`, installed by `make library` / `make test`
into `build/venv`): gdstk, klayout, numpy, pyyaml, docopt (imported by the kit's
`run_drc.py`), pytest, matplotlib. The EDA tools are used where they lie; no kit
or tool file is copied into the repository.
