* Operating point, capacitance balance and input offset of a pair

.csparam vsupply={vdd}
.csparam vs={vs}

.control
* find the gate voltage that gives 10 uA in device A
let top = vsupply
dc vg 0 $&top 0.001
let ida = abs(i(vda))
meas dc gate_v find v(g) when ida=1e-5
alter vg dc = $&gate_v
set gate = $&gate_v

* device A's gm/ID and the input offset from the gate 1 mV either side
let below = gate_v - 0.001
let above = gate_v + 0.001
dc vg $&below $&above 0.002
let ida = abs(i(vda))
let idb = abs(i(vdb))
let gm = abs(ida[1] - ida[0]) / 0.002
let middle = (ida[0] + ida[1]) / 2
let gm_id = gm / middle
let offset_mv = 1000 * (middle - (idb[0] + idb[1]) / 2) / gm
let vgs_v = abs($gate - vs)

* keep each figure for CACE's data file, which a later control block writes
set gm_id = $&gm_id
set offset_mv = $&offset_mv
set vgs_v = $&vgs_v

* device A's output conductance from its drain 50 mV either side of vdd/2
let below = vsupply / 2 - 0.05
let above = vsupply / 2 + 0.05
dc vda $&below $&above 0.1
let ida = abs(i(vda))
let gds_us = abs(ida[1] - ida[0]) / 0.1 * 1e6
set gds_us = $&gds_us
echo "vgs_v = $vgs_v"
echo "gm_id = $gm_id"
echo "gds_us = $gds_us"
echo "offset_mv = $offset_mv"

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
set balance_pct = $&balance
echo "c_da_ff = $c_da"
echo "c_db_ff = $c_db"
echo "c_ga_ff = $c_ga"
echo "c_gb_ff = $c_gb"
echo "balance_pct = $balance_pct"
.endc
