pair_n_cc capacitance balance
* each matched net driven alone with 10 mV at 1 MHz, gates where a device carries 10 uA
.param vs=0
Xdut da db ga gb s s pair_n_cc
.include $ROOT/benches/pair_balance.inc
.end
