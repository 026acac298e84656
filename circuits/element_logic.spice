.subckt element_logic qh qbh ql qbl clk rst mode dpa dna dpb dnb up upb zero zerob down downb outh outl vdd vss

* RESET, MODE AND CLOCK BUFFERS
xrstp rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ static; four driver stacks and the toggle
xrstn rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmodep modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ static pin, four gate inputs
xmoden modeb mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xck1p clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ four times the comparator's, for four times its latches
xck1n clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xck2p clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1      $ half of clkb's, as in the comparator
xck2n clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* LOW DECISION
* In mode 0 the low decision is taken from comparator H, so both elements and both pins carry d.
* low = mode ? ql : qh, and lowb from its own gate, so that both reach the element gates together.
xsla1n lowb ql sla1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     $ twice the 0.3 um unit, two in series
xsla2n sla1 mode vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xsla3n lowb qh sla2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xsla4n sla2 modeb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xsla1p slap mode vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1    $ 2:1 for mobility, two in series
xsla2p slap ql vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsla3p lowb modeb slap vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsla4p lowb qh slap vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

xslb1n low qbl slb1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     $ same as the lowb gate
xslb2n slb1 mode vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xslb3n low qbh slb2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xslb4n slb2 modeb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xslb1p slbp mode vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xslb2p slbp qbl vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xslb3p low modeb slbp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xslb4p low qbh slbp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* CORRECTED HIGH DECISION
* hb = not (qh and low), h from the complementary rails
xhb1n hb qh shb vss sg13_lv_nmos w=0.6u l=0.13u ng=1         $ two in series
xhb2n shb low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb1p hb qh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         $ as the series NMOS, for equal edges
xhb2p hb low vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xh1n h qbh vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1          $ mirror of the hb gate
xh2n h lowb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xh1p sh qbh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xh2p h lowb sh vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* ELEMENT A
* eA = low and (qh or s), the same as dL and (dH' or s) since dH' = qh and low
xna1n nea low sna vss sg13_lv_nmos w=0.6u l=0.13u ng=1       $ nea = not eA; two in series
xna2n sna qh vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xna3n sna s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xna1p nea low vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       $ 2:1 for mobility, two in series
xna2p nea qh spa vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna3p spa s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpa1n pea lowb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1      $ pea = eA; mirror of the nea gate
xpa2n pea qbh spn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpa3n spn sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpa1p pea lowb spp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpa2p spp qbh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpa3p spp sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* ELEMENT B
* eB = low and (qh or not s)
xnb1n neb low snb vss sg13_lv_nmos w=0.6u l=0.13u ng=1       $ same as element A
xnb2n snb qh vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb3n snb sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb1p neb low vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnb2p neb qh spb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnb3p spb sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb1n peb lowb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpb2n peb qbh sqn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpb3n sqn s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpb1p peb lowb sqp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb2p sqp qbh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb3p sqp s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* LATCH DRIVERS
* Equal inverters in front of every retiming latch, so each line and its complement are
* driven through the same device when the latch opens at clk fall.
xda1p ea nea vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        $ as the comparator's SR latch into its latch
xda1n ea nea vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xda2p eab pea vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xda2n eab pea vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdb1p eb neb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb1n eb neb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdb2p ebb peb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb2n ebb peb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdh1p hc hb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdh1n hc hb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdh2p hcb h vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdh2n hcb h vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdl1p lc lowb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdl1n lc lowb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdl2p lcb low vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xdl2n lcb low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* RETIMING LATCHES
* Element lines
xta1n ea clkb lea vss sg13_lv_nmos w=1.5u l=0.13u ng=1       $ transmission gate as the comparator's
xta1p ea clkd lea vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xia1p pa lea vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1          $ as the comparator's, sets the driver's input edge
xia1n pa lea vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xka1p ka1 pa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ weak keeper, overridden by the gate
xka2p lea clkb ka1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xka2n lea clkd ka2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xka1n ka2 pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xta2n eab clkb leab vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xta2p eab clkd leab vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xia2p na leab vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xia2n na leab vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xka3p ka3 na vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xka4p leab clkb ka3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xka4n leab clkd ka4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xka3n ka4 na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xtb1n eb clkb leb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xtb1p eb clkd leb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xib1p pb leb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xib1n pb leb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xkb1p kb1 pb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkb2p leb clkb kb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkb2n leb clkd kb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkb1n kb2 pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xtb2n ebb clkb lebb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xtb2p ebb clkd lebb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xib2p nb lebb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xib2n nb lebb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xkb3p kb3 nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkb4p lebb clkb kb3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkb4n lebb clkd kb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkb3n kb4 nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Code lines
xth1n hc clkb lhc vss sg13_lv_nmos w=1.5u l=0.13u ng=1       $ same gate as the element lines
xth1p hc clkd lhc vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xih1p hn lhc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ one line driver and the output buffer
xih1n hn lhc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkh1p kh1 hn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkh2p lhc clkb kh1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkh2n lhc clkd kh2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkh1n kh2 hn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xth2n hcb clkb lhcb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xth2p hcb clkd lhcb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xih2p hp lhcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xih2n hp lhcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkh3p kh3 hp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkh4p lhcb clkb kh3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkh4n lhcb clkd kh4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkh3n kh4 hp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xtl1n lc clkb llc vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xtl1p lc clkd llc vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xil1p ln llc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xil1n ln llc vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkl1p kl1 ln vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkl2p llc clkb kl1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkl2n llc clkd kl2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkl1n kl2 ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xtl2n lcb clkb llcb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xtl2p lcb clkd llcb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xil2p lp llcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xil2n lp llcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkl3p kl3 lp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkl4p llcb clkb kl3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkl4n llcb clkd kl4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkl3n kl4 lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* DAC SWITCH DRIVERS
* NAND with rstb, so both switches of every half element conduct while rst is high. Each line
* carries half the comparator driver's switch gates on the same route, and these sizes put its
* 20-80% edges within about 1 ps of that driver's at every corner.
xdpap dpa pa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         $ two half-element switch gates and the route
xdpar dpa rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ reset only, as the comparator's
xdpan dpa pa dpas vss sg13_lv_nmos w=4.5u l=0.13u ng=3       $ series pair, the comparator's 1.5 um fingers
xdpas dpas rstb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
xdnap dna na vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdnar dna rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdnan dna na dnas vss sg13_lv_nmos w=4.5u l=0.13u ng=3
xdnas dnas rstb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

xdpbp dpb pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdpbr dpb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdpbn dpb pb dpbs vss sg13_lv_nmos w=4.5u l=0.13u ng=3
xdpbs dpbs rstb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
xdnbp dnb nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdnbr dnb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdnbn dnb nb dnbs vss sg13_lv_nmos w=4.5u l=0.13u ng=3
xdnbs dnbs rstb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3

* TAP LINE DRIVERS
* One line a code and its complement, each on the tap switch gates of both comparators.
xupp up hn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1           $ four tap switch gates and the route
xupn up hn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xupbp upb hp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xupbn upb hp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdownp down lp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xdownn down lp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdownbp downb ln vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xdownbn downb ln vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xzero1p szp ln vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2      $ two in series, twice up's pull-up
xzero2p zero hp szp vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xzero1n zero ln vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1      $ as up's
xzero2n zero hp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xzerob1p zerob lp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ as upb's
xzerob2p zerob hn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xzerob1n zerob lp szn vss sg13_lv_nmos w=2.4u l=0.13u ng=1    $ two in series, twice upb's pull-down
xzerob2n szn hn vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* OUTPUT BUFFERS
xouthp outh hn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         $ 20 fF pin load, as the comparator's bit buffer
xouthn outh hn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoutlp outl ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoutln outl ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* TOGGLE
* Flip-flop on the rising clock edge, fed from the retimed code, so s changes only while the
* retiming latches are opaque and settles long before the next decision. snext = s xnor zero,
* and s = not snext after the edge. rst holds masterb low and sb high.
xsx1n snext s sx1 vss sg13_lv_nmos w=1u l=0.13u ng=1          $ two in series into one gate
xsx2n sx1 zerob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsx3n snext sb sx2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsx4n sx2 zero vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsx1p sxp s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ 2:1 for mobility
xsx2p sxp zerob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsx3p snext sb sxp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsx4p snext zero sxp vdd sg13_lv_pmos w=2u l=0.13u ng=1

xtm1n snext clkb master vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ open while clk is low; one gate behind it
xtm1p snext clkd master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn1p smn master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ NOR with rst, two PMOS in series
xmn2p masterb rst smn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn1n masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn2n masterb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xkm1p km1 masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ weak keeper, overridden by the gate
xkm2p master clkb km1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkm2n master clkd km2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkm1n km2 masterb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

xts1n masterb clkd slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ open while clk is high; one gate behind it
xts1p masterb clkb slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsn1p sb slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         $ NAND with rstb; six gates, the keeper and s
xsn2p sb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsn1n sb slave ssn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn2n ssn rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xks1p ks1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xks2p slave clkd ks1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xks2n slave clkb ks2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xks1n ks2 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsp s sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               $ six gate inputs on s
xsn s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
cwdpa dpa vss 10f    $ routes to the A halves of DAC1 and DAC2, about 100 um at 0.1 fF/um
cwdna dna vss 10f
cwdpb dpb vss 10f
cwdnb dnb vss 10f
cwup up vss 15f      $ routes to both comparators, about 150 um
cwupb upb vss 15f
cwzero zero vss 15f
cwzerob zerob vss 15f
cwdown down vss 15f
cwdownb downb vss 15f

.ends element_logic
