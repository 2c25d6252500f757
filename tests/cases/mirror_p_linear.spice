* Stand-in for mirror_p with a linear output resistance
*
* IN takes 20 uA at 1 V below vdd, and XB sits 0.6 V below S. OUT gives 30.3 uA at
* vdd - 0.8 V, 1 % over the ratio, with 10 Mohm of output resistance. At tt OUT's
* range is 0.2 to 1.1 V, and the bias point 1.0 V. The largest change is at 0.2 V:
* 0.8 V / 10 Mohm = 80 nA, 0.264 % of 30.3 uA, against 10 nA at 1.1 V.
.subckt mirror_p IN OUT VB VC S B
Rin S IN 50k
Vxb S XB 0.6
Bout OUT S I = -(30.3u + (1.0 - V(OUT)) / 10meg)
.ends mirror_p
