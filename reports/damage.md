Negative controls on `nalto_th22_st_1` (`python -m nalto.verify.damage nalto_th22_st_1`).

| damage | check | undamaged | damaged | caught |
|---|---|---|---|---|
| spacing_cut | drc:M1.b | 0 violations (none) | 1 violations (M1.b=1) | yes |
| contact_removed | lvs | PASS | FAIL | yes |
| inner_node_cut | lvs | PASS | FAIL | yes |
| inner_node_cut | bench | PASS typ, 0/25 steps wrong | FAIL typ, 5/25 steps wrong | yes |

- `spacing_cut`: Metal1 of zb extended by a 0.160 x 0.040 um stub at (1.720, 2.100): gap to B 0.180 -> 0.140 um
- `contact_removed`: removed the only contact (0.295, 1.120) of the poly island of net Z (1 gate left floating)
- `inner_node_cut`: removed 0.240 x 0.160 um of the Metal1 of the inner node zb at (0.965, 2.140); the net splits into 2 parts
