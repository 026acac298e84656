.subckt integrator2 inp inn vgp vgn ginp ginn outp outn cmo cmg vocm ibias rst vdd vss

* INPUT RESISTORS
.param rlength=727.3u
xrinp inp vgp vss rsil w=1u l={rlength} ; 5 kOhm
xrinn inn vgn vss rsil w=1u l={rlength}

* INTEGRATING CAPACITORS
.param cside=65.77u
xcintp vgp outn cap_cmim w={cside} l={cside} ; 6.5 pF
xcintn vgn outp cap_cmim w={cside} l={cside}

* BIAS
* The output sources get their own gate node (pbias). On the tail gate, the output swing
* coupled through their Cgd closes a positive common-mode loop.
xmbias ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 20 uA from the pin, 4 um fingers in every copy
xmnfeed nbias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xmnbias nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
xmpfeed pbias nbias vss vss sg13_lv_nmos w=24u l=1u ng=6 ; about 33 uA
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xcbyi ibias vdd cap_cmim w=20u l=20u ; 0.6 pF
xcbyp pbias vdd cap_cmim w=20u l=20u

* FIRST STAGE
xmtail tail ibias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40 ; 200 uA
xminp firstn ginp tail tail sg13_lv_pmos w=60u l=0.5u ng=6 ; near weak inversion, own well for headroom at 0.4 V
xminn firstp ginn tail tail sg13_lv_pmos w=60u l=0.5u ng=6
* The input common mode follows the output through the integrating capacitors, and the tail
* turns it into first-stage current. The diode and cross-coupled loads keep the first-stage
* common-mode resistance near 1 kOhm, so that loop stays well below unity gain.
xmloadp firstp cmg vss vss sg13_lv_nmos w=9u l=2u ng=3 ; CMFB share of the load
xmloadn firstn cmg vss vss sg13_lv_nmos w=9u l=2u ng=3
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
xccp zp firstn cap_cmim w=15u l=15u
xccn zn firstp cap_cmim w=15u l=15u

* COMMON-MODE FEEDBACK
xrsensep outp sense vss rsil w=0.5u l=1485u ; 20 kOhm
xrsensen outn sense vss rsil w=0.5u l=1485u
xcsensep outp sense cap_cmim w=11.5u l=11.5u ; 0.2 pF, bypasses the resistor capacitance
xcsensen outn sense cap_cmim w=11.5u l=11.5u
xmctail ctail nbias vss vss sg13_lv_nmos w=48u l=1u ng=12 ; 60 uA
xmcsense csd sense ctail vss sg13_lv_nmos w=10u l=0.5u ng=2 ; small gate keeps the sense pole high
xmcref crd vocm ctail vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcsload csd csd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xmcrload crd crd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xmcmirror cmo crd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xmcdiode cmo cmo vss vss sg13_lv_nmos w=6u l=2u ng=2

* RESET
xmrstbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xmrstbp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmshortno outp rst outn vss sg13_lv_nmos w=4u l=0.13u
xmshortpo outp rstb outn vdd sg13_lv_pmos w=4u l=0.13u
xmshortng vgp rst vgn vss sg13_lv_nmos w=4u l=0.13u
xmshortpg vgp rstb vgn vdd sg13_lv_pmos w=4u l=0.13u

.ends integrator2
