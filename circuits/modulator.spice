.subckt modulator inp inn clk rst vref bit vdd vss

* BIAS
Xbias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vdd vss bias

* FIRST INTEGRATOR AND DAC1
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd vss integrator1
Xdac1 dp dn vg1p vg1n vbdac1 vdd vss dac

* SECOND INTEGRATOR AND DAC2
Xint2 v1p v1n vg2p vg2n vg2p vg2n v2p v2n cm2 cm2 vref ibias2 rst vdd vss integrator2
Xdac2 dp dn vg2p vg2n vbdac2 vdd vss dac

* COMPARATOR WITH DIRECT PATH
Xcmp v2p v2n clk rst ipre vk0h vk0l bit dp dn vdd vss comparator

.ends modulator
