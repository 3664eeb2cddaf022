# Nalto

A NULL Convention Logic (NCL) threshold-gate standard-cell library for IHP
SG13G2, and the measurements that choose its CMOS style. Cells are drawn by our
own gdstk code, checked with the kit's own DRC and LVS decks, extracted with
Magic and simulated with ngspice against the library's Verilog view, which
Icarus proves equal to one Python model of the gates.

## Set-up and use

On a machine with KLayout, Magic, Netgen, ngspice, OpenROAD, OpenSTA, Yosys
and Icarus on `PATH` and the kit at `$PDK_ROOT/ihp-sg13g2`:

    make library     # installs the Python packages into build/venv, builds every cell, checks it, writes the views and reports
    make test        # the full check (CI runs exactly this through .ci/run), then the unmet list

`.ci/run` first installs the Debian packages the project uses that a fresh
machine may lack (`make`, `git`, `util-linux`, `python3-venv`; `apt-get
update` first), then runs `make test`; it passes with an empty `HOME`.

`make test` rebuilds every library cell, runs every check on it,
characterizes every cell for the Liberty and compares both Liberty files
byte for byte, in parallel on every core the machine has. Its two-core time
on a clean clone is measured by `make ci-time` (a clean clone, `taskset -c
0,1`, an empty `HOME`, `bash .ci/run`; the record is `reports/ci_time.json`,
which the unmet list accepts only for the sources it was measured on). Each
line of this table names the run that made its figure:

| figure | value | run |
|---|---|---|
| `make test`, clean clone, two cores | 37.6 min, 1200 passed | `make ci-time` on 8ba6698, 2026-12-17 |
| the same, earlier sources | 42.2 min, 1200 passed | `make ci-time` on c4fec71, 2026-12-17 |
| the same, earlier sources | 38.9 min, 899 passed | `make ci-time` on 828f1d7, 2026-12-17 |
| the same, earlier sources | 33.6 min, 899 passed | `make ci-time` on f7fd817, 2026-12-17 |
| the same, earlier sources | 36.2 min, 897 passed | `make ci-time` on 40db59a, 2026-12-17 |
| the same, earlier sources | 39 min 27 s, 834 passed | `make ci-time` on e4bd7af, 2026-12-17 |
| the same, earlier sources | 47.3 min | `make ci-time` on 758c80a, 2026-12-17 |
| the same, earlier sources | 41.2 min | `make ci-time` on f3bf82c, 2026-12-17 |
| the same, before the Metal1-only engine | 23.4 min | `make ci-time` on 4afa73d, 2026-12-17 |

758c80a and f3bf82c differ from e4bd7af only in tests and helpers that leave
the GDS byte-identical, so the `make ci-time` runs vary by several minutes
on the same work. Since the Metal1-only engine the all-cells block's
detailed route needs a fifth iteration (`make pnr` log), and the engine's
cells are routed again in every build.

### What is not built yet: the unmet list

`brief.yaml` holds what the library promises, as data: the 45 library cells
and the checks each must pass (among them the extracted walk against the
Verilog view, one Liberty re-simulation per cell and corner, and the kit
XOR), the kit's cells beside them in the style comparison, the dyn
references and undersized-keeper variants, the benches (the ring's
DATA-to-DATA time over five intervals and its rate, the completion tree's
ceil(log4 n) levels), the blocks, every planted fault with the cells it
must be planted in (the LVS-only damages included), the promises of
the method and the views (set and hold equations derived from the
thresholds, the schematic written without the layout, the 90 nm context,
the statetable, the specify blocks, OpenSTA reading the Liberty), the next
release (an asymmetric C-element, a mutex with a metastability filter, a
four-phase handshake controller and the DCVSL-style differential `dif`
style of every gate) and the figures with their targets. `python -m
nalto.unmet` (`make unmet`) checks every item against the results the
checks recorded in `build/` (`build/cells`, `build/checks`,
`build/results`; a result about a cell holds only while the cell's GDS has
the digest recorded with it) and prints every item without a recorded
pass, with its reason; it also writes `reports/unmet.md`. `make test`
prints that list as its last output, whether the tests passed or not (the
exit status stays that of the tests). `make release` refuses, naming the
count, while the list holds a row. No test is skipped or marked xfail: what
is not built is a row of that list, and a missing tool or kit is a failure
with a one-line message.

