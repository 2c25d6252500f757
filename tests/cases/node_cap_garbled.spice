* node_cap capacitor line without a value
.subckt node_cap_garbled x_d1 xsteer_d1_cs vss
C0 x_d1 vss 10f
C1 x_d1 xsteer_d1_cs
C2 xsteer_d1_cs vss 1.5e-15
.ends node_cap_garbled
