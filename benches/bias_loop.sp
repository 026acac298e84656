Bias reference loop and DAC copy servo margins
.include circuits/wires.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref vrefsrc 0 dc {vref} ac 1
rvref vrefsrc vref 50

* BIAS BLOCK AND LOADS
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
rik0 ik0 0 24k $ the comparator's tap hold at the operating point
rdp vdd dp 100
rdn dn 0 100
xdac1 dp dn out1p out1n vbdac1 vdd 0 dac
xdac2 dp dn out2p out2n vbdac2 vdd 0 dac
xdac2fixed out2p out2n vbdac2 vdd 0 dac_fixed
vout1p out1p 0 0.4
vout1n out1n 0 0.4
vout2p out2p 0 0.4
vout2n out2n 0 0.4
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload3 ipre ipre vdd vdd sg13_lv_pmos w=4u l=0.5u
xwires out1p out1n 0 0 out2p out2n 0 0 vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref 0 0 0 wires

* SERVO REFERENCE DRIVE
* The 0.4 V tap is driven through a large capacitor so that both servo loops see a test signal at their reference input.
vservo servo 0 dc 0 ac 0
cservo servo xbias.vgref 1

.control
set num_threads=1
op
ac dec 40 100 10g

* Both amplifiers compare a reference with the loop output, and each follows with unity feedback,
* so the loop gain is H/(1-H) with H the closed-loop response from reference to output.
let main = v(xbias.rtop) / v(vref)
let loopmain = main / (1 - main)
let gainmain = mag(loopmain)
let marginmain = 180 + 180 / pi * cph(loopmain)
let fmhz = frequency / 1e6
meas ac ugf_mhz find fmhz when gainmain=1 fall=1
meas ac pm_deg find marginmain when gainmain=1 fall=1

alter vref acmag = 0
alter vservo acmag = 1
ac dec 40 100 10g
let fmhz = frequency / 1e6

let copy1 = v(xbias.copyout1) / v(xbias.vgref)
let loopcopy1 = copy1 / (1 - copy1)
let gaincopy1 = mag(loopcopy1)
let margincopy1 = 180 + 180 / pi * cph(loopcopy1)
meas ac ugf_dac1_mhz find fmhz when gaincopy1=1 fall=1
meas ac pm_dac1_deg find margincopy1 when gaincopy1=1 fall=1

let copy2 = v(xbias.copyout2) / v(xbias.vgref)
let loopcopy2 = copy2 / (1 - copy2)
let gaincopy2 = mag(loopcopy2)
let margincopy2 = 180 + 180 / pi * cph(loopcopy2)
meas ac ugf_dac2_mhz find fmhz when gaincopy2=1 fall=1
meas ac pm_dac2_deg find margincopy2 when gaincopy2=1 fall=1
.endc

.end
