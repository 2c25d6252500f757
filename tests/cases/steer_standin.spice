* Stand-in for steer_n16 whose common node CS carries 10 fF to the body
*
* Switch A is 1 kOhm from DA to CS and switch B is off. The tail is an ideal 16 uA
* from CS to S, so the tail current reads 16 uA at both ends of OUTP's range and the
* on-switch's VDS reads 16 mV. X then settles wherever the group carries 16 uA.
.subckt steer_n16 DA DB GA GB GT S B
Ra DA cs 1k
Rb DB B 1e12
Bt cs S I = 16u
Ccs cs B 10f
.ends steer_n16
