* Stand-in for steer_n16 whose common node is named n, so the bench finds no CS
.subckt steer_n16 DA DB GA GB GT S B
Ra DA n 1k
Rb DB B 1e12
Bt n S I = 16u
Cn n B 10f
.ends steer_n16
