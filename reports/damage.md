# Negative controls (damage harness)

Regenerate with `python -m nalto.verify.damage --markdown reports/damage.md`. Each damage writes a damaged copy of a built cell to `build/damage/<cell>/<damage>.gds`; the check named must reject the copy and pass the undamaged cell. Kit DRC and kit LVS run on every cell; the extracted ngspice bench (typ) only on `nalto_th22_st_1`, `nalto_th22_nst_1`, `nalto_th22_sst_1` (one cell per library style, for CI time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC violations assigned by position, LVS verdict per subcircuit in deep mode). 34 cells, 37 s wall.
Run: `python -m nalto.verify.damage --markdown reports/damage.md` on 2026-12-17, sources of commit 332ecf2.

| damage | check | cells | caught | undamaged fails | cells n/a (damage) |
|---|---|---|---|---|---|
| spacing_cut | drc:M1.b | 34 | 34/34 | 0 | 0 |
| contact_removed | lvs | 34 | 34/34 | 0 | 0 |
| inner_node_cut | lvs | 31 | 31/31 | 0 | 3 |
| inner_node_cut | bench | 3 | 3/3 | 0 | 3 |
| keeper_contact_removed | bench | 1 | 1/1 | 0 | 3 |
| keeper_contact_removed | lvs | 5 | 5/5 | 0 | 3 |
| hold0_cut | bench | 1 | 1/1 | 0 | 3 |
| hold0_cut | lvs | 8 | 8/8 | 0 | 3 |

Tested elsewhere (not repeated by the harness):

| damage | on | check | test |
|---|---|---|---|
| TH23w2 inputs A/B swapped | nalto_th23w2_{st,nst,sst,dyn}_1 schematic | switch-level proof | `tests/test_schematic.py::test_switch_level_catches_swapped_inputs` |
| hold1 / hold0 / keeper / weak devices removed | th23 st, th23 nst, th22 sst schematics | switch-level proof | `tests/test_schematic.py::test_switch_level_catches_missing_hold` |
| LEF pin A moved 0.1 um | views/lef/nalto.lef | LEF ports = GDS pins | `tests/test_views.py::test_lef_moved_pin_is_caught` |
| Liberty cell_rise halved | views/lib/nalto_typ_1p20V_25C.lib | Liberty vs bench delays | `tests/test_views.py::test_liberty_halved_delay_is_caught` |
| kit cell copied into a Nalto GDS | planted kit copy (plain and mirrored) | kit XOR | `tests/test_kitxor.py::test_planted_kit_copy_is_equal, test_cli_fails_on_planted_copy` |

## Every damage x cell x check

| damage | cell | check | undamaged | damaged | caught | what was done |
|---|---|---|---|---|---|---|
| spacing_cut | nalto_th12_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.070 um stub at (1.385, 1.080): gap to VSS 0.210 -> 0.140 um |
| spacing_cut | nalto_th12_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.070 um stub at (1.385, 1.080): gap to VSS 0.210 -> 0.140 um |
| spacing_cut | nalto_th12_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.070 um stub at (1.385, 1.080): gap to VSS 0.210 -> 0.140 um |
| spacing_cut | nalto_th22_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of p2 extended by a 0.160 x 0.040 um stub at (3.100, 2.660): gap to VDD 0.180 -> 0.140 um |
| spacing_cut | nalto_th22_nst_1 | drc:M1.b | 0 violations | 3 violations (M1.b=3) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (1.165, 1.675): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th22_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.070, 1.450): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_th13_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.090, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th13_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.090, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th13_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.090, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th23_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.040 um stub at (3.880, 1.840): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (3.425, 1.790): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (1.675, 1.450): gap to n2 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.040 um stub at (3.335, 2.660): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.405, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of C extended by a 0.160 x 0.040 um stub at (2.650, 1.675): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.125, 1.310): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.040 um stub at (0.930, 1.310): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.900, 1.310): gap to C 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (0.955, 1.450): gap to n1 0.180 -> 0.140 um |
| spacing_cut | nalto_th34w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (0.880, 1.450): gap to n1 0.180 -> 0.140 um |
| spacing_cut | nalto_th44_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.050 um stub at (4.930, 1.420): gap to zb 0.190 -> 0.140 um |
| spacing_cut | nalto_th44_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (3.060, 1.450): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_th24comp_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (1.870, 2.040): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th24comp_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of D extended by a 0.160 x 0.040 um stub at (1.080, 1.450): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_thxor0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.505, 2.205): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_thand0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.050 um stub at (1.010, 1.445): gap to zb 0.190 -> 0.140 um |
| spacing_cut | nalto_th22n_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.395, 2.040): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_th22n_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (3.145, 2.040): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22n_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.945, 1.475): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.405, 1.310): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.200, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th12b_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.080 um stub at (0.625, 3.480): gap to A 0.220 -> 0.140 um |
| spacing_cut | nalto_th12b_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.080 um stub at (0.625, 3.480): gap to A 0.220 -> 0.140 um |
| spacing_cut | nalto_th12b_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.080 um stub at (0.625, 3.480): gap to A 0.220 -> 0.140 um |
| contact_removed | nalto_th12_st_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th22_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.550, 1.490) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.665, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.610, 1.150) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th13_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.695, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.520, 1.490) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.295, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.595, 1.150) of the poly island of net C (1 gate left floating) |
| contact_removed | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.535, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.505, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.880) of the poly island of net Z (2 gates left floating) |
| contact_removed | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.650, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.145, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.595, 2.245) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.635, 1.515) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th44_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.490, 2.245) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.150) of the poly island of net D (1 gate left floating) |
| contact_removed | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.605, 1.880) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 2.245) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.150) of the poly island of net C (1 gate left floating) |
| contact_removed | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.180, 1.870) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.250, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.235, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.310, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.535, 1.880) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.595, 2.245) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th12b_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| inner_node_cut | nalto_th12_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.710, 1.490); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.710, 1.490); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.200 um of its Metal2 at (2.050, 1.860); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.200 um of its Metal2 at (2.050, 1.860); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 12/25 steps wrong | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.375, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.375, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th13_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.855, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (0.520, 1.990); the net splits into 2 parts |
| inner_node_cut | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.545, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 2.700); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.490, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.715, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.790, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.505, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.305, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.750, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.535, 0.440); the net splits into 2 parts |
| inner_node_cut | nalto_th44_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (4.475, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (2.365, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.480, 2.620); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.740, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.245, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.030, 1.495); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.990, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.750, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.490, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th12b_st_1 | - |  |  | n/a | inner node of nalto_th12b_st_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_nst_1 | - |  |  | n/a | inner node of nalto_th12b_nst_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_sst_1 | - |  |  | n/a | inner node of nalto_th12b_sst_1: expected one net gating the output stage, found 0 |
| keeper_contact_removed | nalto_th12_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 2/25 steps wrong | yes | removed the only contact (2.335, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (2.335, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th13_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.315, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.270, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th33w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.795, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (4.315, 0.780) between a keeper's diffusion and the shared keeper node n3 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th12b_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| hold0_cut | nalto_th12_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 5/25 steps wrong | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.475, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.475, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th13_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.445, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.510, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.200 um of its Metal2 at (1.015, 3.055); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th44_st_1 | lvs | PASS | FAIL | yes | hold0 node p4 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (0.460, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.160 um of its Metal1 at (2.995, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (3.010, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.510, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th12b_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
