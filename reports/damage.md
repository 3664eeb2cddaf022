Negative controls on `nalto_th22_st_1` (`python -m nalto.verify.damage nalto_th22_st_1`).

| damage | check | undamaged | damaged | caught |
|---|---|---|---|---|
| spacing_cut | drc:M1.b | 0 violations (none) | 1 violations (M1.b=1) | yes |
| contact_removed | lvs | PASS | FAIL | yes |
| inner_node_cut | lvs | PASS | FAIL | yes |
| inner_node_cut | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes |

- `spacing_cut`: Metal1 of zb extended by a 0.070 x 0.160 um stub at (2.265, 1.120): gap to A 0.210 -> 0.140 um
- `contact_removed`: removed the only contact (0.550, 1.120) of the poly island of net A (2 gates left floating)
- `inner_node_cut`: removed 0.240 x 0.160 um of the Metal1 of the inner node zb at (2.495, 1.120); the net splits into 2 parts
