int2_loop: integrator2 differential and common-mode loop gains in place
.include circuits/wires.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vreference vref 0 {vref}

* INPUT SOURCES
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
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
xint1 inp inn vgp vgn vgp vgn outp outn cm1 cm1 vref ibias1 rst vdd1 0 integrator1
xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac
xdac2fixed vg2p vg2n vbdac2 vdd 0 dac_fixed
xint2 outp outn vg2p vg2n ginp ginn out2p out2n cmo cmg vref ibias2 rst vdd2 0 integrator2
xcomp out2p out2n clk rstcomp ipre ik0 bit dcomp ncomp vdd 0 comparator
* The three-level quantizer puts a second comparator's pair A on v2. Its bias currents come
* from ideal sources, because the bias block has one ipre and one ik0 output.
xcompl out2p out2n clk rstcomp iprel ik0l bitl dcompl ncompl vdd 0 comparator
iiprel iprel 0 20u
iik0l vdd ik0l 10u
* ROUTES
xwires vgp vgn outp outn vg2p vg2n out2p out2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk 0 wires

* LOOP BREAKS
* Series voltage and shunt current injection at each break (Tian), both zero at DC.
vbreakp ginp vg2p dc 0 ac 0
vbreakn ginn vg2n dc 0 ac 0
ibreakp 0 ginp dc 0 ac 0
ibreakn 0 ginn dc 0 ac 0
vbreakc cmg cmo dc 0 ac 0
ibreakc 0 cmg dc 0 ac 0

* DC SERVOS
* The integrators have no DC feedback with the DAC held, so an ideal servo with a 10^4 s
* time constant supplies the DAC imbalance into the virtual grounds. It leaves the
* common mode of the virtual grounds to R and the DAC, as in the modulator. At 100 kHz, the
* lowest frequency swept, it carries about 10^-6 of the capacitor current.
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
.nodeset v(vg2p)=0.4 v(vg2n)=0.4 v(ginp)=0.4 v(ginn)=0.4 v(out2p)=0.6 v(out2n)=0.6 v(cmo)=0.45 v(cmg)=0.45
.nodeset v(xint1.tail)=0.87 v(xint1.firstp)=0.42 v(xint1.firstn)=0.42 v(xint1.sense)=0.6
.nodeset v(xint2.tail)=0.87 v(xint2.firstp)=0.42 v(xint2.firstn)=0.42 v(xint2.sense)=0.6

.control
set num_threads=1
op
let supply1 = -i(vsupply1)*1e3
let supply2 = -i(vsupply2)*1e3
let vgcm = (v(vg2p)+v(vg2n))/2
let outcm = (v(out2p)+v(out2n))/2
echo "operating point: integrator1 $&supply1 mA, integrator2 $&supply2 mA, vg2 cm $&vgcm V, output2 cm $&outcm V"

* DIFFERENTIAL LOOP
alter @vbreakp[acmag]=0.5
alter @vbreakn[acmag]=-0.5
ac dec 40 1e5 1e10
let tv = -(v(vg2p)-v(vg2n))/(v(ginp)-v(ginn))
* OTA gain in place at the lowest frequency, for the loop model
let otagain = db((v(out2p)-v(out2n))/(v(ginp)-v(ginn)))
let gainlow = otagain[0]
echo "ota_gain_db = $&gainlow"
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=0.5
alter @ibreakn[acmag]=-0.5
ac dec 40 1e5 1e10
let iy = i(vbreakp)-i(vbreakn)
let ti = iy/(1-iy)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let found = -1
let k = length(loopdb)-1
while k > 0
  let before = loopdb[k-1]
  let after = loopdb[k]
  if before >= 0
    if after < 0
      let found = k
      break
    end
  end
  let k = k-1
end
if found > 0
  let fraction = before/(before-after)
  let flow = real(frequency[found-1])
  let fhigh = real(frequency[found])
  let crossing = flow*(fhigh/flow)^fraction/1e6
  let phase = loopph[found-1]+fraction*(loopph[found]-loopph[found-1])
  let turns = floor(phase/360)+1
  let margin = 180+phase-360*turns
  echo "ugf_mhz = $&crossing"
  echo "pm_dm_deg = $&margin"
else
  echo "differential loop gain never falls through 0 dB"
end

* COMMON-MODE LOOP
alter @ibreakp[acmag]=0
alter @ibreakn[acmag]=0
alter @vbreakc[acmag]=1
ac dec 40 1e5 1e10
let tv = -v(cmo)/v(cmg)
alter @vbreakc[acmag]=0
alter @ibreakc[acmag]=1
ac dec 40 1e5 1e10
let iy = i(vbreakc)
let ti = iy/(1-iy)
let loop = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let found = -1
let k = length(loopdb)-1
while k > 0
  let before = loopdb[k-1]
  let after = loopdb[k]
  if before >= 0
    if after < 0
      let found = k
      break
    end
  end
  let k = k-1
end
if found > 0
  let fraction = before/(before-after)
  let flow = real(frequency[found-1])
  let fhigh = real(frequency[found])
  let crossing = flow*(fhigh/flow)^fraction/1e6
  let phase = loopph[found-1]+fraction*(loopph[found]-loopph[found-1])
  let turns = floor(phase/360)+1
  let margin = 180+phase-360*turns
  echo "common-mode crossover $&crossing MHz"
  echo "pm_cm_deg = $&margin"
else
  echo "common-mode loop gain never falls through 0 dB"
end
.endc

.end
