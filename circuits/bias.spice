.subckt bias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss

* REFERENCE LOOP
xref1 refmirror rtop reftail vss sg13_lv_nmos w=48u l=4u ng=12 ; 20 uA a side in weak inversion, half the noise power of a 10 uA pair
xref2 pgate vref reftail vss sg13_lv_nmos w=48u l=4u ng=12
xrefload1 refmirror refmirror vdd vdd sg13_lv_pmos w=24u l=6u ng=6 ; two mirror units, so its Vsg tracks pgate
xrefload2 pgate refmirror vdd vdd sg13_lv_pmos w=24u l=6u ng=6
xreftail reftail ngate vss vss sg13_lv_nmos w=16u l=2u ng=8 ; 40 uA, as 80 uA left 50.5 deg of loop margin at ff_cold
xmain rtop pgate vdd vdd sg13_lv_pmos w=192u l=6u ng=48 ; 16 units at twice the DAC current, half its noise power at the DAC, Vsd 0.48 V at 1.08 V
* The gate area of the long mirror devices makes pgate the dominant pole, so no separate capacitor is placed.

* REPLICA
* R_rep is two strings of 50 units in parallel, 3.75 kOhm, so R1 + 50 Ohm = 2 R_rep / 1.5 holds unit for unit.
xrep1 rtop rep1 vss rsil w=1u l=20.545u ; 150 Ohm unit, R1 is 33 of these
xrep2 rep1 rep2 vss rsil w=1u l=20.545u
xrep3 rep2 rep3 vss rsil w=1u l=20.545u
xrep4 rep3 rep4 vss rsil w=1u l=20.545u
xrep5 rep4 rep5 vss rsil w=1u l=20.545u
xrep6 rep5 rep6 vss rsil w=1u l=20.545u
xrep7 rep6 rep7 vss rsil w=1u l=20.545u
xrep8 rep7 rep8 vss rsil w=1u l=20.545u
xrep9 rep8 rep9 vss rsil w=1u l=20.545u
xrep10 rep9 rep10 vss rsil w=1u l=20.545u
xrep11 rep10 rep11 vss rsil w=1u l=20.545u
xrep12 rep11 rep12 vss rsil w=1u l=20.545u
xrep13 rep12 rep13 vss rsil w=1u l=20.545u
xrep14 rep13 rep14 vss rsil w=1u l=20.545u
xrep15 rep14 rep15 vss rsil w=1u l=20.545u
xrep16 rep15 rep16 vss rsil w=1u l=20.545u
xrep17 rep16 rep17 vss rsil w=1u l=20.545u
xrep18 rep17 rep18 vss rsil w=1u l=20.545u
xrep19 rep18 rep19 vss rsil w=1u l=20.545u
xrep20 rep19 rep20 vss rsil w=1u l=20.545u
xrep21 rep20 rep21 vss rsil w=1u l=20.545u
xrep22 rep21 rep22 vss rsil w=1u l=20.545u
xrep23 rep22 rep23 vss rsil w=1u l=20.545u
xrep24 rep23 rep24 vss rsil w=1u l=20.545u
xrep25 rep24 rep25 vss rsil w=1u l=20.545u
xrep26 rep25 rep26 vss rsil w=1u l=20.545u
xrep27 rep26 rep27 vss rsil w=1u l=20.545u
xrep28 rep27 rep28 vss rsil w=1u l=20.545u
xrep29 rep28 rep29 vss rsil w=1u l=20.545u
xrep30 rep29 rep30 vss rsil w=1u l=20.545u
xrep31 rep30 rep31 vss rsil w=1u l=20.545u
xrep32 rep31 rep32 vss rsil w=1u l=20.545u
xrep33 rep32 rep33 vss rsil w=1u l=20.545u
xrep34 rep33 rep34 vss rsil w=1u l=20.545u
xrep35 rep34 rep35 vss rsil w=1u l=20.545u
xrep36 rep35 rep36 vss rsil w=1u l=20.545u
xrep37 rep36 rep37 vss rsil w=1u l=20.545u
xrep38 rep37 rep38 vss rsil w=1u l=20.545u
xrep39 rep38 rep39 vss rsil w=1u l=20.545u
xrep40 rep39 rep40 vss rsil w=1u l=20.545u
xrep41 rep40 rep41 vss rsil w=1u l=20.545u
xrep42 rep41 rep42 vss rsil w=1u l=20.545u
xrep43 rep42 rep43 vss rsil w=1u l=20.545u
xrep44 rep43 rep44 vss rsil w=1u l=20.545u
xrep45 rep44 rep45 vss rsil w=1u l=20.545u
xrep46 rep45 rep46 vss rsil w=1u l=20.545u
xrep47 rep46 rep47 vss rsil w=1u l=20.545u
xrep48 rep47 rep48 vss rsil w=1u l=20.545u
xrep49 rep48 rep49 vss rsil w=1u l=20.545u
xrep50 rep49 vss vss rsil w=1u l=20.545u
xrepb1 rtop repb1 vss rsil w=1u l=20.545u
xrepb2 repb1 repb2 vss rsil w=1u l=20.545u
xrepb3 repb2 repb3 vss rsil w=1u l=20.545u
xrepb4 repb3 repb4 vss rsil w=1u l=20.545u
xrepb5 repb4 repb5 vss rsil w=1u l=20.545u
xrepb6 repb5 repb6 vss rsil w=1u l=20.545u
xrepb7 repb6 repb7 vss rsil w=1u l=20.545u
xrepb8 repb7 repb8 vss rsil w=1u l=20.545u
xrepb9 repb8 repb9 vss rsil w=1u l=20.545u
xrepb10 repb9 repb10 vss rsil w=1u l=20.545u
xrepb11 repb10 repb11 vss rsil w=1u l=20.545u
xrepb12 repb11 repb12 vss rsil w=1u l=20.545u
xrepb13 repb12 repb13 vss rsil w=1u l=20.545u
xrepb14 repb13 repb14 vss rsil w=1u l=20.545u
xrepb15 repb14 repb15 vss rsil w=1u l=20.545u
xrepb16 repb15 repb16 vss rsil w=1u l=20.545u
xrepb17 repb16 repb17 vss rsil w=1u l=20.545u
xrepb18 repb17 repb18 vss rsil w=1u l=20.545u
xrepb19 repb18 repb19 vss rsil w=1u l=20.545u
xrepb20 repb19 repb20 vss rsil w=1u l=20.545u
xrepb21 repb20 repb21 vss rsil w=1u l=20.545u
xrepb22 repb21 repb22 vss rsil w=1u l=20.545u
xrepb23 repb22 repb23 vss rsil w=1u l=20.545u
xrepb24 repb23 repb24 vss rsil w=1u l=20.545u
xrepb25 repb24 repb25 vss rsil w=1u l=20.545u
xrepb26 repb25 repb26 vss rsil w=1u l=20.545u
xrepb27 repb26 repb27 vss rsil w=1u l=20.545u
xrepb28 repb27 repb28 vss rsil w=1u l=20.545u
xrepb29 repb28 repb29 vss rsil w=1u l=20.545u
xrepb30 repb29 repb30 vss rsil w=1u l=20.545u
xrepb31 repb30 repb31 vss rsil w=1u l=20.545u
xrepb32 repb31 repb32 vss rsil w=1u l=20.545u
xrepb33 repb32 repb33 vss rsil w=1u l=20.545u
xrepb34 repb33 repb34 vss rsil w=1u l=20.545u
xrepb35 repb34 repb35 vss rsil w=1u l=20.545u
xrepb36 repb35 repb36 vss rsil w=1u l=20.545u
xrepb37 repb36 repb37 vss rsil w=1u l=20.545u
xrepb38 repb37 repb38 vss rsil w=1u l=20.545u
xrepb39 repb38 repb39 vss rsil w=1u l=20.545u
xrepb40 repb39 repb40 vss rsil w=1u l=20.545u
xrepb41 repb40 repb41 vss rsil w=1u l=20.545u
xrepb42 repb41 repb42 vss rsil w=1u l=20.545u
xrepb43 repb42 repb43 vss rsil w=1u l=20.545u
xrepb44 repb43 repb44 vss rsil w=1u l=20.545u
xrepb45 repb44 repb45 vss rsil w=1u l=20.545u
xrepb46 repb45 repb46 vss rsil w=1u l=20.545u
xrepb47 repb46 repb47 vss rsil w=1u l=20.545u
xrepb48 repb47 repb48 vss rsil w=1u l=20.545u
xrepb49 repb48 repb49 vss rsil w=1u l=20.545u
xrepb50 repb49 vss vss rsil w=1u l=20.545u

