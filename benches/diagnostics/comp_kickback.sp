comp_kickback: comparator kickback into v2 and decision time near the threshold
.include circuits/wires.spice

.param tclk=7.8125n
.param tfirst={tclk/8}
.param nclk=52
.param vk0=0.039 over=0.002
.param rsource=1k csource=200f
.param tstop={tfirst+(nclk+0.5)*tclk}
.csparam cs_tclk={tclk} cs_tfirst={tfirst} cs_nclk={nclk} cs_vdd={vdd} cs_tstop={tstop}

* SUPPLY, REFERENCE AND BIAS BLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u

* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tfirst+2.5*tclk} {vdd} {tfirst+2.5*tclk+100p} 0)
rrst rsts rst 50

* V2 SOURCE
* Until clock 32 the input follows d, so the direct path moves the threshold by the tap voltage
* and the input stays 2 mV past it, for the decision time. Then v2 is held at zero, d toggles by
* itself, and whatever moves the inputs is kickback. The source stands in for OTA2's output,
* the same for every comparator compared here, so only differences between runs mean anything.
vpat pat 0 pulse(-1 1 {tfirst+0.5*tclk-50p} 100p 100p {tclk-100p} {2*tclk})
vgate gate 0 pwl(0 1 {tfirst+31.5*tclk} 1 {tfirst+31.5*tclk+100p} 0)
binp inps 0 v = {vicm} + v(gate)*v(pat)*({vk0}+{over})/2
binn inns 0 v = {vicm} - v(gate)*v(pat)*({vk0}+{over})/2
rinp inps inp {rsource}
rinn inns inn {rsource}
cinp inp 0 {csource}
cinn inn 0 {csource}

* DEVICE UNDER TEST
xcomp inp inn clk rst ipre ik0 bit dp dn vdd vss comparator
xdac1 dp dn dac1p dac1n vbdac1 vdd vss dac
xdac2 dp dn dac2p dac2n vbdac2 vdd vss dac
vdac1p dac1p 0 0.4
vdac1n dac1n 0 0.4
vdac2p dac2p 0 0.4
vdac2n dac2n 0 0.4
cbit bit 0 20f
xwires vss vss vss vss vss vss inp inn vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

.options method=gear reltol=1e-4 gshunt=1e-12

.control
set num_threads=1
save v(inp) v(inn) v(inps) v(inns) v(clk) v(xcomp.q) v(xcomp.qb) i(vdd)
tran 5p $&cs_tstop

* DECISION TIME
* Rising clock edge to the SR latch output that changes, mean over clocks 16 to 31
let half = $&cs_vdd / 2
let tstart = $&cs_tfirst + 15.5 * $&cs_tclk
let total = 0
let n = 0
while n lt 16
  let edge = tstart + (n + 0.25) * $&cs_tclk
  meas tran trise when v(clk)=$&half rise=1 td=$&edge
  meas tran tq when v(xcomp.q)=$&half cross=1 td=$&trise
  meas tran tqb when v(xcomp.qb)=$&half cross=1 td=$&trise
  let first = tq
  if tqb lt tq
    let first = tqb
  end
  let total = total + (first - trise)
  let n = n + 1
end
let decision_ps = total / 16 * 1e12
echo "decision_ps = $&decision_ps"

* KICKBACK
* Peak of the input disturbance, differential and common mode, over the last 16 clocks
linearize v(inp) v(inn) v(inps) v(inns) v(clk) v(xcomp.q) v(xcomp.qb) i(vdd)
let tstart = $&cs_tfirst + ($&cs_nclk - 16) * $&cs_tclk
let k0 = floor((tstart - time[0]) / (time[1] - time[0]))
let kend = length(time) - 1
let dif = (v(inp) - v(inn)) - (v(inps) - v(inns))
let com = (v(inp) + v(inn) - v(inps) - v(inns)) / 2
let kick_diff_mv = vecmax(abs(dif[k0,kend])) * 1000
let kick_cm_mv = vecmax(abs(com[k0,kend])) * 1000
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"

let supply_ua = -mean(i(vdd)[k0,kend]) * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
