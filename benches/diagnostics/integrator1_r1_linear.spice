.subckt integrator1_r1_linear inp inn vgp vgn ginp ginn outp outn cmo cmg vocm ibias rst vdd vss

* INPUT RESISTORS
* Linear stand-in for R1: a conductance equal to that of a 33-unit rsil replica with 0.2 V
* across it (0.6 V to 0.4 V, the operating point), so it follows the corner's sheet
* resistance and temperature but carries no voltage coefficient.
.param runit=20.545u
Vreplica replica vss 0.6
Vreplicavg replicavg vss 0.4
xreplica1 replica rep1 vss rsil w=1u l={runit}
xreplica2 rep1 rep2 vss rsil w=1u l={runit}
xreplica3 rep2 rep3 vss rsil w=1u l={runit}
xreplica4 rep3 rep4 vss rsil w=1u l={runit}
xreplica5 rep4 rep5 vss rsil w=1u l={runit}
xreplica6 rep5 rep6 vss rsil w=1u l={runit}
xreplica7 rep6 rep7 vss rsil w=1u l={runit}
xreplica8 rep7 rep8 vss rsil w=1u l={runit}
xreplica9 rep8 rep9 vss rsil w=1u l={runit}
xreplica10 rep9 rep10 vss rsil w=1u l={runit}
xreplica11 rep10 rep11 vss rsil w=1u l={runit}
xreplica12 rep11 rep12 vss rsil w=1u l={runit}
xreplica13 rep12 rep13 vss rsil w=1u l={runit}
xreplica14 rep13 rep14 vss rsil w=1u l={runit}
xreplica15 rep14 rep15 vss rsil w=1u l={runit}
xreplica16 rep15 rep16 vss rsil w=1u l={runit}
xreplica17 rep16 rep17 vss rsil w=1u l={runit}
xreplica18 rep17 rep18 vss rsil w=1u l={runit}
xreplica19 rep18 rep19 vss rsil w=1u l={runit}
xreplica20 rep19 rep20 vss rsil w=1u l={runit}
xreplica21 rep20 rep21 vss rsil w=1u l={runit}
xreplica22 rep21 rep22 vss rsil w=1u l={runit}
xreplica23 rep22 rep23 vss rsil w=1u l={runit}
xreplica24 rep23 rep24 vss rsil w=1u l={runit}
xreplica25 rep24 rep25 vss rsil w=1u l={runit}
xreplica26 rep25 rep26 vss rsil w=1u l={runit}
xreplica27 rep26 rep27 vss rsil w=1u l={runit}
xreplica28 rep27 rep28 vss rsil w=1u l={runit}
xreplica29 rep28 rep29 vss rsil w=1u l={runit}
xreplica30 rep29 rep30 vss rsil w=1u l={runit}
xreplica31 rep30 rep31 vss rsil w=1u l={runit}
xreplica32 rep31 rep32 vss rsil w=1u l={runit}
xreplica33 rep32 replicavg vss rsil w=1u l={runit}
Brinp inp vgp I = v(inp, vgp) * (-i(Vreplica)) / 0.2
Brinn inn vgn I = v(inn, vgn) * (-i(Vreplica)) / 0.2
Crinp vgp vss 50f ; about half of the string's capacitance to the substrate
Crinn vgn vss 50f

* INTEGRATING CAPACITORS
* C1 = 5 pF, R2 = 5 kOhm and C2 = 6.5 pF make the 30 mV loop unit at the comparator
* for k0 = 1.4 and k1 = 3.2 of the loop-search table (doc/loop_search.md).
.param cside=57.68u
xcintp vgp outn cap_cmim w={cside} l={cside} ; 5 pF
xcintn vgn outp cap_cmim w={cside} l={cside}

* BIAS
* The output sources get their own gate node (pbias). On the tail gate, the output swing
* coupled through their Cgd closes a positive common-mode loop.
xmbias ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; 20 uA from the pin, 4 um fingers in every copy, wide for a low tail vdsat
xmnfeed nbias ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6
xmnbias nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
xmpfeed pbias nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 ; about 33 uA
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcbyi ibias vdd cap_cmim w=20u l=20u ; 0.6 pF
xcbyp pbias vdd cap_cmim w=20u l=20u

