* Capacitance balance of a pair's matched nets

* drains at vdd/2, one gate voltage for both devices, every net held by a source
Vs s 0 dc {vs}
Vda da 0 dc {vdd/2} ac 0
Vdb db 0 dc {vdd/2} ac 0
Vg g 0 dc {vdd/2}
Vga ga g dc 0 ac 0
Vgb gb g dc 0 ac 0
.csparam vsupply={vdd}

.control
* find the gate voltage that gives 10 uA in device A
let top = vsupply
dc vg 0 $&top 0.001
let ida = abs(i(vda))
meas dc gate_v find v(g) when ida=1e-5
alter vg dc = $&gate_v

* drive each matched net alone with 10 mV at 1 MHz
foreach net da db ga gb
  alter v$net acmag = 0.01
  ac lin 1 1meg 1meg
  let c = -imag(i(v$net)) / (2 * pi * 1e6 * 0.01) * 1e15
  set c_$net = $&c
  alter v$net acmag = 0
  destroy all
end

* larger of the drain and gate differences over their means
let drains = abs($c_da - $c_db) / (($c_da + $c_db) / 2)
let gates = abs($c_ga - $c_gb) / (($c_ga + $c_gb) / 2)
let balance = 100 * max(drains, gates)
echo "c_da_ff = $c_da"
echo "c_db_ff = $c_db"
echo "c_ga_ff = $c_ga"
echo "c_gb_ff = $c_gb"
echo "balance_pct = $&balance"
.endc
