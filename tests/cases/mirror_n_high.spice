* Stand-in for mirror_n whose output current changes most at the top of OUT's range
*
* IN holds 10 uA at 1 V, and XB sits 0.5 V above S. OUT carries 40.2 uA at 1.0 V,
* 0.5 % over the ratio, with 20 Mohm of output resistance. The largest change is at
* 1.6 V: 0.6 V / 20 Mohm = 30 nA, 0.0746 % of 40.2 uA, against 15 nA at 0.7 V.
.subckt mirror_n IN OUT VB VC S B
Rin IN S 100k
Vxb XB S 0.5
Bout OUT S I = 40.2u + (V(OUT, S) - 1.0) / 20meg
.ends mirror_n
