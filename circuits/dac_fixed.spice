.subckt dac_fixed outp outn vbn vdd vss
xswitchp outp vdd tailp vss sg13_lv_nmos w=1u l=0.13u ng=1 ; held on, one DAC2 switch finger at the same current
xswitchn outn vdd tailn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsinkp tailp vbn vss vss sg13_lv_nmos w=20u l=4u ng=4 ; four DAC2 sink fingers, 13.75 uA for k1 = 2.2
xsinkn tailn vbn vss vss sg13_lv_nmos w=20u l=4u ng=4
.ends dac_fixed
