* Unit current and group errors of a current-source array

.csparam iunit={iunit}

* counts named after the drain sources, so that the group loop finds them
.csparam countd1={count1}
.csparam countd2={count2}
.csparam countd3={count3}
.csparam countd4={count4}
.csparam countd5={count5}
.csparam countref={countref}

.control
* find VB that gives every cell its unit current
dc vb 0.2 1.2 0.001
let cells = countd1 + countd2 + countd3 + countd4 + countd5 + countref
let total = -(i(vd1) + i(vd2) + i(vd3) + i(vd4) + i(vd5) + i(vref))
let share = total / (cells * iunit)
meas dc vb_found find v(vb) when share=1
alter vb dc = $&vb_found

* measure the unit current at that VB
op
let cells = countd1 + countd2 + countd3 + countd4 + countd5 + countref
let total = -(i(vd1) + i(vd2) + i(vd3) + i(vd4) + i(vd5) + i(vref))
let unit = total / cells
let unit_ua = unit * 1e6
let vb_v = v(vb)
echo "vb_v = $&vb_v"
echo "unit_ua = $&unit_ua"
set vb_v = $&vb_v
set unit_ua = $&unit_ua

* compare each group's current with its count of units
let worst_error_pct = 0
foreach group d1 d2 d3 d4 d5 ref
  let count = count$group
  * take the current as 0 - i, so that a group with no cells prints 0 and not -0
  let group_ua = (0 - i(v$group)) * 1e6
  let error_pct = 0
  if count > 0
    let error_pct = 100 * (group_ua / (count * unit_ua) - 1)
    let worst_error_pct = max(worst_error_pct, abs(error_pct))
  end
  echo "{$group}_ua = $&group_ua"
  echo "{$group}_error_pct = $&error_pct"
  set {$group}_ua = $&group_ua
  set {$group}_error_pct = $&error_pct
end
echo "worst_error_pct = $&worst_error_pct"
set worst_error_pct = $&worst_error_pct

* drive each group node alone with 10 mV at 1 MHz, for its capacitance
foreach group d1 d2 d3 d4 d5 ref
  alter v$group acmag = 0.01
  ac lin 1 1meg 1meg
  let c = (0 - imag(i(v$group))) / (2 * pi * 1e6 * 0.01) * 1e15
  echo "{$group}_c_ff = $&c"
  set {$group}_c_ff = $&c
  alter v$group acmag = 0
  destroy all
end
.endc
