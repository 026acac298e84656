.subckt dac_half dp dn outp outn vbn vdd vss
xswitchp outp dp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ; half of the dac switch, same 1 um fingers
xswitchn outn dn tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xsink tail vbn vss vss sg13_lv_nmos w=40u l=4u ng=8 ; half of the dac sink, same 5 um fingers
ctail tail vss 2.5f ; estimated strap between sink and switches, about 20 um of metal1
.ends dac_half
