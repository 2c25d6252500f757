dac8 settling testbench
* code 0 to 255 at 2 ns with 100 ps edges, each output 2 kOhm to 1.6 V and 1 pF to ground
xdut vdd 0 iref outp outn
+ t t t t t t t t t t t t t t t
+ tb tb tb tb tb tb tb tb tb tb tb tb tb tb tb
+ t t t t tb tb tb tb dac8
Vdd vdd 0 dc {vdd}
Vt t 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
Vtb tb 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vload load 0 dc 1.6
Rp outp load 2k
Cp outp 0 1p
Rn outn load 2k
Cn outn 0 1p
Iref 0 iref dc 10u

.control
* final value of OUTP and the LSB from the operating point at code 255
op
let vfinal = v(outp)
let tol = 0.5 * (1.6 - v(outp)) / 255
set vfinal = $&vfinal
set tol = $&tol

* the step from code 0, timed from the input's 50 % point at 2.05 ns
tran 10p 40n
let err = abs(v(outp) - $vfinal)
let last = length(err) - 1
let final = err[last]
if final > $tol
  echo "settling: OUTP is still more than 0.5 LSB from its final value at 40 ns, so no settling time is given"
else
  meas tran tcross when err=$tol cross=last
  let tsettle_ns = (tcross - 2.05n) * 1e9
  set tsettle_ns = $&tsettle_ns
  echo "tsettle_ns = $tsettle_ns"
end
.endc
.end
