comp_k0: comparator threshold shift from the direct path, with d toggling at 1 and 0.5 per clock
.include circuits/wires.spice

.param tclk=7.8125n
.param tstep={tclk/32}
.param tfirst={4*tstep}
.param nsettle=30
.param ngap=4
.param ncoarse=14 wide=0.028
.param nphase=20 span=0.006
.param vk0=0.042 amp=0.057
.param te=100p
.param tpattern={tfirst+(nsettle-1.5)*tclk}
.param thold={ngap*tclk}
.param ta={tpattern}
.param tb={ta+(ngap+ncoarse)*tclk}
.param tc={tb+(ngap+ncoarse)*tclk}
.param t0={tc+tclk}
.param t1={t0+(ngap+nphase)*tclk}
.param t2={t1+(ngap+nphase)*tclk}
.param t3={t2+(ngap+2*nphase)*tclk}
.param t4={t3+(ngap+2*nphase)*tclk}
.param tstop={t4+tclk}
.csparam cs_tclk={tclk} cs_tstep={tstep} cs_tfirst={tfirst} cs_tstop={tstop} cs_vdd={vdd}
.csparam cs_ngap={ngap} cs_ncoarse={ncoarse} cs_nphase={nphase}
.csparam cs_ta={ta} cs_tb={tb} cs_tc={tc} cs_t0={t0} cs_t1={t1} cs_t2={t2} cs_t3={t3}
.csparam cs_taps_done={tpattern-0.25*tclk} cs_coarse_done={tc+0.6*tclk}

* SUPPLY, REFERENCE AND BIAS BLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u

* CLOCK AND RESET
* Rising edges at tfirst + n tclk; rst falls in the low phase before edge 3.
vclk clks 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tfirst+2.5*tclk} {vdd} {tfirst+2.5*tclk+100p} 0)
rrst rsts rst 50

* INPUT PATTERN
* v2 is a pattern of +-amp that forces d to toggle every clock (p1) or every other clock (p2),
* plus an offset that ramps slowly through one threshold in each phase. Until the taps have
* settled v2 is zero and d toggles by itself. A coarse pass with d toggling every clock then ramps
* +-wide about the thresholds that the settled taps predict, and a fine pass ramps +-span about
* the thresholds that the coarse pass found. Each phase holds its first value for ngap clocks.
* The simulation stops twice, after the taps settle and after the coarse pass, and the control
* section sets vamp, vhigh and vlow before it resumes. The phase windows keep those sources out
* of v2 at both stops. Every step falls on a falling clock edge, half a period before the
* decision that uses it.
vamp amp 0 {amp}
vhigh high 0 {vk0}
vlow low 0 {-vk0}
vp1 p1 0 pulse(-1 1 {tfirst+0.5*tclk-50p} 100p 100p {tclk-100p} {2*tclk})
vp2 p2 0 pulse(-1 1 {tfirst+0.5*tclk-50p} 100p 100p {2*tclk-100p} {4*tclk})
vsel sel 0 pwl(0 1 {t2} 1 {t2+te} 0)
vgate gate 0 pwl(0 0 {ta} 0 {ta+te} 1)
vsign sign 0 pwl(0 0 {ta} 0 {ta+te} 1 {tb} 1 {tb+te} -1 {t0} -1 {t0+te} 1 {t1} 1 {t1+te} -1
+ {t2} -1 {t2+te} 1 {t3} 1 {t3+te} -1)
vwhigh whigh 0 pwl(0 0 {ta} 0 {ta+te} 1 {tb} 1 {tb+te} 0 {t0} 0 {t0+te} 1 {t1} 1 {t1+te} 0
+ {t3} 0 {t3+te} 1)
vwlow wlow 0 pwl(0 0 {tb} 0 {tb+te} 1 {tc} 1 {tc+te} 0 {t1} 0 {t1+te} 1 {t3} 1 {t3+te} 0)
vscale scale 0 pwl(0 0 {ta} 0 {ta+te} {wide} {t0} {wide} {t0+te} {span})
vramp ramp 0 pwl(0 -1 {ta+thold} -1 {tb} 1 {tb+thold} 1 {tc} -1 {t0+thold} -1 {t1} 1 {t1+thold} 1
+ {t2} -1 {t2+thold} -1 {t3} 1 {t3+thold} 1 {t4} -1)
bpat pat 0 v = v(gate)*(v(sel)*v(p1) + (1 - v(sel))*v(p2))
boff off 0 v = v(sign)*v(amp) + v(whigh)*v(high) + v(wlow)*v(low) + v(scale)*v(ramp)
binp inps 0 v = {vicm} + (v(amp)*v(pat) + v(off))/2
binn inns 0 v = {vicm} - (v(amp)*v(pat) + v(off))/2
rinp inps inp 50
rinn inns inn 50