The committed `reports/unmet.md` is the list on the state that `make
library`, then `make test`, then `make ci-time` leave; its run line names
the commit. It holds 58 items:
- 15 library cells wired in Metal2 (the channel router's; the 14 cells of
  the Metal1-only engine have none);
- 11 library cells not laid out (one row each; their 24 other checks and
  faults wait on it);
- the new-static ring and tree, which still use two schematic netlists
  (4 rows);
- the TH23w2 A/B swap, caught today on the schematic and the Verilog, not
  yet planted on a layout for LVS and the bench (6 rows);
- the keeper-contact fault (nst TH23) and the hold0 cut (st TH34w2), which
  have no cell to be planted in (2 rows);
- the next release: 18 cells not laid out (15 `dif` gates, the asymmetric
  C-element, the mutex, the four-phase controller);
- both blocks, placed below the utilisation target of `brief.yaml` with
  a free site beside every cell (`make pnr`: 16-17 %, target 70 %; 2 rows).

`make test` alone also lists the style comparison and the ring benches,
which it runs on a few cells only.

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
| layout | `nalto/layout` | `rules.yaml` (kit rule values by rule name, tested against the kit deck), `conventions.json` (row, rails, ties, wells measured from the kit by `kit_conventions.py`), placement, the Metal1-only engine (`template.py`, `exact.py`: CP-SAT router), the channel router (`frame.py`, `route.py`), cell assembly, KLayout render |
| verification | `nalto/verify` | kit DRC (`run_drc.py --no_density`, counted from the lyrdb files), abutment arrays with kit cells, kit LVS (verdict read from the log, labelled nets held to their names, W/L tolerance read from the deck), check sheets, the damage harness, Netgen, Magic extraction |
| characterization | `nalto/char` | ngspice bench on extracted netlists: functional walk against the model, TPLH/TPHL, energy, typ and slow corners |
| flow | `nalto/flow` | `build` (cells), `check` (all checks per cell, in parallel), `report`, `cells` (cell report), `pnr` (OpenROAD blocks: `blocks`, `gatesim`, `pinaccess`), `citime` (two-core CI time) |
| promises | `brief.yaml`, `nalto/unmet.py`, `nalto/results.py`, `nalto/runinfo.py` | what the library promises, as data; the unmet list from the results the checks record in `build/results`; the run line of every measured report |

