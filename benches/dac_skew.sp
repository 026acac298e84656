DAC1 transition charge, rising against falling, as an equivalent skew
.include circuits/wires.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

* CLOCK, 50 OHM WITH 100 PS EDGES
Vclk clk_source 0 PULSE(0 {vdd} 3.90625n 100p 100p 3.80625n 7.8125n)
Rclk clk_source clk 50

* RESET
* Released half a nanosecond before the third rising edge, so both integrators start from zero
* and stay in their linear range while the loop is open.
Vrst rst_source 0 PWL(0 {vdd} 18.96n {vdd} 19.06n 0)
Rrst rst_source rst 50

* COMPARATOR INPUT
* +-100 mV differential, changed at falling edges, in runs of one or two equal decisions. The
* pairs leave integrator1 swinging about zero (+1, 0, -1, 0 steps). Alternating decisions leave
* it on one side (0, -1, 0, -1), so they are run in both polarities (pol) and averaged, and the
* integrator's state adds no odd part to the even part measured here.
.param run = 2
.param pol = 1
Vcmpp cmp_p 0 PULSE({vicm - pol * 0.05} {vicm + pol * 0.05} 7.8125n 100p 100p {run * 7.8125n - 100p} {run * 15.625n})
Vcmpn cmp_n 0 PULSE({vicm + pol * 0.05} {vicm - pol * 0.05} 7.8125n 100p 100p {run * 7.8125n - 100p} {run * 15.625n})
Rcmpp cmp_p v2p 50
Rcmpn cmp_n v2n 50

* MODULATOR WITH THE LOOP OPEN AT THE COMPARATOR INPUT
Vinp inp_source 0 {vicm}
Rinp inp_source inp 50
Vinn inn_source 0 {vicm}
Rinn inn_source inn 50
Xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd 0 integrator1
Xint2 v1p v1n vg2p vg2n vg2p vg2n int2p int2n cm2 cm2 vref ibias2 rst vdd 0 integrator2
Xcmp v2p v2n clk rst ipre ik0 bit dp dn vdd 0 comparator
Cbit bit 0 20f

* DAC1 CURRENT PROBES
Vprobep vg1p dac1p 0
Vproben vg1n dac1n 0
Xdac1 dp dn dac1p dac1n vbdac1 vdd 0 dac
Xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac
Xdac2fixed vg2p vg2n vbdac2 vdd 0 dac_fixed

* ROUTES
Xwires vg1p vg1n v1p v1n vg2p vg2n v2p v2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk 0 wires

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(vdd) v(clk) v(dp) v(dn) i(Vprobep) i(Vproben)

* The eight clocks from the seventh falling edge on are judged, four clocks after release.
let first = 7
let clocks = 8

* PAIRS OF EQUAL DECISIONS
* Steps of up to 50 ps between the edges. At tt skew_ps came out -4.66 ps against -4.51 ps with
* 5 ps steps throughout and -4.70 ps with 20 ps, so the figure carries about 0.2 ps of numerical
* spread either way; the run takes 102 s of CPU instead of 295 s.
tran 5p 125n 0 50p
let half = v(vdd)[0] / 2
let id = i(Vprobep) - i(Vproben)
let edges = vector(clocks + 1)
let charge = vector(clocks)
let level = vector(clocks)
let k = 0
while k le clocks
  let n = first + k
  meas tran edge when v(clk)=$&half fall=$&n > /dev/null
  let edges[k] = edge
  let k = k + 1
end
let k = 0
while k lt clocks
  let start = edges[k]
  let stop = edges[k + 1]
  let late = stop - 1n
  meas tran window integ id from=$&start to=$&stop > /dev/null
  meas tran settled avg id from=$&late to=$&stop > /dev/null
  let charge[k] = window
  let level[k] = settled
  let k = k + 1
end
let start = edges[0]
let late = start - 1n
meas tran before avg id from=$&late to=$&start > /dev/null

* Windows are sorted by the settled current at their end, d = 1 being positive.
let high = 0
let low = 0
let nhigh = 0
let nlow = 0
let rises = 0
let falls = 0
let qrise = 0
let qfall = 0
let qhigh = 0
let qlow = 0
let previous = before
let k = 0
while k lt clocks
  if level[k] gt 0
    let high = high + level[k]
    let nhigh = nhigh + 1
    if previous lt 0
      let rises = rises + 1
      let qrise = qrise + charge[k]
    else
      let qhigh = qhigh + charge[k]
    end
  else
    let low = low + level[k]
    let nlow = nlow + 1
    if previous gt 0
      let falls = falls + 1
      let qfall = qfall + charge[k]
    else
      let qlow = qlow + charge[k]
    end
  end
  let previous = level[k]
  let k = k + 1
