int_slew: integrator1 and integrator2 output slew in place, from a step at the OTA gates
.include circuits/wires.spice

.param step=0.6 edge=100p
.param tstep2=5n tstep1=13n tstop=21n

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vrefsource 0 {vref}
rreference vrefsource vref 50

* INPUT SOURCES
* Full scale on the input balances DAC1 held at d = 1, so integrator1 holds still after release.
vsourcep sourcep 0 {vicm+0.2}
vsourcen sourcen 0 {vicm-0.2}
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* STATIC CONTROLS
vdp dp 0 {vdd}
vdn dn 0 0
vrstcomp rstcomp 0 {vdd}
vclk clocksource 0 0
rclk clocksource clk 50

* RESETS
* Each integrator leaves reset 1 ns before its step, because DAC2 at d = 1 is not balanced and
* would walk integrator2 away from zero.
vrst1 rst1source 0 pwl(0 {vdd} {tstep1-1n} {vdd} {tstep1-0.9n} 0)
rrst1 rst1source rst1 50
vrst2 rst2source 0 pwl(0 {vdd} {tstep2-1n} {vdd} {tstep2-0.9n} 0)
rrst2 rst2source rst2 50

* GATE STEPS
* A 0.6 V step between the gates is many times the input pair's linear range, so the OTA runs at its current limits until the virtual grounds follow.
vstep1p gate1p vgp pwl(0 0 {tstep1} 0 {tstep1+edge} {step/2})
vstep1n gate1n vgn pwl(0 0 {tstep1} 0 {tstep1+edge} {-step/2})
rstep1p gate1p ginp 50
rstep1n gate1n ginn 50
vstep2p gate2p vg2p pwl(0 0 {tstep2} 0 {tstep2+edge} {step/2})
vstep2n gate2n vg2n pwl(0 0 {tstep2} 0 {tstep2+edge} {-step/2})
rstep2p gate2p gin2p 50
rstep2n gate2n gin2n 50

* BLOCKS
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
xdac1 dp dn vgp vgn vbdac1 vdd 0 dac
xint1 inp inn vgp vgn ginp ginn outp outn cm1 cm1 vref ibias1 rst1 vdd 0 integrator1
xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac
xdac2fixed vg2p vg2n vbdac2 vdd 0 dac_fixed
xint2 outp outn vg2p vg2n gin2p gin2n out2p out2n cm2 cm2 vref ibias2 rst2 vdd 0 integrator2
xcomp out2p out2n clk rstcomp ipre ik0 bit dcomp ncomp vdd 0 comparator
cbit bit 0 20f

* ROUTES
xwires vgp vgn outp outn vg2p vg2n out2p out2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst1 clk 0 wires
crst2 rst2 0 90f

.options method=gear reltol=1e-4 klu
.csparam cs_tstep1={tstep1} cs_tstep2={tstep2} cs_tstop={tstop} cs_edge={edge}

.control
set num_threads=1
save v(outp) v(outn) v(out2p) v(out2n)
tran 5p $&cs_tstop
if length(time) lt 100
  echo "int_slew failed: the transient did not run"
  quit 1
end

* RATES
* Differences over 50 ps of a 5 ps grid, so single time points cannot set the figure. The search
* starts 100 ps after each edge, because the gate step couples straight to the outputs during
* the edge and the bounce after it. Rates count in the direction of the step.
linearize v(outp) v(outn) v(out2p) v(out2n)
let out1 = v(outp) - v(outn)
let out2 = v(out2p) - v(out2n)
let points = length(time)
let rate1 = (out1[10,points-1] - out1[0,points-11]) / 50e-3
let rate2 = (out2[10,points-1] - out2[0,points-11]) / 50e-3
let start1 = floor($&cs_tstep1 / 5p)
let start2 = floor($&cs_tstep2 / 5p)
let first1 = floor(($&cs_tstep1 + $&cs_edge + 100p) / 5p)
let first2 = floor(($&cs_tstep2 + $&cs_edge + 100p) / 5p)
let slew1 = 0
let slew2 = 0
let k = first2
while k lt start1 - 10
  if rate2[k] gt slew2
    let slew2 = rate2[k]
  end
  let k = k + 1
end
let k = first1
while k lt points - 11
  if rate1[k] gt slew1
    let slew1 = rate1[k]
  end
  let k = k + 1
end
let swing1 = out1[points-1] - out1[start1]
let swing2 = out2[start1] - out2[start2]
echo "swing1_v = $&swing1"
echo "swing2_v = $&swing2"
echo "slew1_v_per_ns = $&slew1"
echo "slew2_v_per_ns = $&slew2"
.endc
.end
