.subckt bias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss

* REFERENCE LOOP
xref1 refmirror rtop reftail vss sg13_lv_nmos w=72u l=2u ng=18 ; 60 uA a side at the density of a 10 uA pair, a sixth of its noise power
xref2 pgate vref reftail vss sg13_lv_nmos w=72u l=2u ng=18
xrefload1 refmirror refmirror vdd vdd sg13_lv_pmos w=72u l=6u ng=18 ; six mirror units, so its Vsg tracks pgate
xrefload2 pgate refmirror vdd vdd sg13_lv_pmos w=72u l=6u ng=18
xreftail reftail ngate vss vss sg13_lv_nmos w=48u l=2u ng=24 ; 120 uA, as 160 uA left 55 deg of loop margin at ff_cold
xmain rtop pgate vdd vdd sg13_lv_pmos w=480u l=6u ng=120 ; 40 units at five DAC currents, a fifth of its noise power at the DAC, Vsd 0.48 V at 1.08 V
xcpgate1 vdd pgate cap_cmim w=58u l=58u ; 10 pF with xcpgate2, keeps pgate dominant with the faster amplifier
xcpgate2 vdd pgate cap_cmim w=58u l=58u

* REPLICA
* R_rep is five strings of 50 units in parallel (1.5 kOhm), so R1 + 50 Ohm = 5 R_rep / 1.5 holds unit for unit.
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
xrepc1 rtop repc1 vss rsil w=1u l=20.545u
xrepc2 repc1 repc2 vss rsil w=1u l=20.545u
xrepc3 repc2 repc3 vss rsil w=1u l=20.545u
xrepc4 repc3 repc4 vss rsil w=1u l=20.545u
xrepc5 repc4 repc5 vss rsil w=1u l=20.545u
xrepc6 repc5 repc6 vss rsil w=1u l=20.545u
xrepc7 repc6 repc7 vss rsil w=1u l=20.545u
xrepc8 repc7 repc8 vss rsil w=1u l=20.545u
xrepc9 repc8 repc9 vss rsil w=1u l=20.545u
xrepc10 repc9 repc10 vss rsil w=1u l=20.545u
xrepc11 repc10 repc11 vss rsil w=1u l=20.545u
xrepc12 repc11 repc12 vss rsil w=1u l=20.545u
xrepc13 repc12 repc13 vss rsil w=1u l=20.545u
xrepc14 repc13 repc14 vss rsil w=1u l=20.545u
xrepc15 repc14 repc15 vss rsil w=1u l=20.545u
xrepc16 repc15 repc16 vss rsil w=1u l=20.545u
xrepc17 repc16 repc17 vss rsil w=1u l=20.545u
xrepc18 repc17 repc18 vss rsil w=1u l=20.545u
xrepc19 repc18 repc19 vss rsil w=1u l=20.545u
xrepc20 repc19 repc20 vss rsil w=1u l=20.545u
xrepc21 repc20 repc21 vss rsil w=1u l=20.545u
xrepc22 repc21 repc22 vss rsil w=1u l=20.545u
xrepc23 repc22 repc23 vss rsil w=1u l=20.545u
xrepc24 repc23 repc24 vss rsil w=1u l=20.545u
xrepc25 repc24 repc25 vss rsil w=1u l=20.545u
xrepc26 repc25 repc26 vss rsil w=1u l=20.545u
xrepc27 repc26 repc27 vss rsil w=1u l=20.545u
xrepc28 repc27 repc28 vss rsil w=1u l=20.545u
xrepc29 repc28 repc29 vss rsil w=1u l=20.545u
xrepc30 repc29 repc30 vss rsil w=1u l=20.545u
xrepc31 repc30 repc31 vss rsil w=1u l=20.545u
xrepc32 repc31 repc32 vss rsil w=1u l=20.545u
xrepc33 repc32 repc33 vss rsil w=1u l=20.545u
xrepc34 repc33 repc34 vss rsil w=1u l=20.545u
xrepc35 repc34 repc35 vss rsil w=1u l=20.545u
xrepc36 repc35 repc36 vss rsil w=1u l=20.545u
xrepc37 repc36 repc37 vss rsil w=1u l=20.545u
xrepc38 repc37 repc38 vss rsil w=1u l=20.545u
xrepc39 repc38 repc39 vss rsil w=1u l=20.545u
xrepc40 repc39 repc40 vss rsil w=1u l=20.545u
xrepc41 repc40 repc41 vss rsil w=1u l=20.545u
xrepc42 repc41 repc42 vss rsil w=1u l=20.545u
xrepc43 repc42 repc43 vss rsil w=1u l=20.545u
xrepc44 repc43 repc44 vss rsil w=1u l=20.545u
xrepc45 repc44 repc45 vss rsil w=1u l=20.545u
xrepc46 repc45 repc46 vss rsil w=1u l=20.545u
xrepc47 repc46 repc47 vss rsil w=1u l=20.545u
xrepc48 repc47 repc48 vss rsil w=1u l=20.545u
xrepc49 repc48 repc49 vss rsil w=1u l=20.545u
xrepc50 repc49 vss vss rsil w=1u l=20.545u
xrepd1 rtop repd1 vss rsil w=1u l=20.545u
xrepd2 repd1 repd2 vss rsil w=1u l=20.545u
xrepd3 repd2 repd3 vss rsil w=1u l=20.545u
xrepd4 repd3 repd4 vss rsil w=1u l=20.545u
xrepd5 repd4 repd5 vss rsil w=1u l=20.545u
xrepd6 repd5 repd6 vss rsil w=1u l=20.545u
xrepd7 repd6 repd7 vss rsil w=1u l=20.545u
xrepd8 repd7 repd8 vss rsil w=1u l=20.545u
xrepd9 repd8 repd9 vss rsil w=1u l=20.545u
xrepd10 repd9 repd10 vss rsil w=1u l=20.545u
xrepd11 repd10 repd11 vss rsil w=1u l=20.545u
xrepd12 repd11 repd12 vss rsil w=1u l=20.545u
xrepd13 repd12 repd13 vss rsil w=1u l=20.545u
xrepd14 repd13 repd14 vss rsil w=1u l=20.545u
xrepd15 repd14 repd15 vss rsil w=1u l=20.545u
xrepd16 repd15 repd16 vss rsil w=1u l=20.545u
xrepd17 repd16 repd17 vss rsil w=1u l=20.545u
xrepd18 repd17 repd18 vss rsil w=1u l=20.545u
xrepd19 repd18 repd19 vss rsil w=1u l=20.545u
xrepd20 repd19 repd20 vss rsil w=1u l=20.545u
xrepd21 repd20 repd21 vss rsil w=1u l=20.545u
xrepd22 repd21 repd22 vss rsil w=1u l=20.545u
xrepd23 repd22 repd23 vss rsil w=1u l=20.545u
xrepd24 repd23 repd24 vss rsil w=1u l=20.545u
xrepd25 repd24 repd25 vss rsil w=1u l=20.545u
xrepd26 repd25 repd26 vss rsil w=1u l=20.545u
xrepd27 repd26 repd27 vss rsil w=1u l=20.545u
xrepd28 repd27 repd28 vss rsil w=1u l=20.545u
xrepd29 repd28 repd29 vss rsil w=1u l=20.545u
xrepd30 repd29 repd30 vss rsil w=1u l=20.545u
xrepd31 repd30 repd31 vss rsil w=1u l=20.545u
xrepd32 repd31 repd32 vss rsil w=1u l=20.545u
xrepd33 repd32 repd33 vss rsil w=1u l=20.545u
xrepd34 repd33 repd34 vss rsil w=1u l=20.545u
xrepd35 repd34 repd35 vss rsil w=1u l=20.545u
xrepd36 repd35 repd36 vss rsil w=1u l=20.545u
xrepd37 repd36 repd37 vss rsil w=1u l=20.545u
xrepd38 repd37 repd38 vss rsil w=1u l=20.545u
xrepd39 repd38 repd39 vss rsil w=1u l=20.545u
xrepd40 repd39 repd40 vss rsil w=1u l=20.545u
xrepd41 repd40 repd41 vss rsil w=1u l=20.545u
xrepd42 repd41 repd42 vss rsil w=1u l=20.545u
xrepd43 repd42 repd43 vss rsil w=1u l=20.545u
xrepd44 repd43 repd44 vss rsil w=1u l=20.545u
xrepd45 repd44 repd45 vss rsil w=1u l=20.545u
xrepd46 repd45 repd46 vss rsil w=1u l=20.545u
xrepd47 repd46 repd47 vss rsil w=1u l=20.545u
xrepd48 repd47 repd48 vss rsil w=1u l=20.545u
xrepd49 repd48 repd49 vss rsil w=1u l=20.545u
xrepd50 repd49 vss vss rsil w=1u l=20.545u
xrepe1 rtop repe1 vss rsil w=1u l=20.545u
xrepe2 repe1 repe2 vss rsil w=1u l=20.545u
xrepe3 repe2 repe3 vss rsil w=1u l=20.545u
xrepe4 repe3 repe4 vss rsil w=1u l=20.545u
xrepe5 repe4 repe5 vss rsil w=1u l=20.545u
xrepe6 repe5 repe6 vss rsil w=1u l=20.545u
xrepe7 repe6 repe7 vss rsil w=1u l=20.545u
xrepe8 repe7 repe8 vss rsil w=1u l=20.545u
xrepe9 repe8 repe9 vss rsil w=1u l=20.545u
xrepe10 repe9 repe10 vss rsil w=1u l=20.545u
xrepe11 repe10 repe11 vss rsil w=1u l=20.545u
xrepe12 repe11 repe12 vss rsil w=1u l=20.545u
xrepe13 repe12 repe13 vss rsil w=1u l=20.545u
xrepe14 repe13 repe14 vss rsil w=1u l=20.545u
xrepe15 repe14 repe15 vss rsil w=1u l=20.545u
xrepe16 repe15 repe16 vss rsil w=1u l=20.545u
xrepe17 repe16 repe17 vss rsil w=1u l=20.545u
xrepe18 repe17 repe18 vss rsil w=1u l=20.545u
xrepe19 repe18 repe19 vss rsil w=1u l=20.545u
xrepe20 repe19 repe20 vss rsil w=1u l=20.545u
xrepe21 repe20 repe21 vss rsil w=1u l=20.545u
xrepe22 repe21 repe22 vss rsil w=1u l=20.545u
xrepe23 repe22 repe23 vss rsil w=1u l=20.545u
xrepe24 repe23 repe24 vss rsil w=1u l=20.545u
xrepe25 repe24 repe25 vss rsil w=1u l=20.545u
xrepe26 repe25 repe26 vss rsil w=1u l=20.545u
xrepe27 repe26 repe27 vss rsil w=1u l=20.545u
xrepe28 repe27 repe28 vss rsil w=1u l=20.545u
xrepe29 repe28 repe29 vss rsil w=1u l=20.545u
xrepe30 repe29 repe30 vss rsil w=1u l=20.545u
xrepe31 repe30 repe31 vss rsil w=1u l=20.545u
xrepe32 repe31 repe32 vss rsil w=1u l=20.545u
xrepe33 repe32 repe33 vss rsil w=1u l=20.545u
xrepe34 repe33 repe34 vss rsil w=1u l=20.545u
xrepe35 repe34 repe35 vss rsil w=1u l=20.545u
xrepe36 repe35 repe36 vss rsil w=1u l=20.545u
xrepe37 repe36 repe37 vss rsil w=1u l=20.545u
xrepe38 repe37 repe38 vss rsil w=1u l=20.545u
xrepe39 repe38 repe39 vss rsil w=1u l=20.545u
xrepe40 repe39 repe40 vss rsil w=1u l=20.545u
xrepe41 repe40 repe41 vss rsil w=1u l=20.545u
xrepe42 repe41 repe42 vss rsil w=1u l=20.545u
xrepe43 repe42 repe43 vss rsil w=1u l=20.545u
xrepe44 repe43 repe44 vss rsil w=1u l=20.545u
xrepe45 repe44 repe45 vss rsil w=1u l=20.545u
xrepe46 repe45 repe46 vss rsil w=1u l=20.545u
xrepe47 repe46 repe47 vss rsil w=1u l=20.545u
xrepe48 repe47 repe48 vss rsil w=1u l=20.545u
xrepe49 repe48 repe49 vss rsil w=1u l=20.545u
xrepe50 repe49 vss vss rsil w=1u l=20.545u

