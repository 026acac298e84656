.subckt taps ik0 ipre clk rst mode up upb zero zerob down downb gbph gbnh gbpl gbnl vdd vss

* RESET AND MODE BUFFERS
xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ window gate only
xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmodep modeb mode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ static, eight mux gates
xmoden modeb mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* PREAMPLIFIER REFERENCE
* The only diode on ipre: both comparators' preamplifier copies and the tap followers mirror it.
xmpb ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4       $ ipre pin near 0.68 V at 20 uA

* SWITCHED-CAPACITOR VK0
* The drop of ik0 across a switched-capacitor resistor follows T/(RC) like the integrators. The
* capacitor sits between ik0 and vk0base, near 0.15 V, where the NMOS switches are strong; matched
* PMOS followers lift both nodes to the ends of the divider and carry its current and pair B's gate
* charge, so the switched capacitor never sees the data.
xrbase vk0base vss vss rsil w=0.5u l=1113u                   $ 15 kOhm, ik0 sets vk0base near 0.15 V
xcsc sca vk0base cap_cmim w=32u l=32u                        $ about 1.55 pF, k0 = 1.0 at tt with the divider and gate loads
xchold ik0 vk0base cap_cmim w=55.4u l=55.4u                  $ three times csc against ripple
xtran sca phtran ik0 vss sg13_lv_nmos w=10u l=0.13u ng=2      $ settles csc in the shortest window, ff_cold
xclear sca phclear vk0base vss sg13_lv_nmos w=10u l=0.13u ng=2
xtrandum ik0 phtranb ik0 vss sg13_lv_nmos w=5u l=0.13u        $ half-size dummies on the held side
xcleardum vk0base phclearb vk0base vss sg13_lv_nmos w=5u l=0.13u
xfollowh vss ik0 vk0h vk0h sg13_lv_pmos w=320u l=2u ng=64     $ own well, near weak inversion for gm against the divider current
xfollowl vss vk0base vk0l vk0l sg13_lv_pmos w=320u l=2u ng=64
xsourceh vk0h ipre vdd vdd sg13_lv_pmos w=256u l=2u ng=64     $ 160 uA, about 27 times the divider current
xsourcel vk0l ipre vdd vdd sg13_lv_pmos w=256u l=2u ng=64

* TAP HOLD IN RESET
* While rst is high the transfer stops and ik0 flows through rhold instead, which holds the
* followers' inputs near their running values from the operating point on.
xrhold ik0 holdmid vss rsil w=0.5u l=380u                     $ 5.3 kOhm with the switch
xhold holdmid rst vk0base vss sg13_lv_nmos w=10u l=0.13u ng=2

* TRANSFER PHASES
* The charge moves while clk is low, from about 0.5 ns after the falling edge to about
* 1.5 ns at tt and 2.4 ns at ss_hot, so the taps are settled when the latches decide.
xsck1p sclkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ own buffer on the ungated clock
xsck1n sclkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsdl1p sdel1 sclkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ slow falling edge only
xsdl1n sdel1 sclkb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xcdel1 sdel1 vss cap_cmim w=4u l=4u
xsdl2p sdel2 sdel1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1    $ slow rising edge only
xsdl2n sdel2 sdel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcdel2 sdel2 vss cap_cmim w=4u l=4u
xsdl3p sdelb sdel2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsdl3n sdelb sdel2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xswin1p swinb sclkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ window: clk low, delay not run out, rst low
xswin2p swinb sdelb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xswin3p swinb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xswin1n swinb sclkb swin1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xswin2n swin1 sdelb swin2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xswin3n swin2 rstb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xswinp swin swinb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xswinn swin swinb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Cross-coupled NOR gates keep the transfer and clear phases from overlapping.
xntr1p ntr1 swinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntr2p phtran cleard ntr1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xntr1n phtran swinb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xntr2n phtran cleard vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncl1p ncl1 swin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xncl2p phclear trand ncl1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xncl1n phclear swin vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xncl2n phclear trand vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrb1p phtranb phtran vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrb1n phtranb phtran vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrb2p trand phtranb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrb2n trand phtranb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclb1p phclearb phclear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclb1n phclearb phclear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclb2p cleard phclearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclb2n cleard phclearb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DIVIDER
* 32 equal units between the followers, 0.05 loop units each in mode 1. Tap names give the
* distance from the centre in hundredths of a loop unit, below (tn) or above (tp). The divider
* current unbalances the two followers by about 6 mV of Vgs, an eighth of the span, which csc
* makes up at tt. That share follows the followers' gm times the divider's resistance, not the
* corner's RC, and stays near 12% at tt, ss_hot and ff_cold.
xr1 vk0l s1 vss rsil w=1u l=35.4u    $ 250 Ohm unit
xr2 s1 s2 vss rsil w=1u l=35.4u
xr3 s2 tn65 vss rsil w=1u l=35.4u
xr4 tn65 s4 vss rsil w=1u l=35.4u
xr5 s4 s5 vss rsil w=1u l=35.4u
xr6 s5 s6 vss rsil w=1u l=35.4u
xr7 s6 s7 vss rsil w=1u l=35.4u
xr8 s7 s8 vss rsil w=1u l=35.4u
xr9 s8 s9 vss rsil w=1u l=35.4u
xr10 s9 tn30 vss rsil w=1u l=35.4u
xr11 tn30 s11 vss rsil w=1u l=35.4u
xr12 s11 tn20 vss rsil w=1u l=35.4u
xr13 tn20 s13 vss rsil w=1u l=35.4u
xr14 s13 s14 vss rsil w=1u l=35.4u
xr15 s14 s15 vss rsil w=1u l=35.4u
xr16 s15 s16 vss rsil w=1u l=35.4u
xr17 s16 s17 vss rsil w=1u l=35.4u
xr18 s17 s18 vss rsil w=1u l=35.4u
xr19 s18 s19 vss rsil w=1u l=35.4u
xr20 s19 tp20 vss rsil w=1u l=35.4u
xr21 tp20 s21 vss rsil w=1u l=35.4u
xr22 s21 tp30 vss rsil w=1u l=35.4u
xr23 tp30 s23 vss rsil w=1u l=35.4u
xr24 s23 s24 vss rsil w=1u l=35.4u
xr25 s24 s25 vss rsil w=1u l=35.4u
xr26 s25 s26 vss rsil w=1u l=35.4u
xr27 s26 s27 vss rsil w=1u l=35.4u
xr28 s27 s28 vss rsil w=1u l=35.4u
xr29 s28 tp65 vss rsil w=1u l=35.4u
xr30 tp65 s30 vss rsil w=1u l=35.4u
xr31 s30 s31 vss rsil w=1u l=35.4u
xr32 s31 vk0h vss rsil w=1u l=35.4u