* FIRST STAGE
xmtail tail ibias vdd vdd sg13_lv_pmos w=288u l=0.5u ng=72 ; 240 uA, keeps vdsat clear of its vds at ss_cold
xminp firstn ginp tail tail sg13_lv_pmos w=160u l=0.5u ng=16 ; near weak inversion, own well for headroom at 0.4 V, wide for gm and a low vsg
xminn firstp ginn tail tail sg13_lv_pmos w=160u l=0.5u ng=16
* The input common mode follows the output through the integrating capacitors, and the tail
* turns it into first-stage current. The diode and cross-coupled loads keep the first-stage
* common-mode resistance near 1 kOhm, so that loop stays well below unity gain.
xmloadp firstp cmg vss vss sg13_lv_nmos w=6u l=1u ng=4 ; CMFB share of the load, twice xmcdiode, short for a fast cmg node
xmloadn firstn cmg vss vss sg13_lv_nmos w=6u l=1u ng=4
xmdiop firstp firstp vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ; low common-mode resistance
xmdion firstn firstn vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xmcrossp firstp firstn vss vss sg13_lv_nmos w=6u l=0.3u ng=3 ; 0.75 of the diode, restores differential gain
xmcrossn firstn firstp vss vss sg13_lv_nmos w=6u l=0.3u ng=3

* SECOND STAGE
xmdrvp outp firstn vss vss sg13_lv_nmos w=120u l=0.3u ng=60 ; 15 times the load diode
xmdrvn outn firstp vss vss sg13_lv_nmos w=120u l=0.3u ng=60
xmsrcp outp pbias vdd vdd sg13_lv_pmos w=256u l=0.5u ng=64 ; 16 times pbias
xmsrcn outn pbias vdd vdd sg13_lv_pmos w=256u l=0.5u ng=64

* COMPENSATION
xrzp outp zp vss rsil w=1u l=85u ; 0.6 kOhm, zero near the second pole
xrzn outn zn vss rsil w=1u l=85u
xccp zp firstn cap_cmim w=19u l=19u ; 0.54 pF, sets the unity-gain frequency with the pair gm
xccn zn firstp cap_cmim w=19u l=19u

