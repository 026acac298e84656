.subckt comparator inp inn clk rst ipre vk0h vk0l bit dp dn vdd vss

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
xma1 on inp sa vss sg13_lv_nmos w=16u l=0.5u ng=8          $ near weak inversion for gm and headroom at 0.6 V
xma2 op inn sa vss sg13_lv_nmos w=16u l=0.5u ng=8
xmb1 on gbp sb vss sg13_lv_nmos w=16u l=0.5u ng=8           $ matched to pair A
xmb2 op gbn sb vss sg13_lv_nmos w=16u l=0.5u ng=8

* Load resistors carry the vref/rsil current, so the 0.4 V drop holds over corners.
xrlp vdd on vss rsil w=0.5u l=385u                         $ 5 kOhm, 0.4 V drop
xrln vdd op vss rsil w=0.5u l=385u

* DIRECT PATH SWITCHES
* Wide devices, because both halves of each gate are barely on at 0.56 V with a 1.08 V
* supply and pair B must settle well within half a clock.
xmgp1n gbp d1 vk0l vss sg13_lv_nmos w=3u l=0.13u ng=1
xmgp1p gbp dbar1 vk0l vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmgp0n gbp dbar1 vk0h vss sg13_lv_nmos w=3u l=0.13u ng=1
xmgp0p gbp d1 vk0h vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmgn1n gbn d1 vk0h vss sg13_lv_nmos w=3u l=0.13u ng=1
xmgn1p gbn dbar1 vk0h vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmgn0n gbn dbar1 vk0l vss sg13_lv_nmos w=3u l=0.13u ng=1
xmgn0p gbn d1 vk0l vdd sg13_lv_pmos w=3u l=0.13u ng=1

* STRONGARM LATCH
* la falls first when inp is above inn, which sets q.
xmsat st clke vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmsi1 xp op st vss sg13_lv_nmos w=2u l=0.13u ng=2          $ offset is divided by the preamp gain of about 2.4
xmsi2 xn on st vss sg13_lv_nmos w=2u l=0.13u ng=2
xmsn1 la lb xp vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsn2 lb la xn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmsp1 la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsp2 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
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
xmsq1p q setb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives the retiming latch at clk fall
xmsq2p q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmsq1n q setb sq vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xmsq2n sq qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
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