Reports: `reports/kit_conventions.md` (what the kit's cells do and what Nalto
adopts), `reports/transistor_counts.md` (per gate and style, beside the
references), `reports/walking_skeleton.md` (the first cell through the whole
chain, with its picture), `reports/cells.md` (every surveyed cell: size, Metal2
nets, kit DRC and LVS, XOR against every kit cell of its width, area beside the
kit's OR/AND/NOR/NAND; `make cells JOBS=n`).

## Status

- The library is 34 cells (`LIBRARY_CELLS` in `nalto/flow/build.py`): every
  gate in semi-static (`sst`); in static (`st`) every gate but TH23, TH34w2,
  THxor0 and THand0; in new-static TH12, TH12b, TH13, TH22, TH22n, TH23w2,
  TH33 and TH33w2. Each passes kit DRC alone and in an abutment array with
  kit cells, kit LVS against its independent schematic, and the
  Magic-extracted simulation at typ and slow against its module of the
  Verilog view run in Icarus (`python -m nalto.flow.check --jobs N`), and
  is in the LEF, Liberty and Verilog views. 14 of them are
  drawn by the Metal1-only engine (below) with no Metal2 and no Via1: TH12,
  TH12b and TH13 in every style, TH22 and TH33 in `st` and `sst`, TH44
  `sst`; the other 20 by the channel router, 15 of them with Metal2.
  OpenROAD's
  `pin_access` reaches every signal pin (`python -m nalto.flow.pinaccess`).
  Both blocks of `make pnr` route with 0 detailed-route violations and sign
  off (kit DRC 0, kit LVS PASS): the NCL adder and the block that holds every
  library cell once (`reports/pnr.md`).
- Not laid out (11 cells, rows of the unmet list; `NOT_ROUTED` in
  `nalto/flow/build.py` only keeps the builds from searching for them):
  new-static TH23, TH22d, TH34w2, TH44, TH24comp, THxor0, THand0 and static
  TH23, TH34w2, THxor0, THand0. The search (`python -m nalto.flow.build
  --search CELL`: paddings up to 8 empty slots, both contact styles, a count
  of placements per padding, never a time limit) finds no
  placement that routes on the four channel tracks, the two lanes over the
  rows and the Metal2 levels while every pin keeps the vertical Metal2
  escape below. Static TH23 and new-static TH22d were library cells before
  that requirement; new-static TH33w2 joined with it.
- Two layout engines. The Metal1-only engine (`nalto/layout/template.py`,
  `nalto/layout/exact.py`) draws the cells of `METAL1_CELLS` in
  `nalto/flow/build.py` in poly and Metal1 only, as the kit's cells are
  wired; the channel router below draws the others until they move.
  - Template, from the rule table: N Activ against the gap (top at 1.01 um),
    P Activ against it from below (2.29-3.04 um), 8 Metal1 tracks over the
    whole height at the Metal1 pitch or more (0.52, 0.86, 1.23, 1.57, 1.91,
    2.44, 2.78, 3.26 um; the outer ones M1.e from the rails), one N and two P
    contact lines, gate-contact lines in the gap and above the P row, poly
    runs under the N row, in the gap and above the P row, vertical Metal1 on
    every column. Keepers are drawn at their schematic size.
  - Router: CP-SAT (`ortools`), one boolean per net and primitive (Metal1
    and poly nodes and segments, gate and diffusion contacts, rail straps),
    each net connected by a flow from one terminal, exclusions from the
    exact rectangles and the rule table (different nets: spacing; any
    nets: Cnt.b, Cnt.f; one net: a near miss is bridged without a notch or
    not made), no dead ends, length and contacts minimised. One worker,
    seed 0, bounded by deterministic time (60 units for the first route, 5
    for the optimisation), never seconds: a placement routes, is proven not
    to, or is undecided, and the build says which. Drawn shapes are checked
    once more (space, width, area); a break the pair model missed is
    forbidden and solved again. A net keeps to its terminals' columns and
    three more on each side; the rails keep to their own row's tracks.
  - Pins are the net's own Metal1: each pin net holds an access window (a
    vertical Metal1 bar between two tracks where the tech LEF's Via1 pad
    fits at the centre), windows of two pins a block router's Metal2 run
    apart; the LEF PORT is the window's Metal1 island. Every pin is checked
    with the access model (`nalto/layout/access.py`) and OpenROAD
    `pin_access`.
  - Placement screened by routing: the same candidates as below (Euler
    chains and annealed orders), at most 6 per width, narrowest width first,
    36 in all; the first that routes is recorded in `placements.json`
    (`"engine": "metal1"`).
- Placement: a search (Euler-like chains, then simulated annealing on
  channel density, crossings and width, `nalto/layout/place.py`) is slow for
  big cells, so its result is recorded per cell in
  `nalto/layout/placements.json` and every build routes that placement (the
  14 cells of the Metal1-only engine are routed again by CP-SAT in every
  build). A hint that no longer
  fits the schematic, or no longer routes, is reported and the build falls
  back to the search; the tests require every library cell to build from its
  hint. `python -m nalto.flow.build --search CELL` re-records one.
- Two contact styles (`nalto/layout/frame.py`): contact stacks per diffusion
  column, or one contact per column with Metal1 lanes over the rows that
  the router may use; the search keeps the narrower cell.
- The router (`nalto/layout/route.py`) routes by negotiated congestion
  (PathFinder) on a poly/Metal1/Metal2 grid, with Metal1 and poly alone
  first and Metal2 only for a cell that does not route without it (15 of its
  20 library cells need it; `reports/cells.md` names the nets); every pin ends in a landing
  strip for a block router's Via1 with Metal2 and Via1 keep-outs, and an
  escape corridor in Metal2 (the platform's vertical layer) up, down or both
  ways, long enough to reach a Via2 on the next Metal3 track wherever the
  row puts the tracks, clear of other nets' Metal2 and of other pins'
  landing strips. A routed placement is accepted only if every pin keeps
  such a via in the model of OpenROAD's pin access (`nalto/layout/access.py`:
  via at a pin rectangle's centre or on the Metal2 tracks at every track
  phase). A pin net's Metal2 is drawn on Metal2 pin (10/2) too and written
  into the pin's LEF PORT, so the block router may land on it and does not
  take it for an obstruction. The two rules keep the block router off
  shorts and Metal2 spacing breaks at pins boxed in between horizontal
  in-cell Metal2 or stacked over another pin. The cell's Metal2 and Via1
  also keep their spacing to the via stacks that the platform's power grid
  drops on the rails under each TopMetal1 stripe (a 0.29 um Metal2 pad
  centred on the rail). Internal nets carry Metal1 text labels so that
  KLayout LVS matches symmetric nets by name; a label on a wrong net fails LVS.
