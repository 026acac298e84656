quantizer: both comparators' thresholds after every previous code, in mode 0 and mode 1
.include circuits/wires.spice

.param tclk=7.8125n
.param tgrid={tclk/128}
.param tmax={tclk/32}
.param tfirst={tclk/8}
.param nsettle=24
.param nprobe=11
.param nresettle=16
.param last0={nsettle+4*nprobe-1}
.param start1={last0+4+nresettle}
.param nclk={start1+12*nprobe}
.param tstop={tfirst+nclk*tclk}
.csparam cs_tclk={tclk} cs_tgrid={tgrid} cs_tmax={tmax} cs_tfirst={tfirst} cs_tstop={tstop} cs_vdd={vdd}
.csparam cs_nsettle={nsettle} cs_nprobe={nprobe} cs_last0={last0} cs_start1={start1} cs_nclk={nclk}
.csparam cs_first_stop={tfirst+(nsettle-0.6)*tclk}

* SUPPLY, REFERENCE AND BIAS BLOCK
* The quantizer has its own supply source, so its current is read apart from the bias block's.
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u

* CLOCK, RESET AND MODE
* Rising edges at tfirst + n tclk. rst falls before edge 3, rises again after the last mode-0
* decision and falls four clocks later; mode rises in the middle of that second reset.
vclk clks 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tfirst+2.5*tclk} {vdd} {tfirst+2.5*tclk+100p} 0
+ {tfirst+(last0+0.6)*tclk} 0 {tfirst+(last0+0.6)*tclk+100p} {vdd}
+ {tfirst+(last0+3.5)*tclk} {vdd} {tfirst+(last0+3.5)*tclk+100p} 0)
rrst rsts rst 50
vmode modes 0 pwl(0 0 {tfirst+(last0+1.6)*tclk} 0 {tfirst+(last0+1.6)*tclk+100p} {vdd})
rmode modes mode 50

* INPUT
* v2 for decision n comes from veven or vodd by the parity of n, switched at the falling edge
* half a period before it. The control section stops after every decision and sets the source
* that the next decision takes, while the other one drives v2.
veven even 0 0
vodd odd 0 0
vparity parity 0 pulse(0 1 {tfirst+1.5*tclk-50p} 100p 100p {tclk-100p} {2*tclk})
binp inps 0 v = {vicm} + (v(parity)*v(even) + (1 - v(parity))*v(odd))/2
binn inns 0 v = {vicm} - (v(parity)*v(even) + (1 - v(parity))*v(odd))/2
rinp inps inp 50
rinn inns inn 50

* QUANTIZER
* Comparator L is enabled by mode, so its clock and preamplifier stop in mode 0.
xdech inp inn gbph gbnh clk rst vddq ipre qh qbh vddq vss decision
xdecl inp inn gbpl gbnl clk rst mode ipre ql qbl vddq vss decision
xtaps ik0 ipre clk rst mode up upb zero zerob down downb gbph gbnh gbpl gbnl vddq vss taps
xel qh qbh ql qbl clk rst mode dpa dna dpb dnb up upb zero zerob down downb outh outl vddq vss element_logic
cpinh outh 0 20f
cpinl outl 0 20f

* DAC HALF ELEMENTS
xdac1a dpa dna d1ap d1an vbdac1 vdd vss dac_half
xdac1b dpb dnb d1bp d1bn vbdac1 vdd vss dac_half
xdac2a dpa dna d2ap d2an vbdac2 vdd vss dac_half
xdac2b dpb dnb d2bp d2bn vbdac2 vdd vss dac_half
xdac2fixed d2fp d2fn vbdac2 vdd vss dac_fixed
vd1ap d1ap 0 0.4
vd1an d1an 0 0.4
vd1bp d1bp 0 0.4
vd1bn d1bn 0 0.4
vd2ap d2ap 0 0.4
vd2an d2an 0 0.4
vd2bp d2bp 0 0.4
vd2bn d2bn 0 0.4
vd2fp d2fp 0 0.4
vd2fn d2fn 0 0.4

* ROUTES
xwires vss vss vss vss vss vss inp inn vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

* RC OF THE CORNER
* One rsil unit of R1 and one cmim unit of C1; their product over the tt values is rho.
vrunit runit 0 0.1
xrunit runit 0 vss rsil w=1u l=20.545u
vcunit cunit 0 pwl(0 0 1u 1)
xcunit cunit 0 cap_cmim w=57.68u l=57.68u

.options method=gear reltol=1e-4 gshunt=1e-12 klu

