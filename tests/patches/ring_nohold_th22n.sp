* deliberate test bug: a TH22n register with no hold (Z = A.B.not(RST), an AND) replaces one register of a copy of the ring deck; the ring check (nalto.char.ring.analyse_ring) must fail
.subckt nohold_th22n A B RST Z VDD VSS
XP0 rstb RST VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN0 rstb RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XP2 y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XP3 y rstb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN1 y A m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 m1 B m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN3 m2 rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP4 Z y VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XN4 Z y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
