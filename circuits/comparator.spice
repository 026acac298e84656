.subckt comparator inp inn clk rst ipre vk0h vk0l bit dp dn vdd vss

* CLOCK AND RESET BUFFERS
mrstp rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
mrstn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

mck1p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
mck1n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
mck2p clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
mck2n clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The latch clock is gated by rstb so that the latch stays in reset while rst is high
* and the SR latch can be cleared without a fight.
menap enb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
menap2 enb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
menan enb clk enx vss sg13_lv_nmos w=1u l=0.13u ng=1
menan2 enx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
mclep clke enb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    $ drives latch tail and four precharge devices
mclen clke enb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* PREAMPLIFIER BIAS
mpb ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4       $ pin near 0.65 V at 20 uA
mpm nb ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4         $ 1:1 copy
mnb nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2            $ low overdrive, the tails sit under the pairs
mta sa nb vss vss sg13_lv_nmos w=16u l=1u ng=4           $ 40 uA, twice the reference
mtb sb nb vss vss sg13_lv_nmos w=16u l=1u ng=4           $ equal to mta, so k0 is a voltage ratio

* PREAMPLIFIER PAIRS
ma1 on inp sa vss sg13_lv_nmos w=8u l=0.5u ng=4           $ weak inversion for gm and headroom at 0.6 V
ma2 op inn sa vss sg13_lv_nmos w=8u l=0.5u ng=4
mb1 on gbp sb vss sg13_lv_nmos w=8u l=0.5u ng=4           $ matched to pair A
mb2 op gbn sb vss sg13_lv_nmos w=8u l=0.5u ng=4

* Load resistors carry the vref/rsil current, so the 0.4 V drop holds over corners.
rlp vdd on vss rsil w=0.5u l=700u                         $ 10 kOhm
rln vdd op vss rsil w=0.5u l=700u

* DIRECT PATH SWITCHES
mgp1n gbp d1 vk0l vss sg13_lv_nmos w=1u l=0.13u ng=1
mgp1p gbp dbar1 vk0l vdd sg13_lv_pmos w=1u l=0.13u ng=1
mgp0n gbp dbar1 vk0h vss sg13_lv_nmos w=1u l=0.13u ng=1
mgp0p gbp d1 vk0h vdd sg13_lv_pmos w=1u l=0.13u ng=1
mgn1n gbn d1 vk0h vss sg13_lv_nmos w=1u l=0.13u ng=1
mgn1p gbn dbar1 vk0h vdd sg13_lv_pmos w=1u l=0.13u ng=1
mgn0n gbn dbar1 vk0l vss sg13_lv_nmos w=1u l=0.13u ng=1
mgn0p gbn d1 vk0l vdd sg13_lv_pmos w=1u l=0.13u ng=1

* STRONGARM LATCH
msat st clke vss vss sg13_lv_nmos w=2u l=0.13u ng=2
msi1 xp op st vss sg13_lv_nmos w=2u l=0.13u ng=2          $ preamp gain of 5 covers its offset
msi2 xn on st vss sg13_lv_nmos w=2u l=0.13u ng=2
msn1 la lb xp vss sg13_lv_nmos w=1u l=0.13u ng=1
msn2 lb la xn vss sg13_lv_nmos w=1u l=0.13u ng=1
msp1 la lb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
msp2 lb la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
mpr1 la clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
mpr2 lb clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
mpr3 xp clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
mpr4 xn clke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR LATCH
msq1p q la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
msq2p q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
msq1n q la sq vss sg13_lv_nmos w=0.6u l=0.13u ng=1
msq2n sq qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
msb1p qb lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
msb2p qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
msb3p qb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
msb1n qb lb sb1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
msb2n sb1 q sb2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
msb3n sb2 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* RETIMING LATCHES
* One latch on q and one on qb, so that dp and dn see the same number of stages.
mtq1n q clkb lq vss sg13_lv_nmos w=0.5u l=0.13u ng=1
mtq1p q clkd lq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
miq1p dbar0 lq vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
miq1n dbar0 lq vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
mkq1p kq1 dbar0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
mkq2p lq clkb kq1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
mkq2n lq clkd kq2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
mkq1n kq2 dbar0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

mtb1n qb clkb lqb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
mtb1p qb clkd lqb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
mib1p d0 lqb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
mib1n d0 lqb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
mkb1p kb1 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
mkb2p lqb clkb kb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
mkb2n lqb clkd kb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
mkb1n kb2 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* DAC SWITCH DRIVERS
mdp1p d1 dbar0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1   $ also drives the direct path switches
mdp1n d1 dbar0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
mdp2p dbar2 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
mdp2n dbar2 d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
mdp3p dp dbar2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ two DAC switch gates and the route
mdp3n dp dbar2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

mdn1p dbar1 d0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
mdn1n dbar1 d0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
mdn2p d2 dbar1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
mdn2n d2 dbar1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
mdn3p dn d2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
mdn3n dn d2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* BIT BUFFER
mbitp bit dbar1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      $ 20 fF load
mbitn bit dbar1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
cwdp dp vss 10f    $ routes to DAC1 and DAC2, about 100 um at 0.1 fF/um
cwdn dn vss 10f

.ends comparator