.control
set num_threads=1
save v(clk) v(rst) v(qh) v(ql) v(inp) v(inn) v(gbph) v(gbnh) v(gbpl) v(gbnl) i(vddq) i(vrunit) i(vcunit)
+ v(xtaps.vk0h) v(xtaps.vk0l) v(xtaps.tp65) v(xtaps.tn65) v(xtaps.tp30) v(xtaps.tn30)
+ v(xtaps.tp20) v(xtaps.tn20) v(xtaps.phtran)
stop when time > $&cs_first_stop
tran $&cs_tgrid $&cs_tstop 0 $&cs_tmax
set run = $curplot

* SETTLED TAPS
* Divider span at the eight rising edges before the first search gives the loop unit that the
* predictions and setup levels scale with.
let half = $&cs_vdd / 2
let tclk = $&cs_tclk
let tfirst = $&cs_tfirst
let sum = 0
let k = 0
while k lt 8
  let edge = tfirst + ($&cs_nsettle - 8 + k) * tclk - 0.1n
  meas tran high find v(xtaps.vk0h) at=$&edge > /dev/null
  meas tran low find v(xtaps.vk0l) at=$&edge > /dev/null
  let sum = sum + (high - low) / 8
  let k = k + 1
end
meas tran high65 find v(xtaps.tp65) at=$&edge > /dev/null
meas tran low65 find v(xtaps.tn65) at=$&edge > /dev/null
meas tran high30 find v(xtaps.tp30) at=$&edge > /dev/null
meas tran low30 find v(xtaps.tn30) at=$&edge > /dev/null
meas tran high20 find v(xtaps.tp20) at=$&edge > /dev/null
meas tran low20 find v(xtaps.tn20) at=$&edge > /dev/null
setplot $run
let unit = sum / 1.6
let span_mv = sum * 1000
let taps65 = (high65 - low65) * 1000
let taps30 = (high30 - low30) * 1000
let taps20 = (high20 - low20) * 1000

* SEARCHES
* One search a threshold: comparator (0 H, 1 L), mode, previous code and the predicted threshold
* in loop units. Each probe clock follows a setup clock that forces the previous code. Its v2 is
* the middle of a bracket of +-1.5 loop units about the prediction, which halves after every
* probe, so an offset of up to 45 mV at tt still lands inside, and eleven probes end within 0.05 mV
* at tt.
* compose reads "1 -1" as one difference, so the signed lists are written with an offset.
compose scomp values 0 0 0 0 0 1 1 1
compose smode values 0 0 1 1 1 1 1 1
compose scode values 2 0 2 1 0 2 1 0
compose spredict values 2.9 0.3 3.2 2.2 1.2 2.0 1.0 0
let scode = scode - 1
let spredict = spredict - 1.6
let nsearch = length(scomp)
let thresholds = vector(nsearch) * 0
let pinned = vector(nsearch) * 0

* CLOCK BY CLOCK
* At each stop decision n has settled in the SR latches; the corrected code y of it, or the
* probed comparator's bit, decides the source value for decision n + 1. kind is what decision
* n was: 0 nothing, 1 a setup, 2 a probe.
let n = $&cs_nsettle - 1
let search = 0
let kind = 0
let probes = 0
let lo = (spredict[0] - 1.5) * unit
let hi = (spredict[0] + 1.5) * unit
let moved = vector(2) * 0
let misses = 0
while search lt nsearch
  let last = length(time) - 1
  let qhigh = v(qh)[last] gt half
  let qlow = v(ql)[last] gt half
  let low = qlow
  if smode[search] eq 0
    let low = qhigh
  end
  let y = qhigh * low + low - 1
  if kind eq 1
    if y ne scode[search]
      let misses = misses + 1
    end
  end
  if kind eq 2
    let bit = qhigh
    if scomp[search] eq 1
      let bit = qlow
    end
    let middle = (lo + hi) / 2
    if bit eq 1
      let hi = middle
      let moved[1] = 1
    else
      let lo = middle
      let moved[0] = 1
    end
    let probes = probes + 1
    if probes eq $&cs_nprobe
      let thresholds[search] = (lo + hi) / 2
      let pinned[search] = 2 - moved[0] - moved[1]
      let search = search + 1
      let probes = 0
      let moved = vector(2) * 0
      if search lt nsearch
        let lo = (spredict[search] - 1.5) * unit
        let hi = (spredict[search] + 1.5) * unit
      end
    end
  end
  if search eq nsearch
    break
  end

  * The mode change: v2 rests at zero through the second reset and the taps' settling.
  let value = 0
  let wait = 1
  if n lt $&cs_start1 - 1
    if smode[search] eq 1
      let wait = $&cs_start1 - 1 - n
      let kind = 0
    end
  end
  if wait eq 1
    if kind eq 1
      let value = (lo + hi) / 2
      let kind = 2
    else
      let value = 2.6 * scode[search] * unit
      if scode[search] eq 0
        let value = y * unit
      end
      let kind = 1
    end
  else
    alter veven dc = 0
    alter vodd dc = 0
  end
  set value_text = "$&value"
  if n + 1 eq 2 * floor((n + 1) / 2)
    alter veven dc = $value_text
  else
    alter vodd dc = $value_text
  end
  let n = n + wait
  let tnext = tfirst + (n + 0.4) * tclk
  delete all
  stop when time > $&tnext
  resume
  setplot $run
