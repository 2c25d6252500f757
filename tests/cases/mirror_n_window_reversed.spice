* Stand-in for mirror_n whose window edges come from the other figures
*
* IN holds 10 uA at 1 V, and XB sits 0.5 V above S. Below VC 1.0 V the output
* conductance is 40 uA / 6 per volt under 1.0 V, so the compliance at OUT 1.6 V passes
* 0.5 % at VC 0.95 V (0.94 V gives 0.6 %, 0.96 V 0.4 %). Above VC 1.49 V the output
* current is 10 % over 40 uA for each volt over 1.49 V, so the ratio error passes 1 %
* at VC 1.59 V (1.58 V gives 0.9 %, 1.6 V 1.1 %). The window is 0.96 to 1.58 V with no
* hole.
.subckt mirror_n IN OUT VB VC S B
Rin IN S 100k
Vxb XB S 0.5
Bout OUT S I = 40u * (1 + 0.1 * max(V(VC, S) - 1.49, 0))
+ + 40u / 6 * max(1.0 - V(VC, S), 0) * (V(OUT, S) - 1.0)
.ends mirror_n
