comp_k0: comparator threshold shift from the direct path, with d toggling at 1 and 0.5 per clock
.include circuits/wires.spice

.param tclk=7.8125n
.param tstep={tclk/32}
.param tfirst={4*tstep}
.param amp=0.1
.param nsettle=30
.param nphase=40
.param vk0=0.042 span=0.01
.param tpattern={tfirst+(nsettle-1.5)*tclk}
.param ngap=4
.param t1={tfirst+(nsettle-0.5)*tclk}
.param t2={t1+nphase*tclk}
.param t3={t2+ngap*tclk}
.param t4={t3+nphase*tclk}
.param t5={t4+ngap*tclk}
.param t6={t5+2*nphase*tclk}
.param t7={t6+ngap*tclk}
.param t8={t7+2*nphase*tclk}
.param tstop={t8+2*tclk}
.csparam cs_tclk={tclk} cs_tstep={tstep} cs_tfirst={tfirst} cs_tstop={tstop} cs_vdd={vdd}
.csparam cs_t1={t1} cs_t2={t2} cs_t3={t3} cs_t4={t4} cs_t5={t5} cs_t6={t6} cs_t7={t7} cs_t8={t8}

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
* plus an offset that ramps slowly through one threshold in each phase. A first short run finds
* the settled taps, and the ramps then span vk0 +- span around the expected thresholds, with amp
* 15 mV above vk0 so the preamplifier carries little of one clock into the next. Until then v2 is
* zero and d toggles by itself. Every step falls on a falling clock edge, half a period before the
* decision that uses it.
vp1 p1 0 pulse(-1 1 {tfirst+0.5*tclk-50p} 100p 100p {tclk-100p} {2*tclk})
vp2 p2 0 pulse(-1 1 {tfirst+0.5*tclk-50p} 100p 100p {2*tclk-100p} {4*tclk})
vsel sel 0 pwl(0 1 {t4} 1 {t4+100p} 0)
vgate gate 0 pwl(0 0 {tpattern} 0 {tpattern+100p} 1)
voff off 0 pwl(0 0 {tpattern} 0 {tpattern+100p} {amp+vk0-span} {t1} {amp+vk0-span} {t2} {amp+vk0+span}
+ {t2+100p} {-amp-vk0+span} {t3} {-amp-vk0+span} {t4} {-amp-vk0-span}
+ {t4+100p} {amp-vk0-span} {t5} {amp-vk0-span} {t6} {amp-vk0+span}
+ {t6+100p} {vk0-amp+span} {t7} {vk0-amp+span} {t8} {vk0-amp-span})
bpat pat 0 v = v(gate)*(v(sel)*v(p1) + (1 - v(sel))*v(p2))
binp inps 0 v = {vicm} + ({amp}*v(pat) + v(off))/2
binn inns 0 v = {vicm} - ({amp}*v(pat) + v(off))/2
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

.options method=gear reltol=1e-4 gshunt=1e-12

.control
set num_threads=1

* SETTLED TAPS AND TRANSFER WINDOW
save v(xcomp.vk0h) v(xcomp.vk0l) v(xcomp.phtran) v(clk)
tran $&cs_tstep $&cs_t1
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
let span = 0.08 * final + 0.007
let amp_new = final + 0.015
set vk0_value = "$&final"
set span_value = "$&span"
set amp_value = "$&amp_new"
let taps_mv = final * 1000
set settle_value = "$&settle"
set taps_value = "$&taps_mv"
alterparam vk0 = $vk0_value
alterparam span = $span_value
alterparam amp = $amp_value
reset

* THRESHOLD RUN
save v(inp) v(inn) v(bit) v(pat) i(vrunit) i(vcunit)
tran $&cs_tstep $&cs_tstop
meas tran runit_amp find i(vrunit) at=0.5u
meas tran camp find i(vcunit) at=0.5u
let ohm = 0.1 / abs(runit_amp)
let cunit_pf = abs(camp) * 1e6
let rho = (ohm / 150.0) * (cunit_pf / 5.0)
set ohm_value = "$&ohm"
set cunit_value = "$&cunit_pf"
set rho_value = "$&rho"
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

* THRESHOLDS
* In each phase the first decision that leaves the pattern marks the threshold, halfway between
* its input and that of the last clock of the same kind. d of the clock before says which one.
let starts = vector(4)
let stops = vector(4)
let periods = vector(4)
let starts[0] = floor(($&cs_t1 - $&cs_tfirst) / $&cs_tclk) + 4
let stops[0] = floor(($&cs_t2 - $&cs_tfirst) / $&cs_tclk)
let starts[1] = floor(($&cs_t3 - $&cs_tfirst) / $&cs_tclk) + 4
let stops[1] = floor(($&cs_t4 - $&cs_tfirst) / $&cs_tclk)
let starts[2] = floor(($&cs_t5 - $&cs_tfirst) / $&cs_tclk) + 4
let stops[2] = floor(($&cs_t6 - $&cs_tfirst) / $&cs_tclk)
let starts[3] = floor(($&cs_t7 - $&cs_tfirst) / $&cs_tclk) + 4
let stops[3] = floor(($&cs_t8 - $&cs_tfirst) / $&cs_tclk)
let periods[0] = 2
let periods[1] = 2
let periods[2] = 4
let periods[3] = 4
let thresholds = vector(4)
let previous = vector(4)
let found = vector(4)
let phase = 0
while phase lt 4
  let found[phase] = 0
  let n = starts[phase]
  while n lt stops[phase]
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

* FIGURES
* k0 is the shift over the nominal loop unit at v2, I1 T^2 / (C1 R2 C2) = 30.05 mV, which is how
* the loop model scales v2. A direct path that tracks T/(RC) keeps k0 times rho constant.
let rho = $rho_value
echo "runit_ohm = $ohm_value"
echo "cunit_pf = $cunit_value"

let ok = found[0] * found[1] * found[2] * found[3]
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
  echo "comp_k0 failed: a phase ended without leaving its pattern"
end
.endc

.end
