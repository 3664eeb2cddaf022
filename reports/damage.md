# Negative controls (damage harness)

Regenerate with `python -m nalto.verify.damage --markdown reports/damage.md`. Each damage writes a damaged copy of a built cell to `build/damage/<cell>/<damage>.gds` (a schematic damage: `<damage>.cdl`); the check named must reject the copy and pass the undamaged cell, and a check the copy must pass (kit DRC of an LVS-only damage, kit LVS of a probe inside the tolerance) must pass it. Kit DRC and kit LVS run on every cell; the extracted ngspice bench (typ) only on `nalto_th22_st_1`, `nalto_th22_nst_1`, `nalto_th22_sst_1` (one cell per library style, for CI time). Kit DRC and LVS run over check sheets (many cells, one kit run; DRC violations assigned by position, LVS verdict per subcircuit in deep mode). 34 cells, 51 s wall.
Run: `python -m nalto.verify.damage --markdown reports/damage.md` on 2026-12-17, sources of commit 94d90d2.

| damage | check | cells | as required (caught, or passes where it must) | undamaged fails | cells n/a (damage) |
|---|---|---|---|---|---|
| spacing_cut | drc:M1.b | 34 | 34/34 | 0 | 0 |
| contact_removed | lvs | 34 | 34/34 | 0 | 0 |
| inner_node_cut | lvs | 31 | 31/31 | 0 | 3 |
| inner_node_cut | bench | 3 | 3/3 | 0 | 3 |
| keeper_contact_removed | bench | 1 | 1/1 | 0 | 3 |
| keeper_contact_removed | lvs | 5 | 5/5 | 0 | 3 |
| hold0_cut | bench | 1 | 1/1 | 0 | 3 |
| hold0_cut | lvs | 8 | 8/8 | 0 | 3 |
| lvs_width_step | drc | 34 | 34/34 | 0 | 0 |
| lvs_width_step | lvs | 34 | 34/34 | 0 | 0 |
| lvs_length_step | drc | 34 | 34/34 | 0 | 0 |
| lvs_length_step | lvs | 34 | 34/34 | 0 | 0 |
| lvs_ports_swapped | drc | 34 | 34/34 | 0 | 0 |
| lvs_ports_swapped | lvs | 34 | 34/34 | 0 | 0 |
| lvs_ports_unequal | drc | 11 | 11/11 | 0 | 23 |
| lvs_ports_unequal | lvs | 11 | 11/11 | 0 | 23 |
| lvs_tol_w_inside_up | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_w_inside_down | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_w_past_up | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_w_past_down | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_l_inside_up | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_l_inside_down | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_l_past_up | lvs | 1 | 1/1 | 0 | 0 |
| lvs_tol_l_past_down | lvs | 1 | 1/1 | 0 | 0 |

## Damages LVS alone must catch

The W/L tolerance, read from the deck the project runs (`libs.tech/klayout/tech/lvs/sg13g2.lvs` with its includes, by `nalto.verify.lvs.mos_tolerance`): the deck sets parameter tolerances only for DeviceCustomInd w 5% (custom_devices.lvs:85), DeviceCustomInd s 5% (custom_devices.lvs:86), DeviceCustomInd d 5% (custom_devices.lvs:87), EnDiode a 1% (custom_devices.lvs:141), EnDiode p 1% (custom_devices.lvs:142); for sg13_lv_nmos and sg13_lv_pmos it sets none, so KLayout's own compare applies: relative 1e-06 on W and 1e-06 on L. The schematic copies of `lvs_tol_*` on one cell show where it lies: half of it off passes, twice it off fails, above and below, for W and for L. The Netgen route (`python -m nalto.verify.lvs --netgen`; no check of the library runs it) reads a copy of the kit's Netgen set-up in which W and L of those devices are held to the same tolerance: the kit's set-up allows 1 %, and on 2026-12-17 it passed the kit inverter against a reference with its 740 nm NMOS at 745 nm; `tests/test_verify.py` holds 5e-7 off inside and 5 nm off, both ways, past.

