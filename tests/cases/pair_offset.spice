* Stand-in for pair_n_cc whose device B has 5 % less gain than device A
*
* Each drain has 1 Mohm to the source, and device A's current is 20 uA/V of its gate
* voltage and device B's 19 uA/V, so the bench finds the gate at 0.455 V (10 uA in A)
* and the offset is (10 - 9.545) uA over 20 uA/V, 22.75 mV.
.subckt pair_n_cc DA DB GA GB S B
Cda DA S 50f
Cdb DB S 50f
Cga GA S 30f
Cgb GB S 30f
Rda DA S 1meg
Rdb DB S 1meg
Gda DA S GA S 20u
Gdb DB S GB S 19u
.ends pair_n_cc
