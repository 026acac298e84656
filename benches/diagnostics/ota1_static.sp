ota1_static: integrator1 OTA static transfer, output against input, in place with R2 loads
.include circuits/wires.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vvg2 vg2 0 0.4

* INPUT DRIVE
* The virtual grounds are held by sources, so the capacitors carry no DC and the output is the
* OTA's own open-loop transfer. The drive is swept differentially about 0.401 V.
vsourcep inp 0 {vicm}
vsourcen inn 0 {vicm}
vdiff diff 0 0
vcommon common 0 0.401
egp gp common diff 0 0.5
egn gn common diff 0 -0.5

* BLOCKS
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
xint1 inp inn gp gn gp gn outp outn cm cm vref ibias1 0 vdd 0 integrator1
rloadp outp vg2 5k ; R2 to the second virtual ground
rloadn outn vg2 5k

.nodeset v(outp)=0.6 v(outn)=0.6 v(cm)=0.45 v(xint1.tail)=0.87 v(xint1.firstp)=0.42 v(xint1.firstn)=0.42 v(xint1.sense)=0.6

.control
set num_threads=1
dc vdiff -0.008 0.008 0.0001
wrdata ota1_static.data v(outp) v(outn)
.endc
.end
