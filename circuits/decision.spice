.subckt decision inp inn gbp gbn clk rst en ipre q qb vdd vss

* CLOCK, RESET AND ENABLE BUFFERS
xmrstp rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ SR latch reset and the clock gate
xmrstn rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmoffp off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ static, one bias switch
xmoffn off en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The latch clock is gated by rstb and en, so the latch stays precharged while rst is high or
* the comparator is disabled, and the SR latch holds its reset state.
xmenap enb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenap2 enb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenap3 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenan enb clk enx vss sg13_lv_nmos w=1.5u l=0.13u ng=1      $ three in series, the comparator's edge
xmenan2 enx rstb eny vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmenan3 eny en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmclep clke enb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    $ drives latch tail and four precharge devices
xmclen clke enb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* PREAMPLIFIER BIAS
* The diode that sets ipre sits in the taps block, one for every mirror on the line, so both
* comparators and the tap followers copy the same 20 uA.
* Disabling stops only pair B's tail. Pair A keeps its current, because with its tail off its
* gates would load v2 with about 150 fF less a side and move integrator2's load between modes.
xmpm nb ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4         $ 1:1 copy
xmnb nb nb vss vss sg13_lv_nmos w=8u l=1u ng=2            $ low overdrive, the tails sit under the pairs
xmbon nbb en nb vss sg13_lv_nmos w=1u l=0.13u ng=1          $ static, carries no current
xmboff nbb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmta sa nb vss vss sg13_lv_nmos w=32u l=1u ng=8           $ 80 uA, four times the reference
xmtb sb nbb vss vss sg13_lv_nmos w=32u l=1u ng=8          $ same as xmta, so the shifts are voltage ratios

* PREAMPLIFIER PAIRS
xma1 on inp sa vss sg13_lv_nmos w=32u l=1u ng=8            $ 32 um2, weak inversion at 40 uA
xma2 op inn sa vss sg13_lv_nmos w=32u l=1u ng=8
xmb1 on gbp sb vss sg13_lv_nmos w=24u l=0.75u ng=8         $ 18 um2, pair A's W/L
xmb2 op gbn sb vss sg13_lv_nmos w=24u l=0.75u ng=8

xrlp vdd on vss rsil w=0.5u l=385u                         $ 5 kOhm, 0.4 V drop at the vref/rsil current
xrln vdd op vss rsil w=0.5u l=385u

* STRONGARM LATCH
* la falls first when inp is above inn, which sets q.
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
* Equal inverters isolate la and lb from the SR latch, whose state-dependent load would
* otherwise give the latch hysteresis toward the previous decision.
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
xmsq1p q setb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives the element logic gates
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

.ends decision
