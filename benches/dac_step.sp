clock edge to DAC current step, both directions

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

* CLOCK, 50 OHM WITH 100 PS EDGES
* rising edges at 3.90625 ns + k T, falling edges half a period later
Vclk clk_source 0 PULSE(0 {vdd} 3.90625n 100p 100p 3.80625n 7.8125n)
Rclk clk_source clk 50
Vrst rst 0 0

* COMPARATOR INPUT
* +-100 mV, toggled at each falling edge so every decision flips the DAC
Vcmpp cmp_p 0 PULSE({vicm - 0.05} {vicm + 0.05} 7.8125n 100p 100p 7.7125n 15.625n)
Vcmpn cmp_n 0 PULSE({vicm + 0.05} {vicm - 0.05} 7.8125n 100p 100p 7.7125n 15.625n)
Rcmpp cmp_p v2p 50
Rcmpn cmp_n v2n 50

* MODULATOR WITH THE LOOP OPEN AT THE COMPARATOR INPUT
Vinp inp_source 0 {vicm}
Rinp inp_source inp 50
Vinn inn_source 0 {vicm}
Rinn inn_source inn 50
Xbias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vdd 0 bias
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd 0 integrator1
Xint2 v1p v1n vg2p vg2n vg2p vg2n int2p int2n cm2 cm2 vref ibias2 rst vdd 0 integrator2
Xcmp v2p v2n clk rst ipre vk0h vk0l bit dp dn vdd 0 comparator
Cbit bit 0 20f

* DAC1 CURRENT PROBE
Vprobe vg1p dac1p 0
Xdac1 dp dn dac1p vg1n vbdac1 vdd 0 dac
Xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(vdd) i(Vprobe) v(bit)
tran 5p 110n

let half = v(vdd)[0] / 2
meas tran i_high MAX i(Vprobe) FROM=62.5n TO=109n
meas tran i_low MIN i(Vprobe) FROM=62.5n TO=109n
let rise50 = i_low + 0.5 * (i_high - i_low)
let rise90 = i_low + 0.9 * (i_high - i_low)
let fall50 = i_high - 0.5 * (i_high - i_low)
let fall90 = i_high - 0.9 * (i_high - i_low)

* two consecutive falling edges, one for each direction of the step
meas tran edge_a WHEN v(clk)=$&half FALL=9
meas tran edge_b WHEN v(clk)=$&half FALL=10
meas tran a50r WHEN i(Vprobe)=$&rise50 RISE=1 TD=$&edge_a
meas tran a50f WHEN i(Vprobe)=$&fall50 FALL=1 TD=$&edge_a
meas tran b50r WHEN i(Vprobe)=$&rise50 RISE=1 TD=$&edge_b
meas tran b50f WHEN i(Vprobe)=$&fall50 FALL=1 TD=$&edge_b
meas tran a90r WHEN i(Vprobe)=$&rise90 RISE=1 TD=$&edge_a
meas tran a90f WHEN i(Vprobe)=$&fall90 FALL=1 TD=$&edge_a
meas tran b90r WHEN i(Vprobe)=$&rise90 RISE=1 TD=$&edge_b
meas tran b90f WHEN i(Vprobe)=$&fall90 FALL=1 TD=$&edge_b

* each edge takes whichever direction comes first after it
let a50 = (a50r < a50f) ? a50r : a50f
let b50 = (b50r < b50f) ? b50r : b50f
let a90 = (a90r < a90f) ? a90r : a90f
let b90 = (b90r < b90f) ? b90r : b90f
let delay_a = (a90 - edge_a) * 1e9
let delay_b = (b90 - edge_b) * 1e9
let delay = (delay_a > delay_b) ? delay_a : delay_b
let half_a = (a50 - edge_a) * 1e9
let half_b = (b50 - edge_b) * 1e9
let dac50 = (half_a > half_b) ? half_a : half_b
let alpha = 0.5 + dac50 / 7.8125
let step_ua = (i_high - i_low) * 1e6
echo "step_ua = $&step_ua"
echo "delay_ns = $&delay"
echo "delay_a_ns = $&delay_a"
echo "delay_b_ns = $&delay_b"
echo "dac50_ns = $&dac50"
echo "alpha = $&alpha"
.endc
.end