end
delete all
resume
setplot $run

* RC OF THE CORNER
meas tran runit_amp find i(vrunit) at=0.5u
meas tran camp find i(vcunit) at=0.5u
let ohm = 0.1 / abs(runit_amp)
let cunit_pf = abs(camp) * 1e6
let rho = (ohm / 150.0) * (cunit_pf / 5.0)

* TRANSFER WINDOW
let after = tfirst + 20.4 * tclk
meas tran window_fall when v(clk)=$&half fall=1 td=$&after
meas tran window_open when v(xtaps.phtran)=$&half rise=1 td=$&after
meas tran window_shut when v(xtaps.phtran)=$&half fall=1 td=$&after
let open_ns = (window_open - window_fall) * 1e9
let shut_ns = (window_shut - window_fall) * 1e9
let lead_ns = tclk * 0.5e9 - shut_ns

* SUPPLY CURRENT
* Over each mode's searches, the quantizer's own source: both comparators, taps and element logic
let from0 = tfirst + ($&cs_nsettle - 0.5) * tclk
let to0 = tfirst + ($&cs_last0 + 0.5) * tclk
let from1 = tfirst + ($&cs_start1 - 0.5) * tclk
let to1 = tfirst + ($&cs_nclk - 0.5) * tclk
meas tran iq0 avg i(vddq) from=$&from0 to=$&to0
meas tran iq1 avg i(vddq) from=$&from1 to=$&to1
let supply0_ua = -iq0 * 1e6
let supply1_ua = -iq1 * 1e6

* FIGURES
* Thresholds in mV at v2. k0 is half the shift between the codes +1 and -1 over the nominal loop
* unit at v2, 30.05 mV; offsets are the mean of those two thresholds against the nominal one,
* 0 in mode 0 and +-0.6 loop units in mode 1, scaled by 1/rho as the taps are.
let th = thresholds * 1000
let lu = 30.05
let m0_h_up = th[0]
let m0_h_down = th[1]
let m1_h_up = th[2]
let m1_h_zero = th[3]
let m1_h_down = th[4]
let m1_l_up = th[5]
let m1_l_zero = th[6]
let m1_l_down = th[7]
let m0_k0 = (m0_h_up - m0_h_down) / 2 / lu
let m0_offset = (m0_h_up + m0_h_down) / 2
let m1_k0_h = (m1_h_up - m1_h_down) / 2 / lu
let m1_k0_l = (m1_l_up - m1_l_down) / 2 / lu
let m1_vth_h = (m1_h_up + m1_h_down) / 2
let m1_vth_l = (m1_l_up + m1_l_down) / 2
let m1_offset_h = m1_vth_h - 0.6 * lu / rho
let m1_offset_l = m1_vth_l + 0.6 * lu / rho
let m1_zero_h = m1_h_zero - 0.6 * lu / rho
let m1_zero_l = m1_l_zero + 0.6 * lu / rho
let band_up = m1_h_up - m1_l_up
let band_zero = m1_h_zero - m1_l_zero
let band_down = m1_h_down - m1_l_down
let band_nominal = 1.2 * lu / rho
let m0_k0_rho = m0_k0 * rho
let m1_k0_rho_h = m1_k0_h * rho
let m1_k0_rho_l = m1_k0_l * rho
let pins = vecmax(pinned)
set last0_text = "$&cs_last0"

* TAP SETTLING AFTER RELEASE
* Clocks from each rst release until the two-clock mean span stays within 1% of its value
* before the searches, since the code toggles and loads the taps a little differently each way.
linearize v(xtaps.vk0h) v(xtaps.vk0l) v(gbph) v(gbnh) v(gbpl) v(gbnl)
let tclk = $&cs_tclk
let tfirst = $&cs_tfirst
let grid = $&cs_tgrid
let perclk = floor(tclk / grid + 0.5)
let spans = v(xtaps.vk0h) - v(xtaps.vk0l)
let settles = vector(2) * 0
let release = 0
while release lt 2
  let first = 3
  let upto = $&cs_nsettle
  if release eq 1
    let first = $&cs_last0 + 4
    let upto = $&cs_start1
  end
  let final = 0
  let m = upto - 6
  while m lt upto
    let final = final + spans[floor((tfirst + m * tclk - 0.1n) / grid)] / 6
    let m = m + 1
  end
  let m = first + 1
  while m lt upto
    let k = floor((tfirst + m * tclk - 0.1n) / grid)
    let pair = (spans[k] + spans[k - perclk]) / 2
    if abs(pair - final) gt 0.01 * abs(final)
      let settles[release] = m - first + 1
    end
    let m = m + 1
  end
  let release = release + 1