* DAC1 COPY
* The servo is fast and passes everything upstream of vbdac, so the noise is taken at the source:
* long PMOS mirror devices for flicker, and a copy at eight DAC currents, whose noise power at the DAC is a quarter
* of a double-scale copy's. The chain is thermal-noise limited at ss_hot, so current is the lever.
* No filter sits between the servo and the DAC1 sink gate. The sink's gate leakage (39 pA at ss_hot) across a
* resistor large enough to filter in band (over 100 MOhm) would move the DAC current by several percent.
xcopy1 copydrain1 pgate vdd vdd sg13_lv_pmos w=768u l=6u ng=192 ; eight DAC currents
xdrop1a copydrain1 copyout1 vss rsil w=0.5u l=91.52u ; four 1.25 kOhm in parallel lift the copy drain to vref like rtop
xdrop1b copydrain1 copyout1 vss rsil w=0.5u l=91.52u
xdrop1c copydrain1 copyout1 vss rsil w=0.5u l=91.52u
xdrop1d copydrain1 copyout1 vss rsil w=0.5u l=91.52u
xcopyswitch1 copyout1 vdd copytail1 vss sg13_lv_nmos w=32u l=0.13u ng=32 ; eight DAC switches, held on
xcopysink1 copytail1 vbdac1 vss vss sg13_lv_nmos w=640u l=4u ng=128 ; eight DAC sinks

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
