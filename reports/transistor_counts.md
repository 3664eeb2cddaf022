# Transistor counts

Written by `python -m nalto.schematic.counts` from the generated netlists; do not edit. `make test` checks that this file equals a fresh run on the sources it is committed with.

Cells: `total (switchers/keepers)`. Switchers are the set and reset devices; keepers are the hold1/hold0 devices (st), the devices gated by the feedback net (nst) and the weak feedback inverter (sst). The rest is the output stage and, on n/d gates, the reset devices. References: the DITL thesis, section 2, Table 2.1 (original static), and the NCL gate-styles chapter, section 4, Table 5 (original and new static). nst conversion per network: new, original (not converted: partial conversion) or n/a (no state).

| gate | st | nst | nst PD / PU | sst | dyn | thesis st | Table 5 st | Table 5 nst |
|---|---|---|---|---|---|---|---|---|
| TH12 | 6 (4/0) | 6 (4/0) | n/a / n/a | 6 (4/0) | 6 (4/0) | 6 | - | - |
| TH22 | 12 (4/6) | 12 (8/2) | new / new | 8 (4/2) | 6 (4/0) | 12 | 12 | 12 |
| TH13 | 8 (6/0) | 8 (6/0) | n/a / n/a | 8 (6/0) | 8 (6/0) | 8 | - | - |
| TH23 | 18 (8/8) | 19 (14/3) | new / new | 12 (8/2) | 10 (8/0) | 18 | 18 | 19 |
| TH33 | 16 (6/8) | 12 (6/4) | new / new | 10 (6/2) | 8 (6/0) | 16 | 16 | 18 * |
| TH23w2 | 14 (6/6) | 15 (11/2) | new / new | 10 (6/2) | 8 (6/0) | 14 | - | - |
| TH33w2 | 14 (6/6) | 16 (12/2) | new / new | 10 (6/2) | 8 (6/0) | 14 | - | - |
| TH34w2 | 22 (11/9) | 24 (19/3) | new / new | 15 (11/2) | 13 (11/0) | 22 | 22 | 27 * |
| TH44 | 20 (8/10) | 26 (16/8) | new / new | 12 (8/2) | 10 (8/0) | 20 | 20 | 26 |
| TH24comp | 18 (8/8) | 20 (16/2) | new / new | 12 (8/2) | 10 (8/0) | 18 | 18 | 20 |
| THxor0 | 20 (8/10) | 22 (16/4) | new / new | 12 (8/2) | 10 (8/0) | 20 | 20 | 23 * |
| THand0 | 20 (9/9) | 22 (16/4) | new / new | 13 (9/2) | 11 (9/0) | 19 * | 20 | 21 * |
| TH22n | 16 (4/6) | 16 (8/2) | new / new | 12 (4/2) | 10 (4/0) | - | 16 | 16 |
| TH22d | 14 (4/6) | 14 (8/2) | new / new | 10 (4/2) | 8 (4/0) | - | - | - |
| TH12b | 4 (4/0) | 4 (4/0) | n/a / n/a | 4 (4/0) | 4 (4/0) | - | - | - |

Other NCL gates (not in this release; generated and proven the same way):

