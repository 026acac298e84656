.subckt modulator inp inn clk rst vref bit vdd vss

* BIAS
Xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias

* FIRST INTEGRATOR AND DAC1
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd vss integrator1
Xdac1 dp dn vg1p vg1n vbdac1 vdd vss dac

* SECOND INTEGRATOR AND SPLIT DAC2
Xint2 v1p v1n vg2p vg2n vg2p vg2n v2p v2n cm2 cm2 vref ibias2 rst vdd vss integrator2
Xdac2 dp dn vg2p vg2n vbdac2 vdd vss dac
Xdac2fixed vg2p vg2n vbdac2 vdd vss dac_fixed

* COMPARATOR WITH DIRECT PATH
Xcmp v2p v2n clk rst ipre ik0 bit dp dn vdd vss comparator

* ROUTES
Xwires vg1p vg1n v1p v1n vg2p vg2n v2p v2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

.ends modulator
.include wires.spice
