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

- The library is 35 cells (`LIBRARY_CELLS` in `nalto/flow/build.py`): every
  gate in semi-static (`sst`); in static (`st`) every gate but TH34w2, THxor0
  and THand0; in new-static TH12, TH12b, TH13, TH22, TH22n, TH22d, TH23w2 and
  TH33. Each passes kit DRC alone and in an abutment array with kit cells,
  kit LVS against its independent schematic, and the Magic-extracted
  simulation at typ and slow (`python -m nalto.flow.check --jobs N`), and is
  in the LEF, Liberty and Verilog views. OpenROAD's `pin_access` reaches every
  signal pin (`python -m nalto.flow.pinaccess`). The NCL adder routes and
  signs off; the block that holds every library cell does not yet converge
  in OpenROAD's detailed router (Metal2 spacing next to in-cell Metal2 at
  some pins; `tests/test_pnr.py::ALLCELLS_BLOCKER`).
- Not laid out (`NOT_ROUTED`, 10 cells): new-static TH23, TH33w2, TH34w2,
  TH44, TH24comp, THxor0, THand0 and static TH34w2, THxor0, THand0. The
  search (`python -m nalto.flow.build --search CELL`, both contact styles, up
  to 2 x 900 s) finds no placement that routes on the four channel tracks,
  the two lanes over the rows and the Metal2 levels while meeting the two
  block requirements below. Static TH34w2 and THxor0, and new-static TH23 and
  TH33w2, did route before those requirements.
- Placement: a search (Euler-like chains, then simulated annealing on
  channel density, crossings and width, `nalto/layout/place.py`) is slow for
  big cells (up to half an hour), so its result is recorded per cell in
  `nalto/layout/placements.json` and every build routes that placement (all
  65 laid-out cells rebuild in about 20 s on 8 cores). A hint that no longer
  fits the schematic, or no longer routes, is reported and the build falls
  back to the search; the tests require every library cell to build from its
  hint. `python -m nalto.flow.build --search CELL` re-records one.
- Two contact styles (`nalto/layout/frame.py`): contact stacks per diffusion
  column, or one contact per column with Metal1 lanes over the rows that
  the router may use; the search keeps the narrower cell.
- The router (`nalto/layout/route.py`) routes by negotiated congestion
  (PathFinder) on a poly/Metal1/Metal2 grid; every pin ends in a landing
  strip for a block router's Via1 with Metal2 and Via1 keep-outs. A routed
  placement is accepted only if every pin keeps a via with a Metal2 way out
  in the model of OpenROAD's pin access (`nalto/layout/access.py`: via at a
  pin rectangle's centre or on the Metal2 tracks at every track phase, and a
  three-width Metal2 stub free in one direction; the model flagged exactly
  the four pins that `pin_access` refused, and three more that it reached
  only at some track phases). The cell's Metal2 and Via1 also keep their
  spacing to the via stacks that the platform's power grid drops on the
  rails under each TopMetal1 stripe (a 0.29 um Metal2 pad centred on the
  rail; kit DRC of the all-cells block found 15 `M2.b` violations inside two
  cells before). Internal nets carry Metal1 text labels so that
  KLayout LVS matches symmetric nets by name; a label on a wrong net fails LVS.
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