end
let settle0 = settles[0]
let settle1 = settles[1]
set settle0_text = "$&settle0"
set settle1_text = "$&settle1"

* SHIFT SETTLING
* For every search clock and each comparator that decides in it, the last moment after the
* falling edge at which pair B's differential gate voltage, as a fraction of the divider span,
* is more than 1% of a loop unit from its value at the rising edge. The fraction leaves out the
* transfer's sawtooth, which is the same every clock.
let tolerance = 0.01 / 1.6
let shift_ns = 0
let m = $&cs_nsettle
while m lt $&cs_nclk
  let kf = floor((tfirst + (m - 0.5) * tclk) / grid) + 1
  let kr = floor((tfirst + m * tclk) / grid)
  let count = kr - kf + 1
  let index = vector(count) + 1
  let side = 0
  while side lt 2
    let wave = (v(gbph)[kf,kr] - v(gbnh)[kf,kr]) / spans[kf,kr]
    if side eq 1
      let wave = (v(gbpl)[kf,kr] - v(gbnl)[kf,kr]) / spans[kf,kr]
    end
    let latest = vecmax((abs(wave - wave[count - 1]) gt tolerance) * index) * grid * 1e9
    if m gt $last0_text
      if latest gt shift_ns
        let shift_ns = latest
      end
    else
      if side eq 0
        if latest gt shift_ns
          let shift_ns = latest
        end
      end
    end
    let side = side + 1
  end
  let m = m + 1
  if m eq $last0_text + 1
    let m = $&cs_start1
  end
end
let shift_lead_ns = tclk * 0.5e9 - shift_ns
set shift_text = "$&shift_ns"
set shift_lead_text = "$&shift_lead_ns"
setplot $run

echo "runit_ohm = $&ohm"
echo "cunit_pf = $&cunit_pf"
echo "rho = $&rho"
echo "span_mv = $&span_mv"
echo "taps65_mv = $&taps65"
echo "taps30_mv = $&taps30"
echo "taps20_mv = $&taps20"
echo "tap_settle_clk = $settle0_text"
echo "tap_settle_mode1_clk = $settle1_text"
echo "transfer_open_ns = $&open_ns"
echo "transfer_shut_ns = $&shut_ns"
echo "transfer_lead_ns = $&lead_ns"
echo "shift_settle_ns = $shift_text"
echo "shift_lead_ns = $shift_lead_text"
echo "setup_misses = $&misses"
echo "pinned_searches = $&pins"
echo "m0_h_up_mv = $&m0_h_up"
echo "m0_h_down_mv = $&m0_h_down"
echo "m0_k0 = $&m0_k0"
echo "m0_k0_rho = $&m0_k0_rho"
echo "m0_offset_mv = $&m0_offset"
echo "m1_h_up_mv = $&m1_h_up"
echo "m1_h_zero_mv = $&m1_h_zero"
echo "m1_h_down_mv = $&m1_h_down"
echo "m1_l_up_mv = $&m1_l_up"
echo "m1_l_zero_mv = $&m1_l_zero"
echo "m1_l_down_mv = $&m1_l_down"
echo "m1_k0_h = $&m1_k0_h"
echo "m1_k0_l = $&m1_k0_l"
echo "m1_k0_rho_h = $&m1_k0_rho_h"
echo "m1_k0_rho_l = $&m1_k0_rho_l"
echo "m1_vth_h_mv = $&m1_vth_h"
echo "m1_vth_l_mv = $&m1_vth_l"
echo "m1_offset_h_mv = $&m1_offset_h"
echo "m1_offset_l_mv = $&m1_offset_l"
echo "m1_zero_h_mv = $&m1_zero_h"
echo "m1_zero_l_mv = $&m1_zero_l"
echo "band_up_mv = $&band_up"
echo "band_zero_mv = $&band_zero"
echo "band_down_mv = $&band_down"
echo "band_nominal_mv = $&band_nominal"
echo "supply_mode0_ua = $&supply0_ua"
echo "supply_mode1_ua = $&supply1_ua"
rusage all
.endc

.end
