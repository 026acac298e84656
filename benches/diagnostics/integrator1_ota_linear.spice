.subckt integrator1_ota_linear inp inn vgp vgn ginp ginn outp outn cmo cmg vocm ibias rst vdd vss

* INPUT RESISTORS
.param runit=20.545u
xrinp1 inp rinp1 vss rsil w=1u l={runit} ; 150 Ohm unit of the bias replica, 33 make R1
xrinp2 rinp1 rinp2 vss rsil w=1u l={runit}
xrinp3 rinp2 rinp3 vss rsil w=1u l={runit}
xrinp4 rinp3 rinp4 vss rsil w=1u l={runit}
xrinp5 rinp4 rinp5 vss rsil w=1u l={runit}
xrinp6 rinp5 rinp6 vss rsil w=1u l={runit}
xrinp7 rinp6 rinp7 vss rsil w=1u l={runit}
xrinp8 rinp7 rinp8 vss rsil w=1u l={runit}
xrinp9 rinp8 rinp9 vss rsil w=1u l={runit}
xrinp10 rinp9 rinp10 vss rsil w=1u l={runit}
xrinp11 rinp10 rinp11 vss rsil w=1u l={runit}
xrinp12 rinp11 rinp12 vss rsil w=1u l={runit}
xrinp13 rinp12 rinp13 vss rsil w=1u l={runit}
xrinp14 rinp13 rinp14 vss rsil w=1u l={runit}
xrinp15 rinp14 rinp15 vss rsil w=1u l={runit}
xrinp16 rinp15 rinp16 vss rsil w=1u l={runit}
xrinp17 rinp16 rinp17 vss rsil w=1u l={runit}
xrinp18 rinp17 rinp18 vss rsil w=1u l={runit}
xrinp19 rinp18 rinp19 vss rsil w=1u l={runit}
xrinp20 rinp19 rinp20 vss rsil w=1u l={runit}
xrinp21 rinp20 rinp21 vss rsil w=1u l={runit}
xrinp22 rinp21 rinp22 vss rsil w=1u l={runit}
xrinp23 rinp22 rinp23 vss rsil w=1u l={runit}
xrinp24 rinp23 rinp24 vss rsil w=1u l={runit}
xrinp25 rinp24 rinp25 vss rsil w=1u l={runit}
xrinp26 rinp25 rinp26 vss rsil w=1u l={runit}
xrinp27 rinp26 rinp27 vss rsil w=1u l={runit}
xrinp28 rinp27 rinp28 vss rsil w=1u l={runit}
xrinp29 rinp28 rinp29 vss rsil w=1u l={runit}
xrinp30 rinp29 rinp30 vss rsil w=1u l={runit}
xrinp31 rinp30 rinp31 vss rsil w=1u l={runit}
xrinp32 rinp31 rinp32 vss rsil w=1u l={runit}
xrinp33 rinp32 vgp vss rsil w=1u l={runit}
xrinn1 inn rinn1 vss rsil w=1u l={runit} ; 150 Ohm unit of the bias replica, 33 make R1
xrinn2 rinn1 rinn2 vss rsil w=1u l={runit}
xrinn3 rinn2 rinn3 vss rsil w=1u l={runit}
xrinn4 rinn3 rinn4 vss rsil w=1u l={runit}
xrinn5 rinn4 rinn5 vss rsil w=1u l={runit}
xrinn6 rinn5 rinn6 vss rsil w=1u l={runit}
xrinn7 rinn6 rinn7 vss rsil w=1u l={runit}
xrinn8 rinn7 rinn8 vss rsil w=1u l={runit}
xrinn9 rinn8 rinn9 vss rsil w=1u l={runit}
xrinn10 rinn9 rinn10 vss rsil w=1u l={runit}
xrinn11 rinn10 rinn11 vss rsil w=1u l={runit}
xrinn12 rinn11 rinn12 vss rsil w=1u l={runit}
xrinn13 rinn12 rinn13 vss rsil w=1u l={runit}
xrinn14 rinn13 rinn14 vss rsil w=1u l={runit}
xrinn15 rinn14 rinn15 vss rsil w=1u l={runit}
xrinn16 rinn15 rinn16 vss rsil w=1u l={runit}
xrinn17 rinn16 rinn17 vss rsil w=1u l={runit}
xrinn18 rinn17 rinn18 vss rsil w=1u l={runit}
xrinn19 rinn18 rinn19 vss rsil w=1u l={runit}
xrinn20 rinn19 rinn20 vss rsil w=1u l={runit}
xrinn21 rinn20 rinn21 vss rsil w=1u l={runit}
xrinn22 rinn21 rinn22 vss rsil w=1u l={runit}
xrinn23 rinn22 rinn23 vss rsil w=1u l={runit}
xrinn24 rinn23 rinn24 vss rsil w=1u l={runit}
xrinn25 rinn24 rinn25 vss rsil w=1u l={runit}
xrinn26 rinn25 rinn26 vss rsil w=1u l={runit}
xrinn27 rinn26 rinn27 vss rsil w=1u l={runit}
xrinn28 rinn27 rinn28 vss rsil w=1u l={runit}
xrinn29 rinn28 rinn29 vss rsil w=1u l={runit}
xrinn30 rinn29 rinn30 vss rsil w=1u l={runit}
xrinn31 rinn30 rinn31 vss rsil w=1u l={runit}
xrinn32 rinn31 rinn32 vss rsil w=1u l={runit}
xrinn33 rinn32 vgn vss rsil w=1u l={runit}

* INTEGRATING CAPACITORS
.param cside=57.68u
xcintp vgp outn cap_cmim w={cside} l={cside} ; 5 pF
xcintn vgn outp cap_cmim w={cside} l={cside}

* LINEAR OTA
* One pole, 39.64 dB and 275.6 MHz from int1_loop at ss_hot on the schematic. The outputs
* are ideal sources about vocm, so there is no slew, swing limit or common-mode loop.
.param gain=95.9 gmx=1m ugf=275.6e6
Gx 0 x ginp ginn {gmx}
Rx x 0 {gain/gmx}
Cx x 0 {gmx/(2*3.14159265*ugf)}
Eoutp outpx vocm x 0 0.5
Eoutn outnx vocm x 0 -0.5
Routp outpx outp 10
Routn outnx outn 10
Cinp ginp vss 0.2p ; estimate of the pair's gate capacitance
Cinn ginn vss 0.2p
Rcm cmo vss 1meg
xmbias ibias ibias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; keeps the bias block's load

* RESET
xmrstbn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xmrstbp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xmshortno outp rst outn vss sg13_lv_nmos w=16u l=0.13u ng=4 ; wide, the switches sit mid-rail at 1.08 V
xmshortpo outp rstb outn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmshortng vgp rst vgn vss sg13_lv_nmos w=16u l=0.13u ng=4
xmshortpg vgp rstb vgn vdd sg13_lv_pmos w=16u l=0.13u ng=4

.ends integrator1_ota_linear
