dac_halves: current of DAC1's half elements A and B, both steered to the same side
.include circuits/wires.spice

* SUPPLY, REFERENCE AND BIAS BLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xloadpre ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xloadk0 ik0 vss vss rsil w=0.5u l=1113u

* SWITCH DRIVES
vdp dps 0 {vdd}
rdp dps dp 50
vdn dns 0 0
rdn dns dn 50

* DAC1 HALVES AT THE VIRTUAL-GROUND VOLTAGE
xhalfa dp dn dap dan vbdac1 vdd vss dac_half
xhalfb dp dn dbp dbn vbdac1 vdd vss dac_half
vdap dap 0 0.4
vdan dan 0 0.4
vdbp dbp 0 0.4
vdbn dbn 0 0.4

* DAC2 LOAD ON ITS GATE LINE
xdac2a dp dn d2p d2n vbdac2 vdd vss dac_half
xdac2b dp dn d2p d2n vbdac2 vdd vss dac_half
xdac2fixed d2p d2n vbdac2 vdd vss dac_fixed
vd2p d2p 0 0.4
vd2n d2n 0 0.4

* ROUTES
xwires vss vss vss vss vss vss vss vss vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref vss vss vss wires

.options method=gear reltol=1e-4 gshunt=1e-12

.control
set num_threads=1
* The bias loops settle within a few microseconds; the currents are averaged over the last microsecond.
tran 10n 10u 0 10n
meas tran ia avg i(vdap) from=9u to=10u
meas tran ib avg i(vdbp) from=9u to=10u
let ia_ua = -ia * 1e6
let ib_ua = -ib * 1e6
if ia_ua lt 1
  echo "dac_halves failed: half A carries no current"
  quit 1
end
if ib_ua lt 1
  echo "dac_halves failed: half B carries no current"
  quit 1
end
let mismatch = 100 * (ia_ua - ib_ua) / ((ia_ua + ib_ua) / 2)
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "ab_mismatch_pct = $&mismatch"
.endc

.end
