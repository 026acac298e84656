.subckt comparator inp inn clk rst ipre ik0 bit dp dn vdd vss

* CLOCK AND RESET BUFFERS
xmrstp rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ also gates the DAC drivers
xmrstn rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

xmck1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ opens the retiming latches
xmck1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmck2p clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmck2n clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The latch clock is gated by rstb so that the latch stays in reset while rst is high
* and the SR latch can be cleared without a fight.
xmenap enb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenap2 enb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenan enb clk enx vss sg13_lv_nmos w=1u l=0.13u ng=1
xmenan2 enx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmclep clke enb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    $ drives latch tail and four precharge devices
xmclen clke enb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* PREAMPLIFIER BIAS
xmpb ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4       $ ipre pin near 0.68 V at 20 uA
xmpm nb ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4         $ 1:1 copy
xmnb nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2            $ low overdrive, the tails sit under the pairs
xmta sa nb vss vss sg13_lv_nmos w=32u l=1u ng=8           $ 80 uA, four times the reference
xmtb sb nb vss vss sg13_lv_nmos w=32u l=1u ng=8           $ same as xmta, so k0 is a voltage ratio

* PREAMPLIFIER PAIRS
* Pair B's offset adds to pair A's one for one. Its gates swing by 2 Vk0 every toggle, and at
* 32 um2 their charge pulled the taps down by 13% at ss_hot against 3% at ff_cold, which put
* k0 rho outside its row. Pair B keeps pair A's W/L, and so its current density and gm, at
* 18 um2.
xma1 on inp sa vss sg13_lv_nmos w=32u l=1u ng=8            $ 32 um2, weak inversion at 40 uA
xma2 op inn sa vss sg13_lv_nmos w=32u l=1u ng=8
xmb1 on gbp sb vss sg13_lv_nmos w=24u l=0.75u ng=8         $ 18 um2, pair A's W/L
xmb2 op gbn sb vss sg13_lv_nmos w=24u l=0.75u ng=8

* Load resistors carry the vref/rsil current, so the 0.4 V drop holds over corners.
xrlp vdd on vss rsil w=0.5u l=385u                         $ 5 kOhm, 0.4 V drop
xrln vdd op vss rsil w=0.5u l=385u

* DIRECT PATH TAPS
* Vk0 is the drop of ik0 (vref over rsil) across a switched-capacitor resistor, so it follows
* T/(RC) like the integrators. The capacitor sits between ik0 and vk0base, near 0.15 V, where the
* NMOS switches are strong; matched PMOS followers lift both nodes to the taps and supply pair B's
* gate charge, so the switched capacitor never sees the data.
xrbase vk0base vss vss rsil w=0.5u l=1113u                   $ 15 kOhm, ik0 sets vk0base near 0.15 V
xcsc sca vk0base cap_cmim w=36.85u l=36.85u                  $ about 2.0 pF, k0 = 1.3 at tt with pair B's gate charge on the taps
xchold ik0 vk0base cap_cmim w=65.4u l=65.4u                  $ three times csc against ripple
xtran sca phtran ik0 vss sg13_lv_nmos w=10u l=0.13u ng=2      $ settles csc in the shortest window, ff_cold
xclear sca phclear vk0base vss sg13_lv_nmos w=10u l=0.13u ng=2
xtrandum ik0 phtranb ik0 vss sg13_lv_nmos w=5u l=0.13u        $ half-size dummies on the held side
xcleardum vk0base phclearb vk0base vss sg13_lv_nmos w=5u l=0.13u
xfollowh vss ik0 vk0h vk0h sg13_lv_pmos w=80u l=2u ng=16      $ own well, weak inversion for gm and Vgs matching
xfollowl vss vk0base vk0l vk0l sg13_lv_pmos w=80u l=2u ng=16
xsourceh vk0h ipre vdd vdd sg13_lv_pmos w=128u l=2u ng=32     $ 80 uA, so pair B's gate charge moves the followers' Vgs little
xsourcel vk0l ipre vdd vdd sg13_lv_pmos w=128u l=2u ng=32

* TAP HOLD IN RESET
* A switched capacitor has no DC path, so while rst is high the transfer stops and ik0 flows
* through rhold instead, which holds Vk0 at its nominal 39 mV from the operating point on.
xrhold ik0 holdmid vss rsil w=0.5u l=283u                     $ 3.9 kOhm with the switch
xhold holdmid rst vk0base vss sg13_lv_nmos w=10u l=0.13u ng=2

* TRANSFER PHASES
* The charge moves while clk is low, from about 0.5 ns after the falling edge to about
* 1.5 ns at tt and 2.4 ns at ss_hot, so the taps are settled when the latch decides.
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

