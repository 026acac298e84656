.subckt modulator_mode inp inn clk rst mode vref outh outl vdd vss

* BIAS
Xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias

* FIRST INTEGRATOR AND DAC1 HALVES
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd vss integrator1
Xdac1a dpa dna vg1p vg1n vbdac1 vdd vss dac_half
Xdac1b dpb dnb vg1p vg1n vbdac1 vdd vss dac_half

* SECOND INTEGRATOR, DAC2 HALVES AND FIXED SINK
Xint2 v1p v1n vg2p vg2n vg2p vg2n v2p v2n cm2 cm2 vref ibias2 rst vdd vss integrator2
Xdac2a dpa dna vg2p vg2n vbdac2 vdd vss dac_half
Xdac2b dpb dnb vg2p vg2n vbdac2 vdd vss dac_half
Xdac2fixed vg2p vg2n vbdac2 vdd vss dac_fixed

* QUANTIZER
* Comparator H always runs. Comparator L is enabled by mode, and in mode 0 the element logic
* takes its decision from H.
Xdech v2p v2n gbph gbnh clk rst vdd ipre qh qbh vdd vss decision
Xdecl v2p v2n gbpl gbnl clk rst mode ipre ql qbl vdd vss decision
Xtaps ik0 ipre clk rst mode up upb zero zerob down downb gbph gbnh gbpl gbnl vdd vss taps
Xlogic qh qbh ql qbl clk rst mode dpa dna dpb dnb up upb zero zerob down downb outh outl vdd vss element_logic

* ROUTES
Xwires vg1p vg1n v1p v1n vg2p vg2n v2p v2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

.ends modulator_mode
