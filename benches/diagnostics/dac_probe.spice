.subckt dac_probe dp dn outp outn vbn vdd vss
vsensep outp outpx 0 ; current into the DAC from each virtual ground
vsensen outn outnx 0
xswitchp outpx dp tail vss sg13_lv_nmos w=4u l=0.13u ng=4
xswitchn outnx dn tail vss sg13_lv_nmos w=4u l=0.13u ng=4
xsink tail vbn vss vss sg13_lv_nmos w=80u l=4u ng=16
ctail tail vss 5f
.ends dac_probe