* DEVICE UNDER TEST
xcomp inp inn clk rst ipre ik0 bit dp dn vdd vss comparator
xdac1 dp dn dac1p dac1n vbdac1 vdd vss dac
xdac2 dp dn dac2p dac2n vbdac2 vdd vss dac
vdac1p dac1p 0 0.4
vdac1n dac1n 0 0.4
vdac2p dac2p 0 0.4
vdac2n dac2n 0 0.4
cbit bit 0 20f

* ROUTES
xwires vss vss vss vss vss vss inp inn vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

* RC OF THE CORNER
* One rsil unit of R1 and one cmim unit of C1; their product over the tt values is rho.
vrunit runit 0 0.1
xrunit runit 0 vss rsil w=1u l=20.545u
vcunit cunit 0 pwl(0 0 1u 1)
xcunit cunit 0 cap_cmim w=57.68u l=57.68u

* KLU takes a third off the run time with the same figures (tt: k0 1.3452 and 1.3302 with the
* default solver and with KLU).
.options method=gear reltol=1e-4 gshunt=1e-12 klu

.control
set num_threads=1
save v(xcomp.vk0h) v(xcomp.vk0l) v(xcomp.phtran) v(clk) v(inp) v(inn) v(bit) v(pat) i(vrunit) i(vcunit)
stop when time > $&cs_taps_done
tran $&cs_tstep $&cs_tstop
set run = $curplot

* SETTLED TAPS AND TRANSFER WINDOW
let half = $&cs_vdd / 2
let after = $&cs_tfirst + 20.4 * $&cs_tclk
meas tran window_fall when v(clk)=$&half fall=1 td=$&after
meas tran window_open when v(xcomp.phtran)=$&half rise=1 td=$&after
meas tran window_shut when v(xcomp.phtran)=$&half fall=1 td=$&after
let open_ns = (window_open - window_fall) * 1e9
let shut_ns = (window_shut - window_fall) * 1e9
let before_ns = $&cs_tclk * 0.5e9 - shut_ns
set window_value = "$&open_ns"
set shut_value = "$&shut_ns"
set before_value = "$&before_ns"
linearize v(xcomp.vk0h) v(xcomp.vk0l)
let taps = v(xcomp.vk0h) - v(xcomp.vk0l)
let final = 0
let n = 21
while n lt 29
  let final = final + taps[4 + 32 * n] / 8
  let n = n + 1
end
* Two-clock means, because d toggles and pair B loads the taps a little differently each way.
let settle = 0
let n = 4
while n lt 29
  let pair = (taps[4 + 32 * n] + taps[4 + 32 * (n - 1)]) / 2
  if abs(pair - final) gt 0.01 * abs(final)
    let settle = n - 2
  end
  let n = n + 1
end
let amp_new = final + 0.015
let low_new = -final
let taps_mv = final * 1000
set settle_value = "$&settle"
set taps_value = "$&taps_mv"
set vk0_value = "$&final"
set amp_value = "$&amp_new"
set low_value = "$&low_new"
setplot $run
delete all
alter vamp dc = $amp_value
alter vhigh dc = $vk0_value
alter vlow dc = $low_value
stop when time > $&cs_coarse_done
resume