* DAC1 COPY
* The servo is fast and passes everything upstream of vbdac, so the noise is taken at the source:
* long PMOS mirror devices for flicker and a copy at four DAC currents, a quarter of the copy's noise power at the DAC.
* No filter sits between the servo and the DAC1 sink gate. The sink's gate leakage (39 pA at ss_hot) across a
* resistor large enough to filter in band (over 100 MOhm) would move the DAC current by several percent.
xcopy1 copydrain1 pgate vdd vdd sg13_lv_pmos w=384u l=6u ng=96 ; four DAC currents, a quarter of the copy noise power at the DAC
xdrop1a copydrain1 copyout1 vss rsil w=0.5u l=91.52u ; two 1.25 kOhm in parallel lift the copy drain to vref like rtop
xdrop1b copydrain1 copyout1 vss rsil w=0.5u l=91.52u
xcopyswitch1 copyout1 vdd copytail1 vss sg13_lv_nmos w=16u l=0.13u ng=16 ; four DAC switches, held on
xcopysink1 copytail1 vbdac1 vss vss sg13_lv_nmos w=320u l=4u ng=64 ; four DAC sinks

* DAC1 SERVO
xservotail1 servotail1 pgate vdd vdd sg13_lv_pmos w=6u l=6u ; 5 uA
xservo1a servomirror1 copyout1 servotail1 servotail1 sg13_lv_pmos w=8u l=1u ng=2 ; own well for headroom at 0.4 V input
xservo1b vbdac1 vgref servotail1 servotail1 sg13_lv_pmos w=8u l=1u ng=2
xservoload1a servomirror1 servomirror1 vss vss sg13_lv_nmos w=5u l=4u ; sink current density, output sits near vbdac
xservoload1b vbdac1 servomirror1 vss vss sg13_lv_nmos w=5u l=4u
xcservo1 vbdac1 copyout1 cap_cmim w=36u l=36u ; 1.9 pF Miller, splits the vbdac and copyout poles

