# Negative controls (damage harness)

Regenerate with `python -m nalto.verify.damage --markdown reports/damage.md`. Each damage writes a damaged copy of a built cell to `build/damage/<cell>/<damage>.gds`; the check named must reject the copy and pass the undamaged cell. Kit DRC and kit LVS run on every cell; the extracted ngspice bench (typ) only on `nalto_th22_st_1`, `nalto_th22_nst_1`, `nalto_th22_sst_1` (one cell per library style, for CI time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC violations assigned by position, LVS verdict per subcircuit in deep mode). 35 cells, 54 s wall.

| damage | check | cells | caught | undamaged fails | cells n/a (damage) |
|---|---|---|---|---|---|
| spacing_cut | drc:M1.b | 35 | 35/35 | 0 | 0 |
| contact_removed | lvs | 35 | 35/35 | 0 | 0 |
| inner_node_cut | lvs | 32 | 32/32 | 0 | 3 |
| inner_node_cut | bench | 3 | 3/3 | 0 | 3 |
| keeper_contact_removed | bench | 1 | 1/1 | 0 | 3 |
| keeper_contact_removed | lvs | 5 | 5/5 | 0 | 3 |
| hold0_cut | bench | 1 | 1/1 | 0 | 3 |
| hold0_cut | lvs | 9 | 9/9 | 0 | 3 |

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
| spacing_cut | nalto_th12_st_1 | drc:M1.b | 0 violations | 3 violations (M1.b=3) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.720, 1.840): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th12_nst_1 | drc:M1.b | 0 violations | 3 violations (M1.b=3) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.720, 1.840): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th12_sst_1 | drc:M1.b | 0 violations | 3 violations (M1.b=3) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.720, 1.840): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th22_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.055 um stub at (2.845, 2.570): gap to B 0.195 -> 0.140 um |
| spacing_cut | nalto_th22_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.050 um stub at (1.675, 1.280): gap to A 0.190 -> 0.140 um |
| spacing_cut | nalto_th22_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (0.750, 1.815): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th13_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.050 um stub at (1.210, 2.170): gap to Z 0.190 -> 0.140 um |
| spacing_cut | nalto_th13_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.050 um stub at (1.210, 2.170): gap to Z 0.190 -> 0.140 um |
| spacing_cut | nalto_th13_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.050 um stub at (1.210, 2.170): gap to Z 0.190 -> 0.140 um |
| spacing_cut | nalto_th23_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of C extended by a 0.160 x 0.040 um stub at (0.850, 2.065): gap to p3 0.180 -> 0.140 um |
| spacing_cut | nalto_th23_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.040 um stub at (3.880, 1.840): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of VDD extended by a 0.160 x 0.055 um stub at (0.775, 2.570): gap to zb 0.195 -> 0.140 um |
| spacing_cut | nalto_th33_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (0.910, 1.450): gap to n1 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (1.245, 1.815): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (1.405, 1.335): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of C extended by a 0.160 x 0.040 um stub at (1.375, 1.675): gap to Z 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (3.145, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (1.915, 2.180): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of C extended by a 0.160 x 0.040 um stub at (0.700, 1.450): gap to n1 0.180 -> 0.140 um |
| spacing_cut | nalto_th34w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (0.880, 1.450): gap to n1 0.180 -> 0.140 um |
| spacing_cut | nalto_th44_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.050 um stub at (0.865, 1.420): gap to zb 0.190 -> 0.140 um |
| spacing_cut | nalto_th44_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (1.740, 1.815): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th24comp_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of p2 extended by a 0.160 x 0.040 um stub at (3.575, 2.920): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th24comp_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of D extended by a 0.160 x 0.040 um stub at (0.940, 1.840): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_thxor0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.070, 2.205): gap to D 0.180 -> 0.140 um |
| spacing_cut | nalto_thand0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.050 um stub at (1.305, 1.820): gap to B 0.190 -> 0.140 um |
| spacing_cut | nalto_th22n_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (2.140, 2.180): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th22n_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.635, 1.310): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th22n_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (2.200, 2.205): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (1.405, 1.335): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n2 extended by a 0.160 x 0.040 um stub at (2.650, 1.310): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (0.700, 1.310): gap to RST 0.180 -> 0.140 um |
| spacing_cut | nalto_th12b_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (0.730, 1.840): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th12b_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (0.730, 1.840): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th12b_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (0.730, 1.840): gap to A 0.180 -> 0.140 um |
| contact_removed | nalto_th12_st_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.105, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th22_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.945, 1.120) of the poly island of net Z (2 gates left floating) |
| contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.175, 1.495) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.610, 1.880) of the poly island of net B (2 gates left floating) |
| contact_removed | nalto_th13_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.495) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.495) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.495) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.605, 1.880) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.695, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.635, 2.245) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.665, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.150) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.280, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.505, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.880) of the poly island of net Z (2 gates left floating) |
| contact_removed | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.535, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.595, 1.515) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.635, 1.515) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th44_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.620, 1.120) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.880) of the poly island of net D (2 gates left floating) |
| contact_removed | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.605, 1.880) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.150) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.435, 1.120) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.250, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.235, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.310, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.280, 1.880) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.525, 1.880) of the poly island of net B (2 gates left floating) |
| contact_removed | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.595, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th12b_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.625, 1.515) of the poly island of net A (2 gates left floating) |
| inner_node_cut | nalto_th12_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.415 x 0.240 um of its Metal1 at (1.360, 2.380); the net splits into 2 parts |
| inner_node_cut | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.415 x 0.240 um of its Metal1 at (1.360, 2.380); the net splits into 2 parts |
| inner_node_cut | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.415 x 0.240 um of its Metal1 at (1.360, 2.380); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 12/25 steps wrong | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.825, 0.810); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.825, 0.810); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 13/25 steps wrong | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.315, 2.430); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.315, 2.430); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.255, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.255, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th13_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.500, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.500, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.500, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th23_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.065, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.855, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.955, 0.650); the net splits into 2 parts |
| inner_node_cut | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.545, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.750, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.700, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.715, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.790, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.510, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.750, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.535, 0.440); the net splits into 2 parts |
| inner_node_cut | nalto_th44_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.780, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.245, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.415, 2.620); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.250, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.945, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.340, 2.845); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.245, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.540, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.700, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (4.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.550, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th12b_st_1 | - |  |  | n/a | inner node of nalto_th12b_st_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_nst_1 | - |  |  | n/a | inner node of nalto_th12b_nst_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_sst_1 | - |  |  | n/a | inner node of nalto_th12b_sst_1: expected one net gating the output stage, found 0 |
| keeper_contact_removed | nalto_th12_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 2/25 steps wrong | yes | removed the only contact (1.825, 0.650) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.825, 0.650) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th13_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.315, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.270, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (4.315, 0.780) between a keeper's diffusion and the shared keeper node n3 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (2.800, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th12b_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| hold0_cut | nalto_th12_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 5/25 steps wrong | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (1.540, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (1.540, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th13_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th23_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.160 um of its Metal1 at (0.445, 2.245); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (1.510, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (2.020, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.200 um of its Metal2 at (1.225, 3.055); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th44_st_1 | lvs | PASS | FAIL | yes | hold0 node p4 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (1.495, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.160 um of its Metal1 at (2.995, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (3.025, 2.600); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (2.020, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th12b_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
