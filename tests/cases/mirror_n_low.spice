* Stand-in for mirror_n whose output current changes most at the bottom of OUT's range
*
* IN holds 10 uA at 1 V, and XB sits 0.5 V above S. OUT carries 40 uA at 1.0 V, with
* 5 Mohm below 1.0 V and 50 Mohm above. The largest change is at 0.7 V: 0.3 V / 5 Mohm
* = 60 nA, 0.15 % of 40 uA, against 12 nA at 1.6 V. The output resistance over 0.95 to
* 1.05 V is 0.1 V / (10 nA + 1 nA) = 9.0909 Mohm.
.subckt mirror_n IN OUT VB VC S B
Rin IN S 100k
Vxb XB S 0.5
Bout OUT S I = 40u + (V(OUT, S) < 1.0 ? (V(OUT, S) - 1.0) / 5meg : (V(OUT, S) - 1.0) / 50meg)
.ends mirror_n
