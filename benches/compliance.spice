dac8 compliance testbench
* code 255 with OUTN at 1.2 V, and OUTP swept from 0.7 V to 1.6 V in one DC sweep
xdut vdd 0 iref outp outn
+ on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on on on on 0 0 0 0 dac8
Vdd vdd 0 dc {vdd}
Von on 0 dc {vdd}
Voutp outp 0 dc 1.2
Voutn outn 0 dc 1.2
Iref 0 iref dc 10u

.control
* the LSB of this corner from full scale under the DC load
op
let lsb = -i(voutp) / 255
set lsb = $&lsb

* spread of the current into OUTP over the sweep
dc voutp 0.7 1.6 0.05
let iout = -i(voutp)
let dfs_lsb = (vecmax(iout) - vecmin(iout)) / $lsb
let low_ua = iout[0] * 1e6
let high_ua = iout[length(iout) - 1] * 1e6
set dfs_lsb = $&dfs_lsb
set low_ua = $&low_ua
set high_ua = $&high_ua
echo "dfs_lsb = $dfs_lsb"
echo "iout_low_ua = $low_ua"
echo "iout_high_ua = $high_ua"
.endc
.end
