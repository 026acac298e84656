.subckt dac dp dn outp outn vbn vdd vss
.ends dac
