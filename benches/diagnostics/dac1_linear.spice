.subckt dac1_linear dp dn outp outn vbn vdd vss

* CURRENT
* A replica of the sink with its drain held near the tail's operating point sets the current,
* so the stand-in follows the bias block at the corner.
xsink replica vbn vss vss sg13_lv_nmos w=80u l=4u ng=16
vreplica replica vss 0.25

* SWITCHES
* Ideal steering on the sign of dp - dn, about 100 mV wide, with no tail node and no charge.
Bswitchp outp vss I = -i(vreplica) * 0.5 * (1 + tanh((v(dp) - v(dn)) / 0.05))
Bswitchn outn vss I = -i(vreplica) * 0.5 * (1 - tanh((v(dp) - v(dn)) / 0.05))

.ends dac1_linear
