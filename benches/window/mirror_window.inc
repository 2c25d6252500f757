* Window of an ideal VC in which a mirror meets its ratio and compliance rows
*
* The deck sets lo, hi, at, iexp and sign as for mirror.inc, and vlo and vhi, the
* ends of the VC sweep. VC steps by 20 mV. vc_low_v and vc_high_v are the lowest and
* highest VC at which the ratio error is at most 1 % and the compliance at most 0.5 %;
* an edge printed at vlo or vhi lies at or past the sweep's end. window_holes counts
* the failing points between them.
.csparam lo={lo}
.csparam hi={hi}
.csparam iexp={iexp}
.csparam sign={sign}
.csparam vlo={vlo}
.csparam vhi={vhi}

.control
let steps = floor((vhi - vlo) / 0.02 + 0.5)
let vc_low_v = 1e9
let vc_high_v = -1e9
let passes = 0
let k = 0
while k <= steps
  let vcv = vlo + 0.02 * k
  alter vc dc = $&vcv
  op
  let iout = sign * i(vout)
  set iout = $&iout
  let ratio = 100 * abs(iout / iexp - 1)
  set ratio = $&ratio
  dc vout $&lo $&hi 0.01
  let compliance = 100 * vecmax(abs(sign * i(vout) - $iout)) / $iout
  if $ratio <= 1 & compliance <= 0.5
    let vc_low_v = min(vc_low_v, vcv)
    let vc_high_v = max(vc_high_v, vcv)
    let passes = passes + 1
  end
  let k = k + 1
end
let window_holes = floor((vc_high_v - vc_low_v) / 0.02 + 0.5) + 1 - passes
echo "vc_low_v = $&vc_low_v"
echo "vc_high_v = $&vc_high_v"
echo "window_holes = $&window_holes"
.endc
