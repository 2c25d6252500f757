* Stand-in for array_n whose groups draw 2 uA/V of VB for each cell, D3 2 % high
*
* The groups hold 16, 8, 4.08, 2 and 1 cells and REF 2, 33.08 in all, so the bench sets
* VB to 33 uA / 66.16 uA/V = 0.498791 V. The mean unit is 33.08 / 33 of one cell's
* current, which puts D1 at 33 / 33.08 - 1 = -0.2418 % and D3 at 4.08 / 4 x 33 / 33.08 - 1
* = +1.7533 %, the worst. D2 carries 40 fF and REF 25 fF to VSS, and no other node any.
.subckt array_n D1 D2 D3 D4 D5 REF VB VC VSS
G1 D1 VSS VB VSS 32u
G2 D2 VSS VB VSS 16u
G3 D3 VSS VB VSS 8.16u
G4 D4 VSS VB VSS 4u
G5 D5 VSS VB VSS 2u
Gref REF VSS VB VSS 4u
Rc VC VSS 1meg
C2 D2 VSS 40f
Cref REF VSS 25f
.ends array_n
