dac8 power-up testbench
* code 255 with the controls following VDD, which ramps from 0 V to vdd in 1 us
xdut vdd 0 iref outp outn
+ on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on on on on 0 0 0 0 dac8
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Eon on 0 vdd 0 1
Voutp outp 0 dc 1.2
Voutn outn 0 dc 1.2

* 10 uA from VDD into IREF, which can't lift IREF above VDD
Biref vdd iref i = 10u * max(0, min(1, (v(vdd) - v(iref)) / 0.05))

.control
* DC current into OUTP at this corner, from the sources' dc values
op
let idc = -i(voutp)
let tol = 0.5 * idc / 255
let idc_ua = idc * 1e6
set idc = $&idc
set tol = $&tol
set idc_ua = $&idc_ua

* power-up from every node at 0 V
tran 10n 20u uic
let ioutp = -i(voutp)
wrdata startup_wave.txt v(vdd) v(xdut.vc) v(iref) ioutp
let err = abs(-i(voutp) - $idc)
let last = length(err) - 1
let final = err[last]
let iend_ua = -i(voutp)[last] * 1e6
if final > $tol
  echo "startup: the current into OUTP is $&iend_ua uA after 20 us, against $idc_ua uA at DC, so no start-up time is given"
else
  meas tran tcross when err=$tol cross=last
  let t_start_us = (tcross - 0.9u) * 1e6
  set t_start_us = $&t_start_us
  echo "t_start_us = $t_start_us"
end
.endc
.end