* DAC2 COPY
xcopy2 copydrain2 pgate vdd vdd sg13_lv_pmos w=132u l=6u ng=33 ; twice the switched DAC2 current, 55 uA for k1 = 2.2
xdrop2 copydrain2 copyout2 vss rsil w=0.5u l=91.52u
xcopyswitch2 copyout2 vdd copytail2 vss sg13_lv_nmos w=8u l=0.13u ng=8
xcopysink2 copytail2 vbdac2 vss vss sg13_lv_nmos w=160u l=4u ng=32

* DAC2 SERVO
xservotail2 servotail2 pgate vdd vdd sg13_lv_pmos w=6u l=6u
xservo2a servomirror2 copyout2 servotail2 servotail2 sg13_lv_pmos w=8u l=1u ng=2
xservo2b vbdac2 vgref servotail2 servotail2 sg13_lv_pmos w=8u l=1u ng=2
xservoload2a servomirror2 servomirror2 vss vss sg13_lv_nmos w=5u l=4u
xservoload2b vbdac2 servomirror2 vss vss sg13_lv_nmos w=5u l=4u
xcservo2 vbdac2 copyout2 cap_cmim w=36u l=36u

* 20 UA SINKS
xfeed ngate pgate vdd vdd sg13_lv_pmos w=24u l=6u ng=6 ; 2 units
xndiode ngate ngate vss vss sg13_lv_nmos w=8u l=2u ng=4 ; long for output resistance
xsink1 ibias1 ngate vss vss sg13_lv_nmos w=8u l=2u ng=4
xsink2 ibias2 ngate vss vss sg13_lv_nmos w=8u l=2u ng=4
xsink3 ipre ngate vss vss sg13_lv_nmos w=8u l=2u ng=4

* SERVO REFERENCE
xdiv1 vref vgref vss rsil w=0.5u l=1484.4u ; 20 kOhm, two thirds of vref
xdiv2 vgref divmid vss rsil w=0.5u l=1484.4u
xdiv3 divmid vss vss rsil w=0.5u l=1484.4u
xcvgref vgref vss cap_cmim w=20u l=20u ; 0.6 pF

* DIRECT-PATH CURRENT
xik ik0 pgate vdd vdd sg13_lv_pmos w=12u l=6u ng=3 ; one 10 uA unit, sets Vk0 with the comparator's switched capacitor

* START-UP
* The kick device pulls pgate down while no current flows, then ngate turns the release device on
* and holds start near 0 V, so the kick device is off in the running state.
xstartload start vss vdd vdd sg13_lv_pmos w=0.5u l=20u ; under 1 uA
xstartrelease start ngate vss vss sg13_lv_nmos w=4u l=2u ng=2 ; sinks 10 uA, overpowers the load
xstartkick pgate start vss vss sg13_lv_nmos w=1u l=1u

.ends bias