A size step (`lvs_width_step`, `lvs_length_step`) moves one Activ or GatPoly edge of one transistor by one 5 nm grid step, placed where every rule the changed shapes touch holds (Act.b, Act.c, Gat.b, Gat.c, Gat.d, Cnt.b, Cnt.e, Cnt.f, M1.e, NW, pSD; Act.c, Gat.b and Gat.d checked in the kit's own forms); kit DRC on the copy must pass, kit LVS must fail it, and the failure counts only if KLayout's findings show the W (or L) of a device differing between layout and schematic. The distance past the tolerance is in each row's description.

A port swap (`lvs_ports_swapped`: A and Z; `lvs_ports_unequal`: two inputs of different weight, on cells whose inputs differ) changes only the .SUBCKT line of a copy of the cell's CDL. A cell compared alone has its pins matched by name, so the order of that line is not seen (`tests/test_lvs_setup.py`). The harness binds the cell as a block binds it: on a sheet of its own, an X line whose nets follow the library's declared pin order (inputs, RST, Z, VDD, VSS: the order of the LEF, Liberty and Verilog views), the pin labels lifted to the sheet under the same net names. KLayout pairs those top nets by topology and keeps its verdict PASS when the layout's A_4 meets the schematic's Z_4; the project's LVS is stricter and fails a layout whose labelled nets are paired with schematic nets of other names. (OpenROAD's write_cdl, which writes the block netlists of `make pnr`, takes each cell's port order from the CDL files it is given: on 2026-12-17 it wrote `Xu0 a0r_t ko_out rst a0_t VDD VSS nalto_th22n_sst_1` for the adder's DEF with a copy of that cell's CDL whose line reads `Z B RST A`, so block LVS follows a swapped line and does not see it.)

| damage | cell | kit DRC on the copy | kit LVS on the copy | as required |
|---|---|---|---|---|
| lvs_width_step | nalto_th12_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th12_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th12_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22_st_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 2 more | yes |
| lvs_width_step | nalto_th22_nst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net B Mismatch; net VDD Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $8 Mismatch; net B Mismatch; 1 more | yes |
| lvs_width_step | nalto_th13_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th13_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th13_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th23_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $10 Mismatch; net A Mismatch; 2 more | yes |
| lvs_width_step | nalto_th33_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th33_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes |
| lvs_width_step | nalto_th33_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $10 Mismatch; net C Mismatch; 1 more | yes |
| lvs_width_step | nalto_th23w2_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th23w2_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th23w2_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th33w2_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes |
| lvs_width_step | nalto_th33w2_nst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net B Mismatch; 1 more | yes |
| lvs_width_step | nalto_th33w2_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th34w2_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net B Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th44_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th44_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes |
| lvs_width_step | nalto_th24comp_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_th24comp_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes |
| lvs_width_step | nalto_thxor0_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes |
| lvs_width_step | nalto_thand0_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes |
| lvs_width_step | nalto_th22n_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22n_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22n_sst_1 | 0 violations | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net RST Mismatch; net VDD Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22d_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th22d_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th12b_st_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th12b_nst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_width_step | nalto_th12b_sst_1 | 0 violations | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12_st_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12_nst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th22_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $5 Mismatch; net A Mismatch; 2 more | yes |
| lvs_length_step | nalto_th22_nst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_length_step | nalto_th22_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $8 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th13_st_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes |
| lvs_length_step | nalto_th13_nst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes |
| lvs_length_step | nalto_th13_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes |
| lvs_length_step | nalto_th23_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.305/0.3 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 1 more | yes |
| lvs_length_step | nalto_th33_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net A Mismatch; 2 more | yes |
| lvs_length_step | nalto_th33_nst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes |
| lvs_length_step | nalto_th33_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $11 Mismatch; net C Mismatch; 1 more | yes |
| lvs_length_step | nalto_th23w2_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes |
| lvs_length_step | nalto_th23w2_nst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net C Mismatch; 2 more | yes |
| lvs_length_step | nalto_th23w2_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.305/0.3 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 1 more | yes |
| lvs_length_step | nalto_th33w2_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $4 Mismatch; net VSS Mismatch; 2 more | yes |
| lvs_length_step | nalto_th33w2_nst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th33w2_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net $10 Mismatch; 2 more | yes |
| lvs_length_step | nalto_th34w2_sst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net D Mismatch; 1 more | yes |
| lvs_length_step | nalto_th44_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net D Mismatch; 1 more | yes |
| lvs_length_step | nalto_th44_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes |
| lvs_length_step | nalto_th24comp_st_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $13 Mismatch; net A Mismatch; 1 more | yes |
| lvs_length_step | nalto_th24comp_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $10 Mismatch; net D Mismatch; 1 more | yes |
| lvs_length_step | nalto_thxor0_sst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net C Mismatch; 2 more | yes |
| lvs_length_step | nalto_thand0_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $11 Mismatch; net A Mismatch; 2 more | yes |
| lvs_length_step | nalto_th22n_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $10 Mismatch; net A Mismatch; 2 more | yes |
| lvs_length_step | nalto_th22n_nst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes |
| lvs_length_step | nalto_th22n_sst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $5 Mismatch; net $6 Mismatch; 2 more | yes |
| lvs_length_step | nalto_th22d_st_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th22d_sst_1 | 0 violations | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12b_st_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12b_nst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes |
| lvs_length_step | nalto_th12b_sst_1 | 0 violations | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes |
| lvs_ports_swapped | nalto_th12_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_0 paired with schematic net Z_0; labelled net Z_0 paired with schematic net A_0 | yes |
| lvs_ports_swapped | nalto_th12_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_1 paired with schematic net Z_1; labelled net Z_1 paired with schematic net A_1 | yes |
| lvs_ports_swapped | nalto_th12_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_2 paired with schematic net Z_2; labelled net Z_2 paired with schematic net A_2 | yes |
| lvs_ports_swapped | nalto_th22_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_3 paired with schematic net Z_3; labelled net Z_3 paired with schematic net A_3 | yes |
| lvs_ports_swapped | nalto_th22_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_4 paired with schematic net Z_4; labelled net Z_4 paired with schematic net A_4 | yes |
| lvs_ports_swapped | nalto_th22_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_5 paired with schematic net Z_5; labelled net Z_5 paired with schematic net A_5 | yes |
| lvs_ports_swapped | nalto_th13_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_6 paired with schematic net Z_6; labelled net Z_6 paired with schematic net A_6 | yes |
| lvs_ports_swapped | nalto_th13_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_7 paired with schematic net Z_7; labelled net Z_7 paired with schematic net A_7 | yes |
| lvs_ports_swapped | nalto_th13_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_8 paired with schematic net Z_8; labelled net Z_8 paired with schematic net A_8 | yes |
| lvs_ports_swapped | nalto_th23_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_9 paired with schematic net Z_9; labelled net Z_9 paired with schematic net A_9 | yes |
| lvs_ports_swapped | nalto_th33_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_10 paired with schematic net Z_10; labelled net Z_10 paired with schematic net A_10 | yes |
| lvs_ports_swapped | nalto_th33_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_11 paired with schematic net Z_11; labelled net Z_11 paired with schematic net A_11 | yes |
| lvs_ports_swapped | nalto_th33_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_12 paired with schematic net Z_12; labelled net Z_12 paired with schematic net A_12 | yes |
| lvs_ports_swapped | nalto_th23w2_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_13 paired with schematic net Z_13; labelled net Z_13 paired with schematic net A_13 | yes |
| lvs_ports_swapped | nalto_th23w2_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_15 paired with schematic net Z_15; labelled net Z_15 paired with schematic net A_15 | yes |
| lvs_ports_swapped | nalto_th23w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_16 paired with schematic net Z_16; labelled net Z_16 paired with schematic net A_16 | yes |
| lvs_ports_swapped | nalto_th33w2_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_18 paired with schematic net Z_18; labelled net Z_18 paired with schematic net A_18 | yes |
| lvs_ports_swapped | nalto_th33w2_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_19 paired with schematic net Z_19; labelled net Z_19 paired with schematic net A_19 | yes |
| lvs_ports_swapped | nalto_th33w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_21 paired with schematic net Z_21; labelled net Z_21 paired with schematic net A_21 | yes |
| lvs_ports_swapped | nalto_th34w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_22 paired with schematic net Z_22; labelled net Z_22 paired with schematic net A_22 | yes |
| lvs_ports_swapped | nalto_th44_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_24 paired with schematic net Z_24; labelled net Z_24 paired with schematic net A_24 | yes |
| lvs_ports_swapped | nalto_th44_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_25 paired with schematic net Z_25; labelled net Z_25 paired with schematic net A_25 | yes |
| lvs_ports_swapped | nalto_th24comp_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_26 paired with schematic net Z_26; labelled net Z_26 paired with schematic net A_26 | yes |
| lvs_ports_swapped | nalto_th24comp_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_27 paired with schematic net Z_27; labelled net Z_27 paired with schematic net A_27 | yes |
| lvs_ports_swapped | nalto_thxor0_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_29 paired with schematic net Z_29; labelled net Z_29 paired with schematic net A_29 | yes |
| lvs_ports_swapped | nalto_thand0_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_30 paired with schematic net Z_30; labelled net Z_30 paired with schematic net A_30 | yes |
| lvs_ports_swapped | nalto_th22n_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_32 paired with schematic net Z_32; labelled net Z_32 paired with schematic net A_32 | yes |
| lvs_ports_swapped | nalto_th22n_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_33 paired with schematic net Z_33; labelled net Z_33 paired with schematic net A_33 | yes |
| lvs_ports_swapped | nalto_th22n_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_34 paired with schematic net Z_34; labelled net Z_34 paired with schematic net A_34 | yes |
| lvs_ports_swapped | nalto_th22d_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_35 paired with schematic net Z_35; labelled net Z_35 paired with schematic net A_35 | yes |
| lvs_ports_swapped | nalto_th22d_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_36 paired with schematic net Z_36; labelled net Z_36 paired with schematic net A_36 | yes |
| lvs_ports_swapped | nalto_th12b_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_37 paired with schematic net Z_37; labelled net Z_37 paired with schematic net A_37 | yes |
| lvs_ports_swapped | nalto_th12b_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_38 paired with schematic net Z_38; labelled net Z_38 paired with schematic net A_38 | yes |
| lvs_ports_swapped | nalto_th12b_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_39 paired with schematic net Z_39; labelled net Z_39 paired with schematic net A_39 | yes |
| lvs_ports_unequal | nalto_th23w2_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_14 paired with schematic net B_14; labelled net B_14 paired with schematic net A_14 | yes |
| lvs_ports_unequal | nalto_th23w2_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_15 paired with schematic net B_15; labelled net B_15 paired with schematic net A_15 | yes |
| lvs_ports_unequal | nalto_th23w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_17 paired with schematic net B_17; labelled net B_17 paired with schematic net A_17 | yes |
| lvs_ports_unequal | nalto_th33w2_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_18 paired with schematic net B_18; labelled net B_18 paired with schematic net A_18 | yes |
| lvs_ports_unequal | nalto_th33w2_nst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_20 paired with schematic net B_20; labelled net B_20 paired with schematic net A_20 | yes |
| lvs_ports_unequal | nalto_th33w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_21 paired with schematic net B_21; labelled net B_21 paired with schematic net A_21 | yes |
| lvs_ports_unequal | nalto_th34w2_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_23 paired with schematic net B_23; labelled net B_23 paired with schematic net A_23 | yes |
| lvs_ports_unequal | nalto_th24comp_st_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_26 paired with schematic net C_26; labelled net C_26 paired with schematic net A_26 | yes |
| lvs_ports_unequal | nalto_th24comp_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_28 paired with schematic net C_28; labelled net C_28 paired with schematic net A_28 | yes |
| lvs_ports_unequal | nalto_thxor0_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_29 paired with schematic net C_29; labelled net C_29 paired with schematic net A_29 | yes |
| lvs_ports_unequal | nalto_thand0_sst_1 | 0 violations (the cell's layout, unchanged) | FAIL: labelled net A_31 paired with schematic net B_31; labelled net B_31 paired with schematic net A_31 | yes |

| probe | cell | change | kit LVS | as required |
|---|---|---|---|---|
| lvs_tol_w_inside_up | nalto_th22_st_1 | W of MN0 in the schematic copy 500.000000 -> 500.000250 nm (relative +5.0e-07) | PASS | yes |
| lvs_tol_w_inside_down | nalto_th22_st_1 | W of MN0 in the schematic copy 500.000000 -> 499.999750 nm (relative -5.0e-07) | PASS | yes |
| lvs_tol_w_past_up | nalto_th22_st_1 | W of MN0 in the schematic copy 500.000000 -> 500.001000 nm (relative +2.0e-06) | FAIL: sg13_lv_nmos W 0.5/0.5 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes |
| lvs_tol_w_past_down | nalto_th22_st_1 | W of MN0 in the schematic copy 500.000000 -> 499.999000 nm (relative -2.0e-06) | FAIL: sg13_lv_nmos W 0.5/0.5 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes |
| lvs_tol_l_inside_up | nalto_th22_st_1 | L of MN0 in the schematic copy 130.000000 -> 130.000065 nm (relative +5.0e-07) | PASS | yes |
| lvs_tol_l_inside_down | nalto_th22_st_1 | L of MN0 in the schematic copy 130.000000 -> 129.999935 nm (relative -5.0e-07) | PASS | yes |
| lvs_tol_l_past_up | nalto_th22_st_1 | L of MN0 in the schematic copy 130.000000 -> 130.000260 nm (relative +2.0e-06) | FAIL: sg13_lv_nmos L 0.13/0.13 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes |
| lvs_tol_l_past_down | nalto_th22_st_1 | L of MN0 in the schematic copy 130.000000 -> 129.999740 nm (relative -2.0e-06) | FAIL: sg13_lv_nmos L 0.13/0.13 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes |

Tested elsewhere (not repeated by the harness):

| damage | on | check | test |
|---|---|---|---|
| TH23w2 inputs A/B swapped | nalto_th23w2_{st,nst,sst,dyn}_1 schematic | switch-level proof | `tests/test_schematic.py::test_switch_level_catches_swapped_inputs` |
| hold1 / hold0 / keeper / weak devices removed | th23 st, th23 nst, th22 sst schematics | switch-level proof | `tests/test_schematic.py::test_switch_level_catches_missing_hold` |
| LEF pin A moved 0.1 um | views/lef/nalto.lef | LEF ports = GDS pins | `tests/test_views.py::test_lef_moved_pin_is_caught` |
| Liberty cell_rise halved | views/lib/nalto_typ_1p20V_25C.lib | Liberty vs bench delays | `tests/test_views.py::test_liberty_halved_delay_is_caught` |
| kit cell copied into a Nalto GDS | planted kit copy (plain and mirrored), tests/patches/kit_copy.py | kit XOR | `tests/test_kitxor.py::test_planted_kit_copy_is_equal, test_cli_fails_on_planted_copy` |
| TH22n with no hold in one register | a copy of the st ring deck, tests/patches/ring_nohold_th22n.sp | ring check | `tests/test_ring.py::test_ring_without_hold_is_caught` |
| pin labels A and B exchanged | a copy of nalto_th22_st_1's GDS, tests/patches/label_swap.py | kit LVS of the cell alone | `tests/test_lvs_setup.py::test_a_cell_alone_is_matched_pin_by_name` |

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
| contact_removed | nalto_th12_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $7 only in the layout; 3 more | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $7 only in the layout; 3 more | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th12_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $7 only in the layout; 3 more | yes | removed the only contact (1.105, 1.830) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $6 only in the layout; 4 more | yes | removed the only contact (0.550, 1.490) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $4 Mismatch; 3 more | yes | removed the only contact (0.665, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $7 only in the layout; net B Mismatch | yes | removed the only contact (0.610, 1.150) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th13_st_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_nst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th13_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.580, 1.830) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th23_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $5 only in the layout; 4 more | yes | removed the only contact (0.695, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $5 only in the layout; 4 more | yes | removed the only contact (0.520, 1.490) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.295, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $2 only in the layout; net C Mismatch | yes | removed the only contact (0.595, 1.150) of the poly island of net C (1 gate left floating) |
| contact_removed | nalto_th23w2_st_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.535, 1.880) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $6 only in the layout; 3 more | yes | removed the only contact (0.505, 1.515) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th23w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 7 more | yes | removed the only contact (0.580, 1.880) of the poly island of net Z (2 gates left floating) |
| contact_removed | nalto_th33w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $4 Mismatch; 3 more | yes | removed the only contact (0.650, 1.515) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th33w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $6 only in the layout; 3 more | yes | removed the only contact (1.145, 1.150) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th33w2_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.595, 2.245) of the poly island of net C (2 gates left floating) |
| contact_removed | nalto_th34w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $4 only in the layout; net B Mismatch; 1 more | yes | removed the only contact (0.635, 1.515) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th44_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $12 only in the layout; net B Mismatch; 1 more | yes | removed the only contact (0.490, 2.245) of the poly island of net B (1 gate left floating) |
| contact_removed | nalto_th44_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $2 only in the layout; net D Mismatch | yes | removed the only contact (0.580, 1.150) of the poly island of net D (1 gate left floating) |
| contact_removed | nalto_th24comp_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $4 only in the layout; 4 more | yes | removed the only contact (0.605, 1.880) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_th24comp_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $4 only in the layout; 4 more | yes | removed the only contact (0.580, 2.245) of the poly island of net zb (2 gates left floating) |
| contact_removed | nalto_thxor0_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $4 Mismatch; net C only in the layout | yes | removed the only contact (0.325, 1.150) of the poly island of net C (1 gate left floating) |
| contact_removed | nalto_thand0_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.180, 1.870) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th22n_st_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.250, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.235, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22n_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.310, 1.515) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_st_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.535, 1.880) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th22d_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.595, 2.245) of the poly island of net RST (2 gates left floating) |
| contact_removed | nalto_th12b_st_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_nst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| contact_removed | nalto_th12b_sst_1 | lvs | PASS | FAIL: NoMatch | yes | removed the only contact (0.625, 3.180) of the poly island of net A (2 gates left floating) |
| inner_node_cut | nalto_th12_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th12_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th12_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.575, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.710, 1.490); the net splits into 2 parts |
| inner_node_cut | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $6 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.710, 1.490); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 24/25 steps wrong | yes | inner node zb: removed 0.240 x 0.200 um of its Metal2 at (2.050, 1.860); the net splits into 2 parts |
| inner_node_cut | nalto_th22_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 5 more | yes | inner node zb: removed 0.240 x 0.200 um of its Metal2 at (2.050, 1.860); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 12/25 steps wrong | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.375, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th22_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (1.375, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th13_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th13_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th13_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.045, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $4 Mismatch; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.855, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $9 only in the layout; 4 more | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (0.520, 1.990); the net splits into 2 parts |
| inner_node_cut | nalto_th33_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $12 only in the layout; 3 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.545, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th33_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $8 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 2.700); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $4 Mismatch; net VSS Mismatch; 1 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.490, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $7 Mismatch; 3 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.715, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th23w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $4 Mismatch; net VSS Mismatch; 2 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.790, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 7 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.505, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $5 Mismatch; 3 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.305, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th33w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $6 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.750, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th34w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.535, 0.440); the net splits into 2 parts |
| inner_node_cut | nalto_th44_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $9 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (4.475, 1.120); the net splits into 2 parts |
| inner_node_cut | nalto_th44_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.160 x 0.240 um of its Metal1 at (2.365, 0.940); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $11 only in the layout; 3 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.480, 2.620); the net splits into 2 parts |
| inner_node_cut | nalto_th24comp_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $7 Mismatch; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.740, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_thxor0_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 6 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.245, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_thand0_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $10 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (3.030, 1.495); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); 5 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 1.880); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $5 Mismatch; 3 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.990, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th22n_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $4 Mismatch; net VDD Mismatch; 1 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (1.750, 1.515); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_st_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $4 Mismatch; net VSS Mismatch; 1 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (0.490, 1.150); the net splits into 2 parts |
| inner_node_cut | nalto_th22d_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $5 only in the layout; 4 more | yes | inner node zb: removed 0.240 x 0.160 um of its Metal1 at (2.080, 2.245); the net splits into 2 parts |
| inner_node_cut | nalto_th12b_st_1 | - |  |  | n/a | inner node of nalto_th12b_st_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_nst_1 | - |  |  | n/a | inner node of nalto_th12b_nst_1: expected one net gating the output stage, found 0 |
| inner_node_cut | nalto_th12b_sst_1 | - |  |  | n/a | inner node of nalto_th12b_sst_1: expected one net gating the output stage, found 0 |
| keeper_contact_removed | nalto_th12_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th22_nst_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 2/25 steps wrong | yes | removed the only contact (2.335, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $8 Mismatch; net VSS Mismatch; 1 more | yes | removed the only contact (2.335, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th13_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| keeper_contact_removed | nalto_th33_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $9 Mismatch; net VSS Mismatch; 1 more | yes | removed the only contact (1.315, 0.780) between a keeper's diffusion and the shared keeper node n2 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th23w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); net $7 Mismatch; net VSS Mismatch; 1 more | yes | removed the only contact (1.270, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th33w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); net $7 only in the layout; 2 more | yes | removed the only contact (1.795, 0.780) between a keeper's diffusion and the shared keeper node n1 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th22n_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos paired with a warning (layout/schematic); sg13_lv_nmos paired with a warning (layout/schematic); net $9 Mismatch; 2 more | yes | removed the only contact (4.315, 0.780) between a keeper's diffusion and the shared keeper node n3 (2 diffusion contacts on the node before); the keeper no longer joins it |
| keeper_contact_removed | nalto_th12b_nst_1 | - |  |  | n/a | no keeper: the gate holds no state, so no shared keeper node |
| hold0_cut | nalto_th12_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th22_st_1 | bench | PASS typ, 0/25 steps wrong | FAIL typ, 5/25 steps wrong | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.475, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $9 only in the layout; net VDD Mismatch; 1 more | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.475, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th13_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| hold0_cut | nalto_th33_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $10 only in the layout; net VDD Mismatch; 1 more | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.445, 2.700); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th23w2_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $12 only in the layout; net VDD Mismatch; 1 more | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.510, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th33w2_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); sg13_lv_pmos paired with a warning (layout/schematic); net $10 Mismatch; 2 more | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.200 um of its Metal2 at (1.015, 3.055); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th44_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $14 Mismatch; net VDD Mismatch; 1 more | yes | hold0 node p4 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.200 um of its Metal2 at (0.460, 2.825); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th24comp_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $12 only in the layout; net VDD Mismatch; 1 more | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 2): removed 0.240 x 0.160 um of its Metal1 at (2.995, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22n_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $12 Mismatch; net VDD Mismatch; 1 more | yes | hold0 node p2 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (3.010, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th22d_st_1 | lvs | PASS | FAIL: sg13_lv_pmos paired with a warning (layout/schematic); net $12 only in the layout; net VDD Mismatch; 1 more | yes | hold0 node p3 (behind the Z-gated PMOS on zb, 1 of 1): removed 0.240 x 0.160 um of its Metal1 at (1.510, 2.960); that PMOS is cut off from the rest of hold0 |
| hold0_cut | nalto_th12b_st_1 | - |  |  | n/a | no hold0 network (the gate holds no state) |
| lvs_width_step | nalto_th12_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 1.080 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_st_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by Z between p2 and zb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 1.245 .. 1.945 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 2 more | yes | W of the PMOS gated by Z between p2 and zb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 1.245 .. 1.945 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by B between VDD and p2 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.845 .. 1.435 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net B Mismatch; net VDD Mismatch; 1 more | yes | W of the PMOS gated by B between VDD and p2 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.845 .. 1.435 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by B between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.285 .. 0.985 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $8 Mismatch; net B Mismatch; 1 more | yes | W of the PMOS gated by B between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.285 .. 0.985 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th13_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by C between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by A between an inner node and zb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 2.685 .. 3.385 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $10 Mismatch; net A Mismatch; 2 more | yes | W of the PMOS gated by A between an inner node and zb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 2.685 .. 3.385 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.195 .. 0.895 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.195 .. 0.895 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.225 .. 0.925 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.225 .. 0.925 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by C between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $10 Mismatch; net C Mismatch; 1 more | yes | W of the PMOS gated by C between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by A between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.180 .. 0.880 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.180 .. 0.880 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 2.060 .. 2.650 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th23w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by A between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 2.060 .. 2.650 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by B between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.815 .. 1.405 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net B Mismatch; 1 more | yes | W of the PMOS gated by B between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.815 .. 1.405 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by C between VSS and n1 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th33w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by C between VSS and n1 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th34w2_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by B between VSS and n1 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.195 .. 0.895 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th34w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net B Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by B between VSS and n1 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.195 .. 0.895 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th44_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by C between VSS and n4 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 0.980 um moved 5 nm up over x 0.675 .. 1.375 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th44_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net C Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by C between VSS and n4 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 0.980 um moved 5 nm up over x 0.675 .. 1.375 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th44_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by D between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th44_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes | W of the PMOS gated by D between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.290 um moved 5 nm down over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th24comp_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.165 .. 0.975 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th24comp_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.165 .. 0.975 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th24comp_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.140 .. 0.840 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th24comp_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net VSS Mismatch; net Z Mismatch; 1 more | yes | W of the NMOS gated by zb between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.140 .. 0.840 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_thxor0_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by D between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_thxor0_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes | W of the PMOS gated by D between VDD and an inner node 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.255 .. 0.955 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_thand0_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 0.980 um moved 5 nm up over x 0.110 .. 0.810 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_thand0_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes | W of the NMOS gated by A between n1 and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 0.980 um moved 5 nm up over x 0.110 .. 0.810 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by RST between VSS and rstb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.180 .. 0.990 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by RST between VSS and rstb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.180 .. 0.990 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by RST between VSS and rstb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.165 .. 0.975 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by RST between VSS and rstb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.165 .. 0.975 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the PMOS gated by RST between VDD and rstb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.240 .. 1.050 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22n_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos W 0.755/0.75 um (layout/schematic); net RST Mismatch; net VDD Mismatch; 1 more | yes | W of the PMOS gated by RST between VDD and rstb 750 -> 755 nm (+0.67%, 6667 times the LVS tolerance): its Activ edge at y = 2.550 um moved 5 nm down over x 0.240 .. 1.050 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22d_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by RST between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22d_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by RST between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.210 .. 0.910 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22d_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by RST between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th22d_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by RST between VSS and zb 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.270 .. 0.970 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_st_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_nst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_sst_1 | drc | 0 violations | 0 violations | **passes** | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_width_step | nalto_th12b_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.505/0.5 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | W of the NMOS gated by A between VSS and Z 500 -> 505 nm (+1.00%, 10000 times the LVS tolerance): its Activ edge at y = 1.010 um moved 5 nm up over x 0.300 .. 1.000 um (the gate, and its source and drain to the row's end or Act.c past the gate) |
| lvs_length_step | nalto_th12_st_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12_st_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.140 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th22_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.225 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $5 Mismatch; net A Mismatch; 2 more | yes | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.225 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by A between VSS and n2 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.565 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.225 um) and its 1 contact moved out 5 nm with it |
| lvs_length_step | nalto_th22_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net A Mismatch; net VSS Mismatch; 1 more | yes | L of the NMOS gated by A between VSS and n2 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.565 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.225 um) and its 1 contact moved out 5 nm with it |
| lvs_length_step | nalto_th22_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.755 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th22_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $8 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.755 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_st_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_st_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th13_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th23_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by Z between VDD and zb 300 -> 305 nm (+1.67%, 16667 times the LVS tolerance): its GatPoly edge at x = 1.755 um moved 5 nm right over y 2.970 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th23_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.305/0.3 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 1 more | yes | L of the PMOS gated by Z between VDD and zb 300 -> 305 nm (+1.67%, 16667 times the LVS tolerance): its GatPoly edge at x = 1.755 um moved 5 nm right over y 2.970 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th33_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.195 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th33_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net A Mismatch; 2 more | yes | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.195 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th33_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by A between n1 and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.565 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.225 um) and its 1 contact moved out 5 nm with it, Metal1 extended over them |
| lvs_length_step | nalto_th33_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net A Mismatch; net VSS Mismatch; 2 more | yes | L of the NMOS gated by A between n1 and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.565 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.225 um) and its 1 contact moved out 5 nm with it, Metal1 extended over them |
| lvs_length_step | nalto_th33_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.740 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th33_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $11 Mismatch; net C Mismatch; 1 more | yes | L of the PMOS gated by C between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.740 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by C between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.210 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net C Mismatch; 1 more | yes | L of the NMOS gated by C between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.210 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by C between an inner node and p4 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.180 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net C Mismatch; 2 more | yes | L of the PMOS gated by C between an inner node and p4 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.180 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by Z between VDD and zb 300 -> 305 nm (+1.67%, 16667 times the LVS tolerance): its GatPoly edge at x = 1.530 um moved 5 nm right over y 2.970 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th23w2_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.305/0.3 um (layout/schematic); net VDD Mismatch; net Z Mismatch; 1 more | yes | L of the PMOS gated by Z between VDD and zb 300 -> 305 nm (+1.67%, 16667 times the LVS tolerance): its GatPoly edge at x = 1.530 um moved 5 nm right over y 2.970 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by Z between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.700 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $4 Mismatch; net VSS Mismatch; 2 more | yes | L of the NMOS gated by Z between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.700 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.175 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.175 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between an inner node and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.250 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th33w2_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net $10 Mismatch; 2 more | yes | L of the PMOS gated by B between an inner node and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.250 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th34w2_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by D between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.195 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th34w2_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net D Mismatch; 1 more | yes | L of the NMOS gated by D between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.195 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th44_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by D between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.675 um moved 5 nm right over y 0.300 .. 1.165 um (gate and end caps) |
| lvs_length_step | nalto_th44_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $7 Mismatch; net D Mismatch; 1 more | yes | L of the NMOS gated by D between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.675 um moved 5 nm right over y 0.300 .. 1.165 um (gate and end caps) |
| lvs_length_step | nalto_th44_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by D between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th44_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $12 Mismatch; net D Mismatch; 1 more | yes | L of the PMOS gated by D between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 2.060 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th24comp_st_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by A between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.145 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th24comp_st_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $13 Mismatch; net A Mismatch; 1 more | yes | L of the PMOS gated by A between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.145 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th24comp_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by D between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.120 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th24comp_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $10 Mismatch; net D Mismatch; 1 more | yes | L of the PMOS gated by D between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.120 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_thxor0_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by C between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_thxor0_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net C Mismatch; 2 more | yes | L of the NMOS gated by C between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.725 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_thand0_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.580 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_thand0_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $11 Mismatch; net A Mismatch; 2 more | yes | L of the PMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.580 um moved 5 nm right over y 2.365 .. 3.480 um (gate and end caps) |
| lvs_length_step | nalto_th22n_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 3.710 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22n_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $10 Mismatch; net A Mismatch; 2 more | yes | L of the NMOS gated by A between an inner node and zb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 3.710 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22n_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by RST between VSS and rstb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.505 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.165 um) and its 1 contact moved out 5 nm with it, Metal1 extended over them |
| lvs_length_step | nalto_th22n_nst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net RST Mismatch; net VSS Mismatch; 1 more | yes | L of the NMOS gated by RST between VSS and rstb 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 0.505 um moved 5 nm left over y 0.330 .. 1.195 um (gate and end caps); no gate edge has a step of slack on its own, so a gate at the end of an Activ row was used: the row's end (Activ edge at x = 0.165 um) and its 1 contact moved out 5 nm with it, Metal1 extended over them |
| lvs_length_step | nalto_th22n_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by B between an inner node and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.240 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22n_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $5 Mismatch; net $6 Mismatch; 2 more | yes | L of the NMOS gated by B between an inner node and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.240 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22d_st_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by B between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.210 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22d_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $9 Mismatch; net B Mismatch; 1 more | yes | L of the NMOS gated by B between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 2.210 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22d_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the NMOS gated by B between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.250 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th22d_sst_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes | L of the NMOS gated by B between VSS and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.250 um moved 5 nm right over y 0.330 .. 1.195 um (gate and end caps) |
| lvs_length_step | nalto_th12b_st_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12b_st_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12b_nst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12b_nst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12b_sst_1 | drc | 0 violations | 0 violations | **passes** | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_length_step | nalto_th12b_sst_1 | lvs | PASS | FAIL: sg13_lv_pmos L 0.135/0.13 um (layout/schematic); net $6 Mismatch; net B Mismatch; 1 more | yes | L of the PMOS gated by B between VDD and an inner node 130 -> 135 nm (+3.85%, 38462 times the LVS tolerance): its GatPoly edge at x = 1.150 um moved 5 nm left over y 2.105 .. 3.220 um (gate and end caps) |
| lvs_ports_swapped | nalto_th12_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12_st_1 | lvs | PASS | FAIL: labelled net A_0 paired with schematic net Z_0; labelled net Z_0 paired with schematic net A_0 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12_nst_1 | lvs | PASS | FAIL: labelled net A_1 paired with schematic net Z_1; labelled net Z_1 paired with schematic net A_1 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12_sst_1 | lvs | PASS | FAIL: labelled net A_2 paired with schematic net Z_2; labelled net Z_2 paired with schematic net A_2 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_st_1 | lvs | PASS | FAIL: labelled net A_3 paired with schematic net Z_3; labelled net Z_3 paired with schematic net A_3 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_nst_1 | lvs | PASS | FAIL: labelled net A_4 paired with schematic net Z_4; labelled net Z_4 paired with schematic net A_4 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22_sst_1 | lvs | PASS | FAIL: labelled net A_5 paired with schematic net Z_5; labelled net Z_5 paired with schematic net A_5 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_st_1 | lvs | PASS | FAIL: labelled net A_6 paired with schematic net Z_6; labelled net Z_6 paired with schematic net A_6 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_nst_1 | lvs | PASS | FAIL: labelled net A_7 paired with schematic net Z_7; labelled net Z_7 paired with schematic net A_7 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th13_sst_1 | lvs | PASS | FAIL: labelled net A_8 paired with schematic net Z_8; labelled net Z_8 paired with schematic net A_8 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23_sst_1 | lvs | PASS | FAIL: labelled net A_9 paired with schematic net Z_9; labelled net Z_9 paired with schematic net A_9 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_st_1 | lvs | PASS | FAIL: labelled net A_10 paired with schematic net Z_10; labelled net Z_10 paired with schematic net A_10 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_nst_1 | lvs | PASS | FAIL: labelled net A_11 paired with schematic net Z_11; labelled net Z_11 paired with schematic net A_11 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33_sst_1 | lvs | PASS | FAIL: labelled net A_12 paired with schematic net Z_12; labelled net Z_12 paired with schematic net A_12 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_st_1 | lvs | PASS | FAIL: labelled net A_13 paired with schematic net Z_13; labelled net Z_13 paired with schematic net A_13 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_nst_1 | lvs | PASS | FAIL: labelled net A_15 paired with schematic net Z_15; labelled net Z_15 paired with schematic net A_15 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th23w2_sst_1 | lvs | PASS | FAIL: labelled net A_16 paired with schematic net Z_16; labelled net Z_16 paired with schematic net A_16 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_st_1 | lvs | PASS | FAIL: labelled net A_18 paired with schematic net Z_18; labelled net Z_18 paired with schematic net A_18 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_nst_1 | lvs | PASS | FAIL: labelled net A_19 paired with schematic net Z_19; labelled net Z_19 paired with schematic net A_19 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th33w2_sst_1 | lvs | PASS | FAIL: labelled net A_21 paired with schematic net Z_21; labelled net Z_21 paired with schematic net A_21 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th34w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th34w2_sst_1 | lvs | PASS | FAIL: labelled net A_22 paired with schematic net Z_22; labelled net Z_22 paired with schematic net A_22 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th44_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th44_st_1 | lvs | PASS | FAIL: labelled net A_24 paired with schematic net Z_24; labelled net Z_24 paired with schematic net A_24 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th44_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th44_sst_1 | lvs | PASS | FAIL: labelled net A_25 paired with schematic net Z_25; labelled net Z_25 paired with schematic net A_25 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th24comp_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th24comp_st_1 | lvs | PASS | FAIL: labelled net A_26 paired with schematic net Z_26; labelled net Z_26 paired with schematic net A_26 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th24comp_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th24comp_sst_1 | lvs | PASS | FAIL: labelled net A_27 paired with schematic net Z_27; labelled net Z_27 paired with schematic net A_27 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_thxor0_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_thxor0_sst_1 | lvs | PASS | FAIL: labelled net A_29 paired with schematic net Z_29; labelled net Z_29 paired with schematic net A_29 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_thand0_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_thand0_sst_1 | lvs | PASS | FAIL: labelled net A_30 paired with schematic net Z_30; labelled net Z_30 paired with schematic net A_30 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_st_1 | lvs | PASS | FAIL: labelled net A_32 paired with schematic net Z_32; labelled net Z_32 paired with schematic net A_32 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_nst_1 | lvs | PASS | FAIL: labelled net A_33 paired with schematic net Z_33; labelled net Z_33 paired with schematic net A_33 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22n_sst_1 | lvs | PASS | FAIL: labelled net A_34 paired with schematic net Z_34; labelled net Z_34 paired with schematic net A_34 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22d_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22d_st_1 | lvs | PASS | FAIL: labelled net A_35 paired with schematic net Z_35; labelled net Z_35 paired with schematic net A_35 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22d_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th22d_sst_1 | lvs | PASS | FAIL: labelled net A_36 paired with schematic net Z_36; labelled net Z_36 paired with schematic net A_36 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_st_1 | lvs | PASS | FAIL: labelled net A_37 paired with schematic net Z_37; labelled net Z_37 paired with schematic net A_37 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_nst_1 | lvs | PASS | FAIL: labelled net A_38 paired with schematic net Z_38; labelled net Z_38 paired with schematic net A_38 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_swapped | nalto_th12b_sst_1 | lvs | PASS | FAIL: labelled net A_39 paired with schematic net Z_39; labelled net Z_39 paired with schematic net A_39 | yes | ports A and Z swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th12_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th12_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th12_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th13_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th13_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th13_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th23_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th33_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th33_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th33_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th23w2_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th23w2_st_1 | lvs | PASS | FAIL: labelled net A_14 paired with schematic net B_14; labelled net B_14 paired with schematic net A_14 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th23w2_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th23w2_nst_1 | lvs | PASS | FAIL: labelled net A_15 paired with schematic net B_15; labelled net B_15 paired with schematic net A_15 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th23w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th23w2_sst_1 | lvs | PASS | FAIL: labelled net A_17 paired with schematic net B_17; labelled net B_17 paired with schematic net A_17 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_st_1 | lvs | PASS | FAIL: labelled net A_18 paired with schematic net B_18; labelled net B_18 paired with schematic net A_18 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_nst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_nst_1 | lvs | PASS | FAIL: labelled net A_20 paired with schematic net B_20; labelled net B_20 paired with schematic net A_20 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th33w2_sst_1 | lvs | PASS | FAIL: labelled net A_21 paired with schematic net B_21; labelled net B_21 paired with schematic net A_21 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th34w2_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th34w2_sst_1 | lvs | PASS | FAIL: labelled net A_23 paired with schematic net B_23; labelled net B_23 paired with schematic net A_23 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th44_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th44_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th24comp_st_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th24comp_st_1 | lvs | PASS | FAIL: labelled net A_26 paired with schematic net C_26; labelled net C_26 paired with schematic net A_26 | yes | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th24comp_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th24comp_sst_1 | lvs | PASS | FAIL: labelled net A_28 paired with schematic net C_28; labelled net C_28 paired with schematic net A_28 | yes | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_thxor0_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_thxor0_sst_1 | lvs | PASS | FAIL: labelled net A_29 paired with schematic net C_29; labelled net C_29 paired with schematic net A_29 | yes | inputs A and C (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_thand0_sst_1 | drc | 0 violations | 0 violations (the cell's layout, unchanged) | **passes** | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_thand0_sst_1 | lvs | PASS | FAIL: labelled net A_31 paired with schematic net B_31; labelled net B_31 paired with schematic net A_31 | yes | inputs A and B (unequal) swapped in the .SUBCKT line |
| lvs_ports_unequal | nalto_th22n_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22n_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22n_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22d_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th22d_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th12b_st_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th12b_nst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_ports_unequal | nalto_th12b_sst_1 | - |  |  | n/a | every input plays the same part: a swap of two inputs leaves the function unchanged |
| lvs_tol_w_inside_up | nalto_th22_st_1 | lvs | PASS | PASS | **passes** | W of MN0 in the schematic copy 500.000000 -> 500.000250 nm (relative +5.0e-07) |
| lvs_tol_w_inside_down | nalto_th22_st_1 | lvs | PASS | PASS | **passes** | W of MN0 in the schematic copy 500.000000 -> 499.999750 nm (relative -5.0e-07) |
| lvs_tol_w_past_up | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.5/0.5 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes | W of MN0 in the schematic copy 500.000000 -> 500.001000 nm (relative +2.0e-06) |
| lvs_tol_w_past_down | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos W 0.5/0.5 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes | W of MN0 in the schematic copy 500.000000 -> 499.999000 nm (relative -2.0e-06) |
| lvs_tol_l_inside_up | nalto_th22_st_1 | lvs | PASS | PASS | **passes** | L of MN0 in the schematic copy 130.000000 -> 130.000065 nm (relative +5.0e-07) |
| lvs_tol_l_inside_down | nalto_th22_st_1 | lvs | PASS | PASS | **passes** | L of MN0 in the schematic copy 130.000000 -> 129.999935 nm (relative -5.0e-07) |
| lvs_tol_l_past_up | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.13/0.13 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes | L of MN0 in the schematic copy 130.000000 -> 130.000260 nm (relative +2.0e-06) |
| lvs_tol_l_past_down | nalto_th22_st_1 | lvs | PASS | FAIL: sg13_lv_nmos L 0.13/0.13 um (layout/schematic); net $4 Mismatch; net A Mismatch; 2 more | yes | L of MN0 in the schematic copy 130.000000 -> 129.999740 nm (relative -2.0e-06) |