* DECISIONS
* The same steps read the coarse pass at the second stop and every phase at the end.
* vin is v2 at each rising edge, want the pattern's sign and dec the retimed bit.
set pass = 0
while 1
  setplot $run
  if $pass eq 1
    meas tran runit_amp find i(vrunit) at=0.5u
    meas tran camp find i(vcunit) at=0.5u
    let ohm = 0.1 / abs(runit_amp)
    let cunit_pf = abs(camp) * 1e6
    let rho = (ohm / 150.0) * (cunit_pf / 5.0)
    set ohm_value = "$&ohm"
    set cunit_value = "$&cunit_pf"
    set rho_value = "$&rho"
  end
  linearize v(inp) v(inn) v(bit) v(pat)
  let v2 = v(inp) - v(inn)
  let pattern = v(pat)
  let bits = v(bit) gt ($&cs_vdd / 2)
  let nclk = floor(($&cs_tstop - $&cs_tfirst) / $&cs_tclk) - 1
  let dec = vector(nclk)
  let vin = vector(nclk)
  let want = vector(nclk)
  let n = 0
  while n lt nclk
    let k = 4 + 32 * n
    let vin[n] = v2[k]
    let want[n] = pattern[k] gt 0
    let dec[n] = bits[k + 28]
    let n = n + 1
  end

  * PHASES
  * Phase m starts at a falling edge, so its first decision is at edge m + 0.5 after tfirst.
  * Coarse: 0 after d = 1, 1 after d = 0. Fine: 0 and 1 toggling every clock, 2 after d = 0
  * and 3 after d = 1 toggling every other clock.
  let starts = vector(4)
  let lengths = vector(4)
  let periods = vector(4)
  if $pass eq 0
    let count = 2
    let starts[0] = ($&cs_ta - $&cs_tfirst) / $&cs_tclk + 0.5
    let starts[1] = ($&cs_tb - $&cs_tfirst) / $&cs_tclk + 0.5
    let lengths[0] = $&cs_ncoarse
    let lengths[1] = $&cs_ncoarse
    let periods[0] = 2
    let periods[1] = 2
  else
    let count = 4
    let starts[0] = ($&cs_t0 - $&cs_tfirst) / $&cs_tclk + 0.5
    let starts[1] = ($&cs_t1 - $&cs_tfirst) / $&cs_tclk + 0.5
    let starts[2] = ($&cs_t2 - $&cs_tfirst) / $&cs_tclk + 0.5
    let starts[3] = ($&cs_t3 - $&cs_tfirst) / $&cs_tclk + 0.5
    let lengths[0] = $&cs_nphase
    let lengths[1] = $&cs_nphase
    let lengths[2] = 2 * $&cs_nphase
    let lengths[3] = 2 * $&cs_nphase
    let periods[0] = 2
    let periods[1] = 2
    let periods[2] = 4
    let periods[3] = 4
  end

  * THRESHOLDS
  * In each phase the first decision that leaves the pattern marks the threshold, halfway between
  * its input and that of the last clock of the same kind. d of the clock before says which one.
  * A decision that leaves the pattern while the first value is held puts the threshold before
  * the ramp.
  let thresholds = vector(4) * 0
  let previous = vector(4) * 0
  let found = vector(4) * 0
  let early = vector(4) * 0
  let phase = 0
  while phase lt count
    let first = floor(starts[phase] + 0.01)
    let n = first + 2
    while n lt first + $&cs_ngap
      if dec[n] ne want[n]
        let early[phase] = 1
      end
      let n = n + 1
    end
    let n = first + $&cs_ngap
    while n lt first + $&cs_ngap + lengths[phase]
      if found[phase] eq 0
        if dec[n] ne want[n]
          let thresholds[phase] = 500 * (vin[n] + vin[n - periods[phase]])
          let previous[phase] = dec[n - 1]
          let found[phase] = 1
        end
      end
      let n = n + 1
    end
    let phase = phase + 1
  end

  if $pass eq 1
    break
  end

  * FINE CENTRES
  * Where the coarse pass found nothing the fine pass keeps the predicted thresholds, and the
  * figures below report the failure.
  let coarse_ok = found[0] * found[1] * (1 - early[0]) * (1 - early[1]) * previous[0] * (1 - previous[1])
  set coarse_value = "$&coarse_ok"
  if coarse_ok eq 1
    let high_new = thresholds[0] / 1000
    let low_new = thresholds[1] / 1000
  else
    let high_new = $vk0_value
    let low_new = -$vk0_value
  end
  set high_value = "$&high_new"
  set low_value = "$&low_new"
  setplot $run
  delete all
  alter vhigh dc = $high_value
  alter vlow dc = $low_value
  resume
  set pass = 1
