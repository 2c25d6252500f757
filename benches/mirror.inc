* Ratio, compliance and output resistance of a mirror

.csparam lo={lo}
.csparam hi={hi}
.csparam at={at}
.csparam iexp={iexp}
.csparam sign={sign}
.csparam rail={rail}

.control
* the output current, VC and the output sources' drain at the bias point
op
let iout = sign * i(vout)
let iout_ua = iout * 1e6
let ratio_pct = 100 * (iout / iexp - 1)
let ratio_error_pct = abs(ratio_pct)
let vc_v = v(vc)
let source_vds_v = abs(v(xdut.xb) - rail)
echo "iout_ua = $&iout_ua"
echo "ratio_pct = $&ratio_pct"
echo "ratio_error_pct = $&ratio_error_pct"
echo "vc_v = $&vc_v"
echo "source_vds_v = $&source_vds_v"

* keep each figure for CACE's data file, which a later control block writes
set iout_ua = $&iout_ua
set ratio_pct = $&ratio_pct
set ratio_error_pct = $&ratio_error_pct
set vc_v = $&vc_v
set source_vds_v = $&source_vds_v
set iout = $&iout

* the largest change of I(OUT) over OUT's range, against the bias point
dc vout $&lo $&hi 0.01
let compliance_pct = 100 * vecmax(abs(sign * i(vout) - $iout)) / $iout
echo "compliance_pct = $&compliance_pct"
set compliance_pct = $&compliance_pct

* output resistance from OUT 50 mV either side of the bias point
let below = at - 0.05
let above = at + 0.05
dc vout $&below $&above 0.1
let step = sign * i(vout)
let rout_mohm = 0.1 / abs(step[1] - step[0]) / 1e6
echo "rout_mohm = $&rout_mohm"
set rout_mohm = $&rout_mohm
.endc