* DIRECT PATH SWITCHES
* Wide devices, because both halves of each gate are barely on at 0.56 V with a 1.08 V
* supply and the larger pair B must settle well within half a clock.
xmgp1n gbp d1 vk0l vss sg13_lv_nmos w=6u l=0.13u ng=1
xmgp1p gbp dbar1 vk0l vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmgp0n gbp dbar1 vk0h vss sg13_lv_nmos w=6u l=0.13u ng=1
xmgp0p gbp d1 vk0h vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmgn1n gbn d1 vk0h vss sg13_lv_nmos w=6u l=0.13u ng=1
xmgn1p gbn dbar1 vk0h vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmgn0n gbn dbar1 vk0l vss sg13_lv_nmos w=6u l=0.13u ng=1
xmgn0p gbn d1 vk0l vdd sg13_lv_pmos w=6u l=0.13u ng=1

* STRONGARM LATCH
* la falls first when inp is above inn, which sets q.
* The input and cross-coupled devices are sized for offset, which the preamp gain divides.
xmsat st clke vss vss sg13_lv_nmos w=4u l=0.13u ng=4       $ for the larger input pair
xmsi1 xp op st vss sg13_lv_nmos w=8u l=1u ng=4             $ 8 um2, under 1 mV after the preamp gain
xmsi2 xn on st vss sg13_lv_nmos w=8u l=1u ng=4
xmsn1 la lb xp vss sg13_lv_nmos w=2u l=0.35u ng=1
xmsn2 lb la xn vss sg13_lv_nmos w=2u l=0.35u ng=1
xmsp1 la lb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xmsp2 lb la vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xmpr1 la clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpr2 lb clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpr3 xp clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpr4 xn clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* LATCH OUTPUT BUFFERS
* Equal inverters isolate la and lb from the SR latch, whose input load depends on its
* state and otherwise gives the latch hysteresis toward the previous decision.
xmba1p lai la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmba1n lai la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmba2p setb lai vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmba2n setb lai vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbb1p lbi lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbb1n lbi lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmbb2p resetb lbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmbb2n resetb lbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR LATCH
* The dummies on q copy the reset devices on qb, so both outputs have the same drive and load.
* Otherwise qb recovers more slowly from the retiming latch's charge at clk fall, and the DAC
* switch that turns off on a rising d lags the one on a falling d.
xmsq1p q setb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives the retiming latch at clk fall
xmsq2p q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsq3p q vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ dummy, always off
xmsq1n q setb sq vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsq2n sq qb sq2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsq3n sq2 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ dummy, always on
xmsb1p qb resetb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsb2p qb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsb3p qb rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsb1n qb resetb sn1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsb2n sn1 q sn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsb3n sn2 rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* RETIMING LATCHES
* One latch on q and one on qb, so that dp and dn see the same two stages after the clock.
xmtq1n q clkb lq vss sg13_lv_nmos w=1.5u l=0.13u ng=1    $ on the clk fall to dp path
xmtq1p q clkd lq vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmiq1p dp_in lq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmiq1n dp_in lq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmkq1p kq1 dp_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmkq2p lq clkb kq1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmkq2n lq clkd kq2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmkq1n kq2 dp_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xmtb1n qb clkb lqb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmtb1p qb clkd lqb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmib1p dn_in lqb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmib1n dn_in lqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmkb1p kb1 dn_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmkb2p lqb clkb kb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmkb2n lqb clkd kb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmkb1n kb2 dn_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* DAC SWITCH DRIVERS
* NAND with rstb: both DAC switches are on while rst is high, so each DAC sinks half its
* current from either side and the reset switches carry no differential current.
xmdpp dp dp_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ two DAC switch gates and the route
xmdpr dp rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmdpn dp dp_in dps vss sg13_lv_nmos w=6u l=0.13u ng=4      $ doubled for the series stack
xmdps dps rstb vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmdnp dn dn_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmdnr dn rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmdnn dn dn_in dns vss sg13_lv_nmos w=6u l=0.13u ng=4
xmdns dns rstb vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* DIRECT PATH SWITCH DRIVERS
* Taken from dp_in and dn_in through their own inverters, so reset does not close both
* halves of the tap switches, with an equal load on each.
xmrdpp dpr dp_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmrdpn dpr dp_in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmrdnp dnr dn_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmrdnn dnr dn_in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmsdp dbar1 dpr vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ eight switch gates
xmsdn dbar1 dpr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsnp d1 dnr vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xmsnn d1 dnr vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* BIT BUFFER
xmbitp bit dbar1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 20 fF load
xmbitn bit dbar1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
cwdp dp vss 10f    $ routes to DAC1 and DAC2, about 100 um at 0.1 fF/um
cwdn dn vss 10f

.ends comparator
