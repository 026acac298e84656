.subckt wires vg1p vg1n v1p v1n vg2p vg2n v2p v2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss

* Estimated routes between blocks at 0.15 fF/um of Metal2 over substrate, from a floorplan with
* the bias block, integrator1, integrator2 and the comparator in one row (each about 150 um wide)
* and each DAC under its integrator. A drawn block keeps these, because they are outside it.

* VIRTUAL GROUNDS
cvg1p vg1p vss 9f       $ DAC1 drain to integrator1, 60 um
cvg1n vg1n vss 9f
cvg2p vg2p vss 9f       $ DAC2 and its fixed sink to integrator2, 60 um
cvg2n vg2n vss 9f

* INTEGRATOR OUTPUTS
cv1p v1p vss 23f        $ integrator1 to the R2 strings, 150 um
cv1n v1n vss 23f
cv2p v2p vss 23f        $ integrator2 to the comparator inputs, 150 um
cv2n v2n vss 23f

* DAC GATE REFERENCES
cvbdac1 vbdac1 vss 45f  $ bias block to DAC1, 300 um
cvbdac2 vbdac2 vss 68f  $ bias block to DAC2, 450 um

* BIAS LINES
cibias1 ibias1 vss 45f  $ 300 um
cibias2 ibias2 vss 68f  $ 450 um
cipre ipre vss 90f      $ 600 um to the comparator
cik0 ik0 vss 90f        $ 600 um to the direct-path switched capacitor

* REFERENCE, RESET AND CLOCK
cvref vref vss 90f      $ pad to the bias block and both vocm pins, 600 um
crst rst vss 90f        $ to every block, 600 um
cclk clk vss 30f        $ pad to the comparator, 200 um

.ends wires
