.subckt integrator2 inp inn vgp vgn ginp ginn outp outn cmo cmg vocm ibias rst vdd vss
.ends integrator2