| gate | st | nst | nst PD / PU | sst | dyn | thesis st | Table 5 st | Table 5 nst |
|---|---|---|---|---|---|---|---|---|
| TH14 | 10 (8/0) | 10 (8/0) | n/a / n/a | 10 (8/0) | 10 (8/0) | 10 | - | - |
| TH24 | 26 (13/11) | 28 (17/9) | new / original | 17 (13/2) | 15 (13/0) | 26 | - | - |
| TH34 | 25 (12/11) | 23 (16/5) | original / new | 16 (12/2) | 14 (12/0) | 24 * | - | - |
| TH24w2 | 21 (10/9) | 22 (17/3) | new / new | 14 (10/2) | 12 (10/0) | 20 * | - | - |
| TH44w2 | 23 (10/11) | 24 (14/8) | original / new | 14 (10/2) | 12 (10/0) | 23 | 22 * | 25 * |
| TH34w3 | 18 (8/8) | 14 (8/4) | new / new | 12 (8/2) | 10 (8/0) | 18 | - | - |
| TH44w3 | 16 (8/6) | 20 (16/2) | new / new | 12 (8/2) | 10 (8/0) | 16 | - | - |
| TH24w22 | 16 (8/6) | 18 (14/2) | new / new | 12 (8/2) | 10 (8/0) | 16 | - | - |
| TH34w22 | 22 (11/9) | 24 (19/3) | new / new | 15 (11/2) | 13 (11/0) | 22 | - | - |
| TH44w22 | 22 (10/10) | 21 (14/5) | new / new | 14 (10/2) | 12 (10/0) | 22 | - | - |
| TH54w22 | 18 (8/8) | 14 (8/4) | new / new | 12 (8/2) | 10 (8/0) | 18 | - | - |
| TH34w32 | 17 (8/7) | 19 (15/2) | new / new | 12 (8/2) | 10 (8/0) | 17 | - | - |
| TH54w32 | 20 (8/10) | 21 (12/7) | original / new | 12 (8/2) | 10 (8/0) | 20 | - | - |
| TH44w322 | 20 (10/8) | 23 (18/3) | new / new | 14 (10/2) | 12 (10/0) | 20 | - | - |
| TH54w322 | 22 (10/10) | 22 (14/6) | new / new | 14 (10/2) | 12 (10/0) | 21 * | - | - |

## Differences from the references (marked *)

- TH33 nst 12 vs table5 nst 18: the join search found one chain per network with two keepers bypassing parts of it (with Z=1 each input alone conducts through a keeper), where the chapter duplicates the chain: 4 keepers instead of the original 8, and fewer devices than the original.
- TH34w2 nst 24 vs table5 nst 27: the exhaustive join search found joins with fewer devices than the chapter's design (keepers: 1 in the pull-down, 2 in the pull-up).
- THxor0 nst 22 vs table5 nst 23: the exhaustive join search found joins with fewer devices than the chapter's design (keepers: 2 in the pull-down, 2 in the pull-up).
- THand0 st 20 vs thesis 19: the thesis circuit shares one device more between the switching and hold networks than our two sharing rules (Z tapping the bottom group of a set branch; hold0 terms hanging off the reset chain); the chapter's Table 5 gives 20 for the same original static THand0, as we do.
- THand0 nst 22 vs table5 nst 21: the chapter could not convert the pull-up and kept it original; our search converts it with 2 keepers (original: 5), at one device more.
- TH34 st 25 vs thesis 24: the thesis circuit shares one device more between the switching and hold networks than our two sharing rules (Z tapping the bottom group of a set branch; hold0 terms hanging off the reset chain).
- TH24w2 st 21 vs thesis 20: the thesis circuit shares one device more between the switching and hold networks than our two sharing rules (Z tapping the bottom group of a set branch; hold0 terms hanging off the reset chain).
- TH44w2 st 23 vs table5 st 22: the thesis (table 2.1) gives 23 for this gate, as we do; the chapter's 22 shares one device more.
- TH44w2 nst 24 vs table5 nst 25: our pull-down stays original static: no join of at most 4 keepers converts it with fewer keepers than its original 5 (guideline 4); the pull-up is converted.
- TH54w322 st 22 vs thesis 21: the thesis circuit shares one device more between the switching and hold networks than our two sharing rules (Z tapping the bottom group of a set branch; hold0 terms hanging off the reset chain).

## Notes

- st counts include the sharing the chapter shows for TH23 (18 devices).
- n/d gates: RST forces the state node; reset to Z=1 costs 2 devices (TH22d), reset to Z=0 costs 4 with the RST inverter (TH22n, as Table 5's 16).
- TH12b is a NOR: a TH1n gate holds no state, its inverted output needs no inverter.
- nst gates converted only in part (one network kept original static): TH24, TH34, TH44w2, TH54w32; every release gate is converted in full.
- dyn is a speed reference only and never a library cell.
