* Stand-in for mirror_n whose figures depend on VC
*
* IN holds 10 uA at 1 V, and XB sits 0.5 V above S. Below VC 1.05 V the output current
* is 10 % over 40 uA for each volt under 1.05 V, so the ratio error passes 1 % at VC
* 0.95 V (0.94 V gives 1.1 %, 0.96 V 0.9 %). Above VC 1.4 V the output conductance is
* 40 uA / 6 per volt over 1.4 V, so the compliance at OUT 1.6 V passes 0.5 % at VC
* 1.45 V (1.44 V gives 0.4 %, 1.46 V 0.6 %). At VC 1.2 V alone the ratio error is 5 %.
* The window is 0.96 to 1.44 V with one hole.
.subckt mirror_n IN OUT VB VC S B
Rin IN S 100k
Vxb XB S 0.5
Bout OUT S I = 40u * (1 + 0.1 * max(1.05 - V(VC, S), 0) + (abs(V(VC, S) - 1.2) < 0.005 ? 0.05 : 0))
+ + 40u / 6 * max(V(VC, S) - 1.4, 0) * (V(OUT, S) - 1.0)
.ends mirror_n