end
let pairs = clocks / 4
let pairs_ok = (rises eq pairs) * (falls eq pairs) * (nhigh eq 2 * pairs) * (nlow eq 2 * pairs)
let step = high / nhigh - low / nlow
let pairs_total = qrise + qfall + qhigh + qlow
let rise_ps = 1e12 * (qhigh - qrise) / pairs / step
let fall_ps = 1e12 * (qfall - qlow) / pairs / step
let step_ua = 1e6 * step
set pairs_ok = "$&pairs_ok"
set pairs_total = "$&pairs_total"
set rise_ps = "$&rise_ps"
set fall_ps = "$&fall_ps"
set step_ua = "$&step_ua"
set step = "$&step"
set pairs = "$&pairs"
set clocks = "$&clocks"
set first = "$&first"

* TURN-ON AND TURN-OFF OF THE SWITCH GATES
let k = 0
let dp_on = 0
let dp_off = 0
let dn_on = 0
let dn_off = 0
let previous = before
while k lt clocks
  let start = edges[k]
  let stop = edges[k] + 2n
  if level[k] gt 0
    if previous lt 0
      meas tran cross when v(dp)=$&half rise=1 from=$&start to=$&stop > /dev/null
      let dp_on = dp_on + cross - start
      meas tran cross when v(dn)=$&half fall=1 from=$&start to=$&stop > /dev/null
      let dn_off = dn_off + cross - start
    end
  else
    if previous gt 0
      meas tran cross when v(dn)=$&half rise=1 from=$&start to=$&stop > /dev/null
      let dn_on = dn_on + cross - start
      meas tran cross when v(dp)=$&half fall=1 from=$&start to=$&stop > /dev/null
      let dp_off = dp_off + cross - start
    end
  end
  let previous = level[k]
  let k = k + 1
end
let dp_on_ps = 1e12 * dp_on / pairs
let dp_off_ps = 1e12 * dp_off / pairs
let dn_on_ps = 1e12 * dn_on / pairs
let dn_off_ps = 1e12 * dn_off / pairs
set dp_on_ps = "$&dp_on_ps"
set dp_off_ps = "$&dp_off_ps"
set dn_on_ps = "$&dn_on_ps"
set dn_off_ps = "$&dn_off_ps"

* ALTERNATING DECISIONS, BOTH POLARITIES
alterparam run = 1
set changes_ok = 1
foreach polarity 1 -1
  alterparam pol = $polarity
  reset
  tran 5p 125n 0 50p
  let first = $first
  let clocks = $clocks
  let half = v(vdd)[0] / 2
  let id = i(Vprobep) - i(Vproben)
  let edges = vector(clocks + 1)
  let k = 0
  while k le clocks
    let n = first + k
    meas tran edge when v(clk)=$&half fall=$&n > /dev/null
    let edges[k] = edge
    let k = k + 1
  end
  let changes = 0
  let previous = 0
  let k = 0
  while k le clocks
    let stop = edges[k]
    let late = stop - 1n
    meas tran settled avg id from=$&late to=$&stop > /dev/null
    if k gt 0
      if settled * previous lt 0
        let changes = changes + 1
      end
    end
    let previous = settled
    let k = k + 1
  end
  if changes ne clocks
    set changes_ok = 0
    echo "dac_skew: the alternating run of polarity $polarity made $&changes changes of d in $clocks clocks"
  end
  let start = edges[0]
  let stop = edges[clocks]
  meas tran toggle_total integ id from=$&start to=$&stop > /dev/null
  let one = -1e12 * (toggle_total - ($pairs_total)) / $pairs / ($step)
  if $polarity gt 0
    set skew_pos = "$&one"
  else
    set skew_neg = "$&one"
  end
end

* FIGURES
* Alternating decisions make twice the transitions of decisions in pairs with the same number
* of ones, so the charge difference is the even part of clocks / 4 transition pairs. skew_ps is
* signed, positive when a rising d (dp up, dn down) delivers its charge later than a falling d.
* skew_ps is the mean of the two polarities of the alternating run, skew_pos_ps and skew_neg_ps.
if $pairs_ok eq 1
  if $changes_ok eq 1
    let skew_ps = ($skew_pos + $skew_neg) / 2
    echo "step_ua = $step_ua"
    echo "rise_ps = $rise_ps"
    echo "fall_ps = $fall_ps"
    echo "dp_on_ps = $dp_on_ps"
    echo "dn_off_ps = $dn_off_ps"
    echo "dn_on_ps = $dn_on_ps"
    echo "dp_off_ps = $dp_off_ps"
    echo "skew_pos_ps = $skew_pos"
    echo "skew_neg_ps = $skew_neg"
    echo "skew_ps = $&skew_ps"
  else
    echo "dac_skew failed: an alternating run did not change d on every clock"
  end
else
  echo "dac_skew failed: the paired run did not give $pairs rises and $pairs falls in $clocks clocks"
end
.endc
.end
