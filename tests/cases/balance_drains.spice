* Stand-in for pair_n_cc with known capacitors, the drains farther apart
*
* Each drain has 1 Mohm to the source, near the output conductance of a device at
* 10 uA, and each device's current is 20 uA/V of its gate voltage.
.subckt pair_n_cc DA DB GA GB S B
Cda DA S 50f
Cdb DB S 40f
Cga GA S 30f
Cgb GB S 29f
Rda DA S 1meg
Rdb DB S 1meg
Gda DA S GA S 20u
Gdb DB S GB S 20u
.ends pair_n_cc
