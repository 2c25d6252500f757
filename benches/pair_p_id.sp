pair_p_id capacitance balance
* each matched net driven alone with 10 mV at 1 MHz, gates where a device carries 10 uA
.param vs={vdd}
Xdut da db ga gb s s pair_p_id
.include $ROOT/benches/pair_balance.inc
.end