* TAP DECOUPLING
* Pair B's gates draw their charge from the tap they land on, and each kick must have decayed by
* the rising edge. Small caps only take the switches' feedthrough: larger ones slow the recovery
* through the divider's 2 kOhm at the middle taps, and the shift that the latch sees then depends
* on the codes before the previous one.
xctn65 tn65 vss cap_cmim w=5.8u l=5.8u                       $ about 50 fF
xctn30 tn30 vss cap_cmim w=5.8u l=5.8u
xctn20 tn20 vss cap_cmim w=5.8u l=5.8u
xctp20 tp20 vss cap_cmim w=5.8u l=5.8u
xctp30 tp30 vss cap_cmim w=5.8u l=5.8u
xctp65 tp65 vss cap_cmim w=5.8u l=5.8u

* MODE SELECT FOR COMPARATOR H
* Static muxes: in mode 0 the lines that up and down switch onto comparator H carry the +-0.65 taps
* (k0 = 1.3), in mode 1 the taps for 1.0 plus and minus 0.6. Twice the tap switches, so they add
* little to the path that pair B settles through.
xmhupp1n upph mode vk0l vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhupp1p upph modeb vk0l vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhupp0n upph modeb tn65 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhupp0p upph mode tn65 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhupn1n upnh mode vk0h vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhupn1p upnh modeb vk0h vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhupn0n upnh modeb tp65 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhupn0p upnh mode tp65 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhdnp1n downph mode tp20 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhdnp1p downph modeb tp20 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhdnp0n downph modeb tp65 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhdnp0p downph mode tp65 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhdnn1n downnh mode tn20 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhdnn1p downnh modeb tn20 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmhdnn0n downnh modeb tn65 vss sg13_lv_nmos w=12u l=0.13u ng=2
xmhdnn0p downnh mode tn65 vdd sg13_lv_pmos w=12u l=0.13u ng=2

* TAP SWITCHES OF COMPARATOR H
* After a higher code the threshold moves up: gbp takes the lower tap.
xshpun gbph up upph vss sg13_lv_nmos w=6u l=0.13u ng=1       $ at 3 um pair B was still settling at the rising edge at ss_hot
xshpup gbph upb upph vdd sg13_lv_pmos w=6u l=0.13u ng=1
xshpzn gbph zero tn30 vss sg13_lv_nmos w=6u l=0.13u ng=1
xshpzp gbph zerob tn30 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xshpdn gbph down downph vss sg13_lv_nmos w=6u l=0.13u ng=1
xshpdp gbph downb downph vdd sg13_lv_pmos w=6u l=0.13u ng=1
xshnun gbnh up upnh vss sg13_lv_nmos w=6u l=0.13u ng=1
xshnup gbnh upb upnh vdd sg13_lv_pmos w=6u l=0.13u ng=1
xshnzn gbnh zero tp30 vss sg13_lv_nmos w=6u l=0.13u ng=1
xshnzp gbnh zerob tp30 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xshndn gbnh down downnh vss sg13_lv_nmos w=6u l=0.13u ng=1
xshndp gbnh downb downnh vdd sg13_lv_pmos w=6u l=0.13u ng=1

* TAP SWITCHES OF COMPARATOR L
xslpun gbpl up tn20 vss sg13_lv_nmos w=6u l=0.13u ng=1
xslpup gbpl upb tn20 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xslpzn gbpl zero tp30 vss sg13_lv_nmos w=6u l=0.13u ng=1
xslpzp gbpl zerob tp30 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xslpdn gbpl down vk0h vss sg13_lv_nmos w=6u l=0.13u ng=1
xslpdp gbpl downb vk0h vdd sg13_lv_pmos w=6u l=0.13u ng=1
xslnun gbnl up tp20 vss sg13_lv_nmos w=6u l=0.13u ng=1
xslnup gbnl upb tp20 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xslnzn gbnl zero tn30 vss sg13_lv_nmos w=6u l=0.13u ng=1
xslnzp gbnl zerob tn30 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xslndn gbnl down vk0l vss sg13_lv_nmos w=6u l=0.13u ng=1
xslndp gbnl downb vk0l vdd sg13_lv_pmos w=6u l=0.13u ng=1

.ends taps