- `nalto_th22_st_1` (static TH22, 12 transistors) is the walking skeleton
  (`reports/walking_skeleton.md`).
- Every gate's schematic in every style is proven at switch level and in
  ngspice (`reports/transistor_counts.md`).
- Benches: `python -m nalto.char.ring` (register ring, completion tree,
  keeper robustness, `reports/pipeline_rate.md`) and `python -m
  nalto.char.compare` (styles beside the kit's Boolean cells,
  `reports/style_comparison.md`); place and route: `make pnr`
  (`reports/pnr.md`); negative controls: `reports/damage.md` (below). `make
  library` runs them and records their results for the unmet list; `make
  test` alone runs the style comparison and the ring on a few cells only,
  so after it alone the list also holds those benches as "no result
  recorded".
- Liberty (`nalto/views/char.py`): one ngspice run per cell, corner and load
  (one instance walking every slew), step lengths sized from the measured Z
  timing, fixed solver options, one thread per ngspice (`set
  num_threads=1` in each run folder's `.spiceinit`: ngspice starts two
  OpenMP threads whatever `OMP_NUM_THREADS` says), the netlist written into
  the deck in canonical order and every measured number rounded to 4
  significant digits: the same extracted netlist gives the same Liberty
  bytes. `make test` compares both committed files byte for byte with the
  text written from a characterization of the current extracted netlists:
  it reads `build/char`, whose entries are keyed by the netlist they were
  simulated on, and simulates every cell and corner that has no entry of
  the same key (on a clean clone, as in CI, every one). The bench
  re-simulation that `make test` holds each table against (within 10 %)
  walks only to each Liberty arc and through it.
- Negative controls (`python -m nalto.verify.damage`, `reports/damage.md`,
  in `make test` through `tests/test_damage.py`): every library cell is
  damaged on a copy by every damage that applies to it, and the check meant
  to catch each must fail the copy and pass the cell. Among them the
  damages LVS alone must catch: one transistor's W, or its L, one 5 nm grid
  step off (kit DRC passes on the copy, kit LVS fails it and shows that W
  or L), and two ports swapped in the `.SUBCKT` line of a schematic copy
  (A and Z on every cell; two inputs of different weight on the cells whose
  inputs differ). The LVS tolerance on W and L is read from the kit's deck
  (`nalto.verify.lvs.mos_tolerance`): the deck sets none for
  `sg13_lv_nmos` and `sg13_lv_pmos`, so KLayout's own compare applies
  (relative 1e-6), and schematic copies half of it and twice it off show
  where it lies. A cell compared alone has its pins matched by name, so a
  swapped `.SUBCKT` line is seen only where the cell is bound as a block
  binds it: the harness puts it on a check sheet whose X line follows the
  library's declared pin order, and the project's LVS fails a layout whose
  labelled nets KLayout pairs with schematic nets of other names (the
  kit's own verdict stays PASS there: a stricter check, not a looser one).
- Faults the tests plant are patches on copies, never options of the
  product: the files under `tests/patches/` (each opens with a line saying
  it is a deliberate test bug and which check must fail; a test reads that
  line), the damage harness's copies under `build/damage/`, and copies of
  the views or the build folder made inside a test. `tests/test_words.py`
  fails if a fault switch comes back into `nalto/`, the Makefile or `.ci/`.
- Every layout is written with a fixed GDS timestamp: the same cell gives
  the same GDS bytes, so a result recorded on a cell's layout (its digest)
  survives a rebuild.

## Tools and packages

Python packages (`requirements.txt`, installed by `make library` / `make test`
into `build/venv`): gdstk, klayout, numpy, pyyaml, docopt (imported by the kit's
`run_drc.py`), pytest, matplotlib, ortools (CP-SAT, pinned to one version: the
same solver gives the same routes, so the same GDS bytes). The EDA tools are used where they lie; no kit
or tool file is copied into the repository.
