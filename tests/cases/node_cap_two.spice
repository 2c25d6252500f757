* node_cap two nodes with known capacitors
.subckt node_cap_two x_d1 xsteer_d1_cs vss
C0 x_d1 vss 10f
C1 x_d1 xsteer_d1_cs 2f
C2 xsteer_d1_cs VSS 1.5e-15
C3 x_d1 x_d1 4f
C4 vss out 100f
c5 X_D1 OUT 0.5p
.ends node_cap_two
