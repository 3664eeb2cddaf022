# Negative controls (damage harness)

Regenerate with `python -m nalto.verify.damage --markdown reports/damage.md`. Each damage writes a damaged copy of a built cell to `build/damage/<cell>/<damage>.gds`; the check named must reject the copy and pass the undamaged cell. Kit DRC and kit LVS run on every cell; the extracted ngspice bench (typ) only on `nalto_th22_st_1`, `nalto_th22_nst_1`, `nalto_th22_sst_1` (one cell per library style, for CI time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC violations assigned by position, LVS verdict per subcircuit in deep mode). 32 cells, 48 s wall.

| damage | check | cells | caught | undamaged fails | cells n/a (damage) |
|---|---|---|---|---|---|
| spacing_cut | drc:M1.b | 32 | 32/32 | 0 | 0 |
| contact_removed | lvs | 32 | 32/32 | 0 | 0 |
| inner_node_cut | lvs | 29 | 29/29 | 0 | 3 |
| inner_node_cut | bench | 3 | 3/3 | 0 | 3 |
| keeper_contact_removed | bench | 1 | 1/1 | 0 | 3 |
| keeper_contact_removed | lvs | 5 | 5/5 | 0 | 3 |
| hold0_cut | bench | 1 | 1/1 | 0 | 3 |
| hold0_cut | lvs | 6 | 6/6 | 0 | 3 |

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
| spacing_cut | nalto_th12_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.515, 1.120): gap to zb 0.210 -> 0.140 um |
| spacing_cut | nalto_th12_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.515, 1.120): gap to zb 0.210 -> 0.140 um |
| spacing_cut | nalto_th12_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.515, 1.120): gap to zb 0.210 -> 0.140 um |
| spacing_cut | nalto_th12b_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.530, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th12b_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.530, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th12b_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.530, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th13_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.785, 1.800): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th13_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.785, 1.800): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th13_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.785, 1.800): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th22_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (2.325, 1.420): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th22_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (1.950, 1.420): gap to zb 0.180 -> 0.140 um |
| spacing_cut | nalto_th22_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.305, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th22n_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (2.080, 1.800): gap to Z 0.210 -> 0.140 um |
| spacing_cut | nalto_th22n_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of A extended by a 0.160 x 0.040 um stub at (5.040, 1.620): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22n_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.260, 1.145): gap to rstb 0.210 -> 0.140 um |
| spacing_cut | nalto_th22d_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (3.745, 1.960): gap to p1 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.040 um stub at (4.175, 1.280): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th22d_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.800, 1.800): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th23_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (2.915, 1.800): gap to zb 0.210 -> 0.140 um |
| spacing_cut | nalto_th23w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of C extended by a 0.160 x 0.040 um stub at (3.745, 1.960): gap to p1 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of n1 extended by a 0.160 x 0.040 um stub at (3.310, 1.280): gap to C 0.180 -> 0.140 um |
| spacing_cut | nalto_th23w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.070 x 0.160 um stub at (0.500, 1.120): gap to zb 0.210 -> 0.140 um |
| spacing_cut | nalto_th33_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (3.220, 1.960): gap to B 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_nst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of Z extended by a 0.160 x 0.040 um stub at (1.895, 1.960): gap to p2 0.180 -> 0.140 um |
| spacing_cut | nalto_th33_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.800, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th33w2_st_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.170, 2.100): gap to A 0.180 -> 0.140 um |
| spacing_cut | nalto_th33w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (1.800, 1.800): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th34w2_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of B extended by a 0.160 x 0.040 um stub at (2.585, 1.760): gap to D 0.180 -> 0.140 um |
| spacing_cut | nalto_th44_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.070 x 0.160 um stub at (2.295, 1.120): gap to A 0.210 -> 0.140 um |
| spacing_cut | nalto_th24comp_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of D extended by a 0.160 x 0.040 um stub at (2.410, 1.280): gap to C 0.180 -> 0.140 um |
| spacing_cut | nalto_thxor0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of D extended by a 0.045 x 0.160 um stub at (1.530, 1.120): gap to B 0.185 -> 0.140 um |
| spacing_cut | nalto_thand0_sst_1 | drc:M1.b | 0 violations | 1 violations (M1.b=1) | yes | Metal1 of zb extended by a 0.160 x 0.040 um stub at (4.700, 1.620): gap to Z 0.180 -> 0.140 um |
| contact_removed | nalto_th12_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.725, 1.120) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.725, 1.120) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.725, 1.120) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12b_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.740, 1.120) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.740, 1.120) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.740, 1.120) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th13_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.800) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.800) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.800) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th22_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.565, 1.120) of the poly island of net B (4 gates left floating) |
| contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.665, 2.140) of the poly island of net B (2 gates left floating) |
| contact_removed | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.610, 1.800) of the poly island of net B (2 gates left floating) |
| contact_removed | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.250, 2.140) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.870, 1.120) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.310, 2.140) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.280, 2.140) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.015, 1.800) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.800) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.550, 1.120) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.280, 2.140) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.505, 1.120) of the poly island of net A (3 gates left floating) |
| contact_removed | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.710, 1.120) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_st_1 | lvs | PASS | FAIL | yes | removed the only contact (1.145, 1.460) of the poly island of net Z (2 gates left floating) |
| contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.520, 1.120) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.120) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | removed the only contact (0.650, 1.460) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.340, 1.800) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.520, 1.120) of the poly island of net A (1 gate left floating) |
| contact_removed | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.580, 1.800) of the poly island of net D (2 gates left floating) |
| contact_removed | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.690, 1.120) of the poly island of net Z (1 gate left floating) |
| contact_removed | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.325, 1.120) of the poly island of net C (1 gate left floating) |
| contact_removed | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | removed the only contact (0.180, 2.140) of the poly island of net A (2 gates left floating) |
| inner_node_cut | nalto_th12_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.200 x 0.240 um of its Metal2 at (1.100, 1.345); the net splits into 2 parts |
| inner_node_cut | nalto_th12_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.200 x 0.240 um of its Metal2 at (1.100, 1.345); the net splits into 2 parts |
| inner_node_cut | nalto_th12_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.200 x 0.240 um of its Metal2 at (1.100, 1.345); the net splits into 2 parts |
| inner_node_cut | nalto_th12b_st_1 | - |  |  | n/a | inner node of nalto_th12b_st_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_nst_1 | - |  |  | n/a | inner node of nalto_th12b_nst_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_sst_1 | - |  |  | n/a | inner node of nalto_th12b_sst_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th13_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.040, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th13_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.040, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th13_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.040, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.000, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.000, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 12/25 steps wrong | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.825, 0.810); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.825, 0.810); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.535, 1.800); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.535, 1.800); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.820, 1.460); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.750, 2.300); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.490, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.440, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.920, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.055, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th23_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (3.265, 0.810); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.440, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.200 um of its Metal2 at (0.985, 0.630); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.870, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.470, 2.845); the net splits into 2 parts |
| inner_node_cut | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.975, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th33_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.030, 1.800); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.830, 2.140); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.030, 1.800); the net splits into 2 parts |
| inner_node_cut | nalto_th34w2_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.935, 0.650); the net splits into 2 parts |
| inner_node_cut | nalto_th44_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.525, 1.800); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.825, 2.845); the net splits into 2 parts |
| inner_node_cut | nalto_thxor0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.485, 0.650); the net splits into 2 parts |
| inner_node_cut | nalto_thand0_sst_1 | lvs | PASS | FAIL | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (5.420, 0.710); the net splits into 2 parts |
| keeper_contact_removed | nalto_th12_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th12b_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th13_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 3/25 steps wrong | yes | removed the only contact (2.335, 0.650) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (2.335, 0.650) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (3.280, 0.650) between a keeper's diffusion and the shared keeper node n3 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22d_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (2.290, 0.650) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (2.800, 0.650) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL | yes | removed the only contact (1.795, 0.650) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| hold0_cut | nalto_th12_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th12b_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th13_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 3/25 steps wrong | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (0.535, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (0.535, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22n_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (3.025, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22d_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (2.245, 3.280); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (2.245, 3.280); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33_st_1 | lvs | PASS | FAIL | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (1.000, 3.280); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.200 um of its Metal2 at (1.015, 2.825); that PMOS is cut off from the rest of hold0 |
