.subckt dac dp dn outp outn vbn vdd vss
xswitchp outp dp tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ; 1 um fingers as in the bias copy, 0.09 V drop at ss_cold
xswitchn outn dn tail vss sg13_lv_nmos w=4u l=0.13u ng=4
xsink tail vbn vss vss sg13_lv_nmos w=80u l=4u ng=16 ; Vov 0.18 V at tt, long and wide for low noise
ctail tail vss 5f ; estimated strap between sink and switches, about 40 um of metal1
.ends dac
