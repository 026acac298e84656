int1_alone: integrator1 on its own, OTA gain and loop gain into the next stage's resistor

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* INPUT SOURCES
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* BIAS AND DAC CURRENTS FROM THE BENCH
* The block is simulated alone, so the bench supplies the DC currents that the bias block and
* DAC1 draw in place: ibias is a quarter of vref over the rsil replica, and DAC1 sinks half of
* the replica current from each virtual ground on average. The in-place benches (int1_loop,
* int1_noise) use the real blocks.
.include benches/replica_copy.spice
vcopy vref copytop 0
xcopy copytop 0 replica_copy
fbias ibias 0 vcopy 0.25
fdacp vgp 0 vcopy 0.5
fdacn vgn 0 vcopy 0.5

* NEXT STAGE
* R2 of the second integrator into its virtual ground at 0.4 V
rnextp outp nextp 5k
rnextn outn nextn 5k
vnextp nextp 0 0.4
vnextn nextn 0 0.4

* DC PATH
* With no DAC feedback the integrator has no differential DC gain limit, so 100 kOhm across
* each C1 holds the outputs near vocm. Its pole lies near 300 kHz, far below the crossover.
rholdp vgp outn 100k noisy=0
rholdn vgn outp 100k noisy=0

vrst rst 0 0
xdut inp inn vgp vgn ginp ginn outp outn cmo cmo vref ibias rst vdd 0 integrator1

* LOOP BREAK
* Series voltage and shunt current injection (Tian), both zero at DC.
vbreakp ginp vgp dc 0 ac 0
vbreakn ginn vgn dc 0 ac 0
ibreakp 0 ginp dc 0 ac 0
ibreakn 0 ginn dc 0 ac 0

.nodeset v(vgp)=0.4 v(vgn)=0.4 v(ginp)=0.4 v(ginn)=0.4 v(outp)=0.6 v(outn)=0.6 v(cmo)=0.45

.control
set num_threads=1
op
let supply = -i(vsupply)*1e3
let outcm = (v(outp)+v(outn))/2
let vgcm = (v(vgp)+v(vgn))/2
echo "operating point: $&supply mA, vg cm $&vgcm V, output cm $&outcm V"

* OTA GAIN AND VOLTAGE LOOP GAIN
alter @vbreakp[acmag]=0.5
alter @vbreakn[acmag]=-0.5
ac dec 40 1e3 1e10
let gain = db((v(outp)-v(outn))/(v(ginp)-v(ginn)))
let tv = -(v(vgp)-v(vgn))/(v(ginp)-v(ginn))
meas ac gain_db find gain at=1e3

* CURRENT LOOP GAIN AND CROSSOVER
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=0.5
alter @ibreakn[acmag]=-0.5
ac dec 40 1e3 1e10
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
  echo "pm_deg = $&margin"
else
  echo "loop gain never falls through 0 dB"
end
.endc

.end