end

let rho = $rho_value
echo "runit_ohm = $ohm_value"
echo "cunit_pf = $cunit_value"

* FIGURES
* k0 is the shift over the nominal loop unit at v2, I1 T^2 / (C1 R2 C2) = 30.05 mV, which is how
* the loop model scales v2. A direct path that tracks T/(RC) keeps k0 times rho constant.
let ok = found[0] * found[1] * found[2] * found[3] * (1 - early[0]) * (1 - early[1]) * (1 - early[2]) * (1 - early[3])
if $coarse_value eq 0
  echo "comp_k0 failed: a threshold lies more than the coarse ramp away from the settled taps"
else
  if ok eq 1
    let order = previous[0] * (1 - previous[1]) * (1 - previous[2]) * previous[3]
    if order eq 1
      let vk0_full = (thresholds[0] - thresholds[1]) / 2
      let vk0_half = (thresholds[3] - thresholds[2]) / 2
      let offset_full = (thresholds[0] + thresholds[1]) / 2
      let offset_half = (thresholds[3] + thresholds[2]) / 2
      let k0_full = vk0_full / 30.05
      let k0_half = vk0_half / 30.05
      let k0_rho_full = k0_full * rho
      let k0_rho_half = k0_half * rho
      echo "rho = $rho_value"
      echo "taps_mv = $taps_value"
      echo "tap_settle_clk = $settle_value"
      echo "transfer_open_ns = $window_value"
      echo "transfer_shut_ns = $shut_value"
      echo "transfer_lead_ns = $before_value"
      echo "vk0_mv = $&vk0_full"
      echo "vk0_mv = $&vk0_half"
      echo "k0 = $&k0_full"
      echo "k0 = $&k0_half"
      echo "k0_rho = $&k0_rho_full"
      echo "k0_rho = $&k0_rho_half"
      echo "offset_mv = $&offset_full"
      echo "offset_mv = $&offset_half"
    else
      echo "comp_k0 failed: a threshold was found after the wrong decision"
    end
  else
    * A fine phase that missed its threshold falls back on the coarse pass, whose 4 mV steps
    * still show an offset or k0 far outside its row.
    echo "comp_k0: a fine phase ended without leaving its pattern, figures from the coarse pass"
    let vk0_coarse = ($high_value - $low_value) * 500
    let offset_coarse = ($high_value + $low_value) * 500
    let k0_coarse = vk0_coarse / 30.05
    let k0_rho_coarse = k0_coarse * rho
    echo "rho = $rho_value"
    echo "taps_mv = $taps_value"
    echo "tap_settle_clk = $settle_value"
    echo "transfer_open_ns = $window_value"
    echo "transfer_shut_ns = $shut_value"
    echo "transfer_lead_ns = $before_value"
    echo "vk0_mv = $&vk0_coarse"
    echo "k0 = $&k0_coarse"
    echo "k0_rho = $&k0_rho_coarse"
    echo "offset_mv = $&offset_coarse"
  end
end
.endc

.end
