int1_noise: integrator1 input-referred noise with R1 and DAC1
.include circuits/wires.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* INPUT SOURCES
vsourcep sourcep 0 dc {vicm} ac 0.5
vsourcen sourcen 0 dc {vicm} ac -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* STATIC CONTROLS
vdp dp 0 {vdd}
vdn dn 0 0
vrst rst 0 0
vrstcomp rstcomp 0 {vdd}
vclk clocksource 0 0
rclk clocksource clk 50

* BLOCKS
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
xdac1 dp dn vgp vgn vbdac1 vdd 0 dac
xint1 inp inn vgp vgn vgp vgn outp outn cm1 cm1 vref ibias1 rst vdd 0 integrator1
xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac
xdac2fixed vg2p vg2n vbdac2 vdd 0 dac_fixed
xint2 outp outn vg2p vg2n vg2p vg2n out2p out2n cm2 cm2 vref ibias2 rst vdd 0 integrator2
xcomp out2p out2n clk rstcomp ipre ik0 bit dcomp ncomp vdd 0 comparator
* ROUTES
xwires vgp vgn outp outn vg2p vg2n out2p out2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk 0 wires

* DC SERVOS
* The integrators have no DC feedback with the DAC held, so an ideal noiseless servo with a
* 10^4 s time constant supplies the DAC imbalance. At 1 kHz it carries about 1% of the
* capacitor current, and it scales signal and noise alike.
eservo1 servo1 0 outp outn 1
rservo1 servo1 filter1 1 noisy=0
cservo1 filter1 0 1e4
gservo1p vgp 0 filter1 0 0.01
gservo1n 0 vgn filter1 0 0.01
eservo2 servo2 0 out2p out2n 1
rservo2 servo2 filter2 1 noisy=0
cservo2 filter2 0 1e4
gservo2p vg2p 0 filter2 0 0.01
gservo2n 0 vg2n filter2 0 0.01

.nodeset v(vgp)=0.4 v(vgn)=0.4 v(outp)=0.6 v(outn)=0.6 v(cm1)=0.45
.nodeset v(vg2p)=0.4 v(vg2n)=0.4 v(out2p)=0.6 v(out2n)=0.6 v(cm2)=0.45
.nodeset v(xint1.tail)=0.87 v(xint1.firstp)=0.42 v(xint1.firstn)=0.42 v(xint1.sense)=0.6
.nodeset v(xint2.tail)=0.87 v(xint2.firstp)=0.42 v(xint2.firstn)=0.42 v(xint2.sense)=0.6

* The figure is a .noise estimate: output noise across outp/outn divided by the
* differential input-to-output gain at each frequency, integrated from 1 kHz to 1 MHz.
.control
set num_threads=1
op
ac dec 50 1e3 1e6
let gain = mag(v(outp)-v(outn))
noise v(outp,outn) vsourcep dec 50 1e3 1e6
setplot noise1
let inputdensity = (onoise_spectrum/ac1.gain)^2
let bins = length(inputdensity)
let total = 0
let k = 1
while k < bins
  let total = total+0.5*(inputdensity[k]+inputdensity[k-1])*real(frequency[k]-frequency[k-1])
  let k = k+1
end
if total > 0
  let noiseuv = sqrt(total)*1e6
  echo "noise_uv = $&noiseuv"
else
  echo "input-referred noise: integration failed"
end
.endc

.end