* COMMON-MODE FEEDBACK
* Each 20 kOhm sense resistor is 16 series units, as drawn. The unit is 91.56 um rather
* than 1485/16 um so that the two extra contacts a unit keep the total at 20 kOhm.
.param sunit=91.56u
xrsensep1 outp rsensep1 vss rsil w=0.5u l={sunit}
xrsensep2 rsensep1 rsensep2 vss rsil w=0.5u l={sunit}
xrsensep3 rsensep2 rsensep3 vss rsil w=0.5u l={sunit}
xrsensep4 rsensep3 rsensep4 vss rsil w=0.5u l={sunit}
xrsensep5 rsensep4 rsensep5 vss rsil w=0.5u l={sunit}
xrsensep6 rsensep5 rsensep6 vss rsil w=0.5u l={sunit}
xrsensep7 rsensep6 rsensep7 vss rsil w=0.5u l={sunit}
xrsensep8 rsensep7 rsensep8 vss rsil w=0.5u l={sunit}
xrsensep9 rsensep8 rsensep9 vss rsil w=0.5u l={sunit}
xrsensep10 rsensep9 rsensep10 vss rsil w=0.5u l={sunit}
xrsensep11 rsensep10 rsensep11 vss rsil w=0.5u l={sunit}
xrsensep12 rsensep11 rsensep12 vss rsil w=0.5u l={sunit}
xrsensep13 rsensep12 rsensep13 vss rsil w=0.5u l={sunit}
xrsensep14 rsensep13 rsensep14 vss rsil w=0.5u l={sunit}
xrsensep15 rsensep14 rsensep15 vss rsil w=0.5u l={sunit}
xrsensep16 rsensep15 sense vss rsil w=0.5u l={sunit}
xrsensen1 outn rsensen1 vss rsil w=0.5u l={sunit}
xrsensen2 rsensen1 rsensen2 vss rsil w=0.5u l={sunit}
xrsensen3 rsensen2 rsensen3 vss rsil w=0.5u l={sunit}
xrsensen4 rsensen3 rsensen4 vss rsil w=0.5u l={sunit}
xrsensen5 rsensen4 rsensen5 vss rsil w=0.5u l={sunit}
xrsensen6 rsensen5 rsensen6 vss rsil w=0.5u l={sunit}
xrsensen7 rsensen6 rsensen7 vss rsil w=0.5u l={sunit}
xrsensen8 rsensen7 rsensen8 vss rsil w=0.5u l={sunit}
xrsensen9 rsensen8 rsensen9 vss rsil w=0.5u l={sunit}
xrsensen10 rsensen9 rsensen10 vss rsil w=0.5u l={sunit}
xrsensen11 rsensen10 rsensen11 vss rsil w=0.5u l={sunit}
xrsensen12 rsensen11 rsensen12 vss rsil w=0.5u l={sunit}
xrsensen13 rsensen12 rsensen13 vss rsil w=0.5u l={sunit}
xrsensen14 rsensen13 rsensen14 vss rsil w=0.5u l={sunit}
xrsensen15 rsensen14 rsensen15 vss rsil w=0.5u l={sunit}
xrsensen16 rsensen15 sense vss rsil w=0.5u l={sunit}
xcsensep outp sense cap_cmim w=11.5u l=11.5u ; 0.2 pF, bypasses the resistor capacitance
xcsensen outn sense cap_cmim w=11.5u l=11.5u
xmctail ctail nbias vss vss sg13_lv_nmos w=48u l=1u ng=12 ; 60 uA
xmcsense csd sense ctail vss sg13_lv_nmos w=10u l=1u ng=2 ; long, so the fast path stays at modest gain
xmcref crd vocm ctail vss sg13_lv_nmos w=10u l=1u ng=2
xmcsload csd csd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xmcrload crd crd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xmcmirror cmo crd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 2/3 of crload, xmainj supplies the rest
xmcdiode cmo cmo vss vss sg13_lv_nmos w=3u l=1u ng=2 ; small gate area with the loads

* SLOW COMMON-MODE PATH
* A higher first-stage common-mode resistance would strengthen the tail loop above, so the
* fast path alone leaves tens of mV of output common-mode error. A second, slow amplifier
* integrates that error on xcaux and trims the load current through xmainj. Its pole lies far
* below the common-mode crossover, so it adds DC gain at little cost in phase margin.
xmatail atail nbias vss vss sg13_lv_nmos w=4u l=1u ; 5 uA, a quarter of xmnbias
xmasense adiode sense atail vss sg13_lv_nmos w=2u l=1u
xmaref aout vocm atail vss sg13_lv_nmos w=2u l=1u
xmadiode adiode adiode vdd vdd sg13_lv_pmos w=4u l=2u ; long for output resistance, wide for headroom at ss_hot
xmamirror aout adiode vdd vdd sg13_lv_pmos w=4u l=2u
xcaux aout vdd cap_cmim w=36.5u l=36.5u ; 2 pF, slow pole
xmainj cmo aout vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; about 13 uA into cmo, scaled with xmadiode so aout sits near adiode

* RESET
xmrstbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xmrstbp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmshortno outp rst outn vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide, the switches sit mid-rail at 1.08 V
xmshortpo outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmshortng vgp rst vgn vss sg13_lv_nmos w=16u l=0.13u ng=4
xmshortpg vgp rstb vgn vdd sg13_lv_pmos w=16u l=0.13u ng=4
* The DAC current through the vg short leaves a few mV across the OTA input, enough to drive
* the outputs into the output short. xmshortf flattens the first-stage gain during reset so
* the OTA stays in its linear range.
xmshortf firstp rst firstn vss sg13_lv_nmos w=16u l=0.13u ng=4

.ends integrator1_r1_linear
