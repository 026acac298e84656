.subckt integrator2 inp inn vgp vgn ginp ginn outp outn cmo cmg vocm ibias rst vdd vss

* INPUT RESISTORS
.param rlength=727.3u
xrinp inp vgp vss rsil w=1u l={rlength} ; 5 kOhm
xrinn inn vgn vss rsil w=1u l={rlength}

* INTEGRATING CAPACITORS
* 6.5 pF sets the 30.05 mV loop unit at v2 (I1 T^2 / C1 R2 C2), the scale of k0 = 1.3 and of the
* comparator offset. k1 = 2.2 comes from the 55 uA switched part of DAC2, so C2 is not tied to it.
.param cside=65.77u
xcintp vgp outn cap_cmim w={cside} l={cside} ; 6.5 pF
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
xmtail tail ibias vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60 ; 200 uA, keeps vdsat clear of its vds at ss_cold
xminp firstn ginp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 ; near weak inversion, own well for headroom at 0.4 V, wide for gm and a low vsg
xminn firstp ginn tail tail sg13_lv_pmos w=120u l=0.5u ng=12
* The input common mode follows the output through the integrating capacitors, and the tail
* turns it into first-stage current. The diode and cross-coupled loads keep the first-stage
* common-mode resistance near 1 kOhm, so that loop stays well below unity gain.
xmloadp firstp cmg vss vss sg13_lv_nmos w=4.5u l=1u ng=3 ; CMFB share of the load, 1.5 times xmcdiode, short for a fast cmg node
xmloadn firstn cmg vss vss sg13_lv_nmos w=4.5u l=1u ng=3
xmdiop firstp firstp vss vss sg13_lv_nmos w=8u l=0.3u ng=4 ; low common-mode resistance
xmdion firstn firstn vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xmcrossp firstp firstn vss vss sg13_lv_nmos w=6u l=0.3u ng=3 ; 0.75 of the diode, restores differential gain
xmcrossn firstn firstp vss vss sg13_lv_nmos w=6u l=0.3u ng=3

* SECOND STAGE
xmdrvp outp firstn vss vss sg13_lv_nmos w=88u l=0.3u ng=44 ; 11 times the load diode
xmdrvn outn firstp vss vss sg13_lv_nmos w=88u l=0.3u ng=44
xmsrcp outp pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40 ; 10 times pbias
xmsrcn outn pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40

* COMPENSATION
xrzp outp zp vss rsil w=1u l=85u ; 0.6 kOhm, zero near the second pole
xrzn outn zn vss rsil w=1u l=85u
xccp zp firstn cap_cmim w=18u l=18u ; 0.49 pF, sets the unity-gain frequency with the pair gm
xccn zn firstp cap_cmim w=18u l=18u

* COMMON-MODE FEEDBACK
xrsensep outp sense vss rsil w=0.5u l=1485u ; 20 kOhm
xrsensen outn sense vss rsil w=0.5u l=1485u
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

.ends integrator2
