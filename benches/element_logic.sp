element_logic: code correction, element swapping and retiming into the DAC half elements
.include circuits/wires.spice

.param tclk=7.8125n
.param tfirst={4*tclk/32}
.param rel1=2.5 rst2=34.6 mode2=35.6 rel2=37.5
.param tstop={tfirst+47*tclk}
.csparam cs_tclk={tclk} cs_tfirst={tfirst} cs_tstop={tstop} cs_vdd={vdd}
.csparam cs_rel1={tfirst+rel1*tclk} cs_rel2={tfirst+rel2*tclk}

* SUPPLY, REFERENCE AND BIAS BLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xloadpre ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xloadk0 ik0 vss vss rsil w=0.5u l=1113u

* CLOCK, RESET AND MODE
* Rising edges at tfirst + n tclk. rst is high for the first clocks and again for three clocks
* between the two parts, and mode falls to 0 in the middle of that second reset.
vclk clks 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tfirst+rel1*tclk} {vdd} {tfirst+rel1*tclk+100p} 0
+ {tfirst+rst2*tclk} 0 {tfirst+rst2*tclk+100p} {vdd} {tfirst+rel2*tclk} {vdd} {tfirst+rel2*tclk+100p} 0)
rrst rsts rst 50
vmode modes 0 pwl(0 {vdd} {tfirst+mode2*tclk} {vdd} {tfirst+mode2*tclk+100p} 0)
rmode modes mode 50

* DECISIONS
* Each comparator's StrongARM outputs are stood in for by PWL pulses on the latch output buffers,
* rising 0.64 ns after the rising edge and falling at the precharge after the falling edge. A
* copy of the comparator's SR latch turns them into q and qb, so the logic sees their real
* edges and their order. The pulse time puts the later of q and qb 1.2 ns after the rising edge
* at ss_hot, as for a decision within a millivolt of the threshold.
.subckt forced_latch set reset rstb q qb vdd vss
xs1p setb set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xs1n setb set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xr1p resetb reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xr1n resetb reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq1p q setb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xq2p q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xq3p q vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xq1n q setb sq vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xq2n sq qb sq2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xq3n sq2 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xb1p qb resetb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xb2p qb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xb3p qb rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xb1n qb resetb sn1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xb2n sn1 q sn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xb3n sn2 rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends forced_latch

* Mode 1 from clock 3 to 33, by code (X for dH = 1 with dL = 0): - - 0 - + 0 0 + + - X + X 0 X X - X 0 0 0 0 0 + 0 - 0 0 0 + -
* Mode 0 from clock 38 to 45, dH 1 0 0 1 1 0 1 0, with comparator L's latch at 0 1 0 1 0 1 1 0
xrstbp rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xrstbn rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
vseth seth 0 pwl(0 0 56.3041n 0 56.3641n {vdd} 59.6703n {vdd} 59.7303n 0
+ 79.7416n 0 79.8016n {vdd} 83.1078n {vdd} 83.1678n 0
+ 87.5541n 0 87.6141n {vdd} 90.9203n {vdd} 90.9803n 0
+ 103.1791n 0 103.2391n {vdd} 106.5453n {vdd} 106.6053n 0
+ 110.9916n 0 111.0516n {vdd} 114.3578n {vdd} 114.4178n 0
+ 118.8041n 0 118.8641n {vdd} 122.1703n {vdd} 122.2303n 0
+ 134.4291n 0 134.4891n {vdd} 137.7953n {vdd} 137.8553n 0
+ 142.2416n 0 142.3016n {vdd} 145.6078n {vdd} 145.6678n 0
+ 157.8666n 0 157.9266n {vdd} 161.2328n {vdd} 161.2928n 0
+ 204.7416n 0 204.8016n {vdd} 208.1078n {vdd} 208.1678n 0
+ 251.6166n 0 251.6766n {vdd} 254.9828n {vdd} 255.0428n 0
+ 298.4916n 0 298.5516n {vdd} 301.8578n {vdd} 301.9178n 0
+ 321.9291n 0 321.9891n {vdd} 325.2953n {vdd} 325.3553n 0
+ 329.7416n 0 329.8016n {vdd} 333.1078n {vdd} 333.1678n 0
+ 345.3666n 0 345.4266n {vdd} 348.7328n {vdd} 348.7928n 0)
vreseth reseth 0 pwl(0 0 25.0541n 0 25.1141n {vdd} 28.4203n {vdd} 28.4803n 0
+ 32.8666n 0 32.9266n {vdd} 36.2328n {vdd} 36.2928n 0
+ 40.6791n 0 40.7391n {vdd} 44.0453n {vdd} 44.1053n 0
+ 48.4916n 0 48.5516n {vdd} 51.8578n {vdd} 51.9178n 0
+ 64.1166n 0 64.1766n {vdd} 67.4828n {vdd} 67.5428n 0
+ 71.9291n 0 71.9891n {vdd} 75.2953n {vdd} 75.3553n 0
+ 95.3666n 0 95.4266n {vdd} 98.7328n {vdd} 98.7928n 0
+ 126.6166n 0 126.6766n {vdd} 129.9828n {vdd} 130.0428n 0
+ 150.0541n 0 150.1141n {vdd} 153.4203n {vdd} 153.4803n 0
+ 165.6791n 0 165.7391n {vdd} 169.0453n {vdd} 169.1053n 0
+ 173.4916n 0 173.5516n {vdd} 176.8578n {vdd} 176.9178n 0
+ 181.3041n 0 181.3641n {vdd} 184.6703n {vdd} 184.7303n 0
+ 189.1166n 0 189.1766n {vdd} 192.4828n {vdd} 192.5428n 0
+ 196.9291n 0 196.9891n {vdd} 200.2953n {vdd} 200.3553n 0
+ 212.5541n 0 212.6141n {vdd} 215.9203n {vdd} 215.9803n 0
+ 220.3666n 0 220.4266n {vdd} 223.7328n {vdd} 223.7928n 0
+ 228.1791n 0 228.2391n {vdd} 231.5453n {vdd} 231.6053n 0
+ 235.9916n 0 236.0516n {vdd} 239.3578n {vdd} 239.4178n 0
+ 243.8041n 0 243.8641n {vdd} 247.1703n {vdd} 247.2303n 0
+ 259.4291n 0 259.4891n {vdd} 262.7953n {vdd} 262.8553n 0
+ 306.3041n 0 306.3641n {vdd} 309.6703n {vdd} 309.7303n 0
+ 314.1166n 0 314.1766n {vdd} 317.4828n {vdd} 317.5428n 0
+ 337.5541n 0 337.6141n {vdd} 340.9203n {vdd} 340.9803n 0
+ 353.1791n 0 353.2391n {vdd} 356.5453n {vdd} 356.6053n 0)
vsetl setl 0 pwl(0 0 40.6791n 0 40.7391n {vdd} 44.0453n {vdd} 44.1053n 0
+ 56.3041n 0 56.3641n {vdd} 59.6703n {vdd} 59.7303n 0
+ 64.1166n 0 64.1766n {vdd} 67.4828n {vdd} 67.5428n 0
+ 71.9291n 0 71.9891n {vdd} 75.2953n {vdd} 75.3553n 0
+ 79.7416n 0 79.8016n {vdd} 83.1078n {vdd} 83.1678n 0
+ 87.5541n 0 87.6141n {vdd} 90.9203n {vdd} 90.9803n 0
+ 110.9916n 0 111.0516n {vdd} 114.3578n {vdd} 114.4178n 0
+ 126.6166n 0 126.6766n {vdd} 129.9828n {vdd} 130.0428n 0
+ 165.6791n 0 165.7391n {vdd} 169.0453n {vdd} 169.1053n 0
+ 173.4916n 0 173.5516n {vdd} 176.8578n {vdd} 176.9178n 0
+ 181.3041n 0 181.3641n {vdd} 184.6703n {vdd} 184.7303n 0
+ 189.1166n 0 189.1766n {vdd} 192.4828n {vdd} 192.5428n 0
+ 196.9291n 0 196.9891n {vdd} 200.2953n {vdd} 200.3553n 0
+ 204.7416n 0 204.8016n {vdd} 208.1078n {vdd} 208.1678n 0
+ 212.5541n 0 212.6141n {vdd} 215.9203n {vdd} 215.9803n 0
+ 228.1791n 0 228.2391n {vdd} 231.5453n {vdd} 231.6053n 0
+ 235.9916n 0 236.0516n {vdd} 239.3578n {vdd} 239.4178n 0
+ 243.8041n 0 243.8641n {vdd} 247.1703n {vdd} 247.2303n 0
+ 251.6166n 0 251.6766n {vdd} 254.9828n {vdd} 255.0428n 0
+ 306.3041n 0 306.3641n {vdd} 309.6703n {vdd} 309.7303n 0
+ 321.9291n 0 321.9891n {vdd} 325.2953n {vdd} 325.3553n 0
+ 337.5541n 0 337.6141n {vdd} 340.9203n {vdd} 340.9803n 0
+ 345.3666n 0 345.4266n {vdd} 348.7328n {vdd} 348.7928n 0)
vresetl resetl 0 pwl(0 0 25.0541n 0 25.1141n {vdd} 28.4203n {vdd} 28.4803n 0
+ 32.8666n 0 32.9266n {vdd} 36.2328n {vdd} 36.2928n 0
+ 48.4916n 0 48.5516n {vdd} 51.8578n {vdd} 51.9178n 0
+ 95.3666n 0 95.4266n {vdd} 98.7328n {vdd} 98.7928n 0
+ 103.1791n 0 103.2391n {vdd} 106.5453n {vdd} 106.6053n 0
+ 118.8041n 0 118.8641n {vdd} 122.1703n {vdd} 122.2303n 0
+ 134.4291n 0 134.4891n {vdd} 137.7953n {vdd} 137.8553n 0
+ 142.2416n 0 142.3016n {vdd} 145.6078n {vdd} 145.6678n 0
+ 150.0541n 0 150.1141n {vdd} 153.4203n {vdd} 153.4803n 0
+ 157.8666n 0 157.9266n {vdd} 161.2328n {vdd} 161.2928n 0
+ 220.3666n 0 220.4266n {vdd} 223.7328n {vdd} 223.7928n 0
+ 259.4291n 0 259.4891n {vdd} 262.7953n {vdd} 262.8553n 0
+ 298.4916n 0 298.5516n {vdd} 301.8578n {vdd} 301.9178n 0
+ 314.1166n 0 314.1766n {vdd} 317.4828n {vdd} 317.5428n 0
+ 329.7416n 0 329.8016n {vdd} 333.1078n {vdd} 333.1678n 0
+ 353.1791n 0 353.2391n {vdd} 356.5453n {vdd} 356.6053n 0)
xdech seth reseth rstb qh qbh vdd vss forced_latch
xdecl setl resetl rstb ql qbl vdd vss forced_latch

* DEVICE UNDER TEST
xel qh qbh ql qbl clk rst mode dpa dna dpb dnb up upb zero zerob down downb outh outl vdd vss element_logic
cpinh outh 0 20f
cpinl outl 0 20f

* DAC HALF ELEMENTS
xdac1a dpa dna d1ap d1an vbdac1 vdd vss dac_half
xdac1b dpb dnb d1bp d1bn vbdac1 vdd vss dac_half
xdac2a dpa dna d2ap d2an vbdac2 vdd vss dac_half
xdac2b dpb dnb d2bp d2bn vbdac2 vdd vss dac_half
xdac2fixed d2fp d2fn vbdac2 vdd vss dac_fixed
vd1ap d1ap 0 0.4
vd1an d1an 0 0.4
vd1bp d1bp 0 0.4
vd1bn d1bn 0 0.4
vd2ap d2ap 0 0.4
vd2an d2an 0 0.4
vd2bp d2bp 0 0.4
vd2bn d2bn 0 0.4
vd2fp d2fp 0 0.4
vd2fn d2fn 0 0.4

* TAP SWITCH GATES
* Pair B of both comparators: each code line drives four 3 um switch gates at the tap voltage.
vtap tap 0 0.56
xgup1 tap up tap vss sg13_lv_nmos w=3u l=0.13u
xgup2 tap up tap vss sg13_lv_nmos w=3u l=0.13u
xgup3 tap up tap vss sg13_lv_nmos w=3u l=0.13u
xgup4 tap up tap vss sg13_lv_nmos w=3u l=0.13u
xgzero1 tap zero tap vss sg13_lv_nmos w=3u l=0.13u
xgzero2 tap zero tap vss sg13_lv_nmos w=3u l=0.13u
xgzero3 tap zero tap vss sg13_lv_nmos w=3u l=0.13u
xgzero4 tap zero tap vss sg13_lv_nmos w=3u l=0.13u
xgdown1 tap down tap vss sg13_lv_nmos w=3u l=0.13u
xgdown2 tap down tap vss sg13_lv_nmos w=3u l=0.13u
xgdown3 tap down tap vss sg13_lv_nmos w=3u l=0.13u
xgdown4 tap down tap vss sg13_lv_nmos w=3u l=0.13u
xgupb1 tap upb tap vdd sg13_lv_pmos w=3u l=0.13u
xgupb2 tap upb tap vdd sg13_lv_pmos w=3u l=0.13u
xgupb3 tap upb tap vdd sg13_lv_pmos w=3u l=0.13u
xgupb4 tap upb tap vdd sg13_lv_pmos w=3u l=0.13u
xgzerob1 tap zerob tap vdd sg13_lv_pmos w=3u l=0.13u
xgzerob2 tap zerob tap vdd sg13_lv_pmos w=3u l=0.13u
xgzerob3 tap zerob tap vdd sg13_lv_pmos w=3u l=0.13u
xgzerob4 tap zerob tap vdd sg13_lv_pmos w=3u l=0.13u
xgdownb1 tap downb tap vdd sg13_lv_pmos w=3u l=0.13u
xgdownb2 tap downb tap vdd sg13_lv_pmos w=3u l=0.13u
xgdownb3 tap downb tap vdd sg13_lv_pmos w=3u l=0.13u
xgdownb4 tap downb tap vdd sg13_lv_pmos w=3u l=0.13u

* ROUTES
xwires vss vss vss vss vss vss vss vss vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk vss wires

.options method=gear reltol=1e-4 gshunt=1e-12 klu

.control
set num_threads=1
save v(clk) v(qh) v(qbh) v(ql) v(qbl) v(outh) v(outl) v(up) v(upb) v(zero) v(zerob) v(down) v(downb)
+ v(dpa) v(dna) v(dpb) v(dnb) v(xel.s) v(xel.ea) v(xel.eab) v(xel.eb) v(xel.ebb) v(xel.hc) v(xel.hcb)
+ v(xel.lc) v(xel.lcb) i(vd1ap) i(vd1an) i(vd1bp) i(vd1bn) i(vd2ap) i(vd2an) i(vd2bp) i(vd2bn)
tran 5p $&cs_tstop 0 100p
if length(time) lt 1000
  echo "element_logic failed: the transient did not run"
  quit 1
end

* 5 ps grid, so sample k sits at k times 5 ps
linearize v(clk) v(qh) v(qbh) v(ql) v(qbl) v(outh) v(outl) v(up) v(upb) v(zero) v(zerob) v(down) v(downb)
+ v(dpa) v(dna) v(dpb) v(dnb) v(xel.s) v(xel.ea) v(xel.eab) v(xel.eb) v(xel.ebb) v(xel.hc) v(xel.hcb)
+ v(xel.lc) v(xel.lcb) i(vd1ap) i(vd1an) i(vd1bp) i(vd1bn) i(vd2ap) i(vd2an) i(vd2bp) i(vd2bn)

* PATTERN AND EXPECTED CODES
* The decisions of every clock as in the pulses above, then the codes and element drives that
* the correction and swapping rules give, with s cleared in every clock that rst holds.
compose dh values 0 0 0 0 0 0 0 1 0 0 1 1 0 1 1 1 0 1 1 0 1 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 1 0 0 1 1 0 1 0 0
compose dl values 0 0 0 0 0 1 0 1 1 1 1 1 0 0 1 0 1 0 0 0 0 1 1 1 1 1 1 1 0 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 1 0 0
compose modes values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0
compose valid values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 0
compose resets values 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0
let nclk = length(dh)
let ea = vector(nclk)
let eb = vector(nclk)
let hx = vector(nclk)
let lx = vector(nclk)
let toggle = 0
let n = 0
while n lt nclk
  let low = dl[n]
  if modes[n] eq 0
    let low = dh[n]
  end
  let hx[n] = dh[n] * low
  let lx[n] = low
  let ea[n] = low * ((hx[n] + toggle) gt 0)
  let eb[n] = low * ((hx[n] + 1 - toggle) gt 0)
  if valid[n] eq 1
    if low - hx[n] eq 1
      let toggle = 1 - toggle
    end
  end
  if resets[n] eq 1
    let toggle = 0
  end
  let n = n + 1
end

let grid = 5p
let half = $&cs_vdd / 2
let tol = 0.1 * $&cs_vdd

* TOGGLE AFTER RELEASE
* s from each release through the first rising edge after it
let sworst = 0
let r = 0
while r lt 2
  let trel = $&cs_rel1
  if r eq 1
    let trel = $&cs_rel2
  end
  let k0 = floor(trel / grid)
  let k1 = k0 + floor($&cs_tclk / grid)
  let top = vecmax(v(xel.s)[k0,k1])
  if top gt sworst
    let sworst = top
  end
  let r = r + 1
end
let toggle_flag = sworst lt tol

* CODES AT THE PINS, TAP LINES AND ELEMENTS
* Decision n reaches the pins and the DACs at falling edge n and is read 0.8 clocks later.
let errors = 0
let checked = 0
let zeros = 0
let apos = 0
let bpos = 0
let n = 0
while n lt nclk
  if valid[n] eq 1
    let k = floor(($&cs_tfirst + (n + 1.3) * $&cs_tclk) / grid)
    let checked = checked + 1
    let bad = 0
    let bad = bad + ((v(outh)[k] gt half) ne hx[n])
    let bad = bad + ((v(outl)[k] gt half) ne lx[n])
    let y = hx[n] + lx[n] - 1
    let bad = bad + ((v(up)[k] gt half) ne (y gt 0)) + ((v(upb)[k] gt half) ne (y le 0))
    let bad = bad + ((v(zero)[k] gt half) ne (y eq 0)) + ((v(zerob)[k] gt half) ne (y ne 0))
    let bad = bad + ((v(down)[k] gt half) ne (y lt 0)) + ((v(downb)[k] gt half) ne (y ge 0))
    let ia1 = i(vd1an)[k] - i(vd1ap)[k]
    let ib1 = i(vd1bn)[k] - i(vd1bp)[k]
    let ia2 = i(vd2an)[k] - i(vd2ap)[k]
    let ib2 = i(vd2bn)[k] - i(vd2bp)[k]
    let sa1 = abs(i(vd1an)[k]) + abs(i(vd1ap)[k])
    let sb1 = abs(i(vd1bn)[k]) + abs(i(vd1bp)[k])
    let sa2 = abs(i(vd2an)[k]) + abs(i(vd2ap)[k])
    let sb2 = abs(i(vd2bn)[k]) + abs(i(vd2bp)[k])
    let pa1 = ia1 gt 0.8 * sa1
    let pb1 = ib1 gt 0.8 * sb1
    let bad = bad + (pa1 ne ea[n]) + ((ia1 lt -0.8 * sa1) ne (1 - ea[n]))
    let bad = bad + (pb1 ne eb[n]) + ((ib1 lt -0.8 * sb1) ne (1 - eb[n]))
    let bad = bad + ((ia2 gt 0.8 * sa2) ne ea[n]) + ((ia2 lt -0.8 * sa2) ne (1 - ea[n]))
    let bad = bad + ((ib2 gt 0.8 * sb2) ne eb[n]) + ((ib2 lt -0.8 * sb2) ne (1 - eb[n]))
    let ks = floor(($&cs_tfirst + n * $&cs_tclk) / grid)
    let kf = floor(($&cs_tfirst + (n + 0.5) * $&cs_tclk) / grid) - 4
    let bad = bad + (vecmax(abs(v(dpa)[ks,kf] - v(dpa)[ks])) gt tol) + (vecmax(abs(v(dna)[ks,kf] - v(dna)[ks])) gt tol)
    let bad = bad + (vecmax(abs(v(dpb)[ks,kf] - v(dpb)[ks])) gt tol) + (vecmax(abs(v(dnb)[ks,kf] - v(dnb)[ks])) gt tol)
    if bad gt 0
      let errors = errors + 1
      let show = vector(6)
      let show[0] = dh[n]
      let show[1] = dl[n]
      let show[2] = modes[n]
      let show[3] = y
      let show[4] = ea[n]
      let show[5] = eb[n]
      echo "clock $&n missed: dh dl mode, expected y eA eB = $&show"
    end
    if y eq 0
      let zeros = zeros + 1
      let apos = apos + pa1
      let bpos = bpos + pb1
    end
  end
  let n = n + 1
end

if checked lt 39
  echo "element_logic failed: fewer clocks were checked than the pattern holds"
  quit 1
end

* LOGIC LEAD
* From the last moment a latch input is more than 10% of the supply from its final level,
* after the rising edge, to the falling edge that opens the latch.
let lead = 100
let arrival = 0
let n = 0
while n lt nclk
  if valid[n] eq 1
    let ks = floor(($&cs_tfirst + n * $&cs_tclk) / grid)
    let kf = floor(($&cs_tfirst + (n + 0.5) * $&cs_tclk) / grid)
    let count = kf - ks + 1
    let index = vector(count) + 1
    let latest = 0
    let inputs = 0
    while inputs lt 8
      if inputs eq 0
        let wave = v(xel.ea)[ks,kf]
      end
      if inputs eq 1
        let wave = v(xel.eab)[ks,kf]
      end
      if inputs eq 2
        let wave = v(xel.eb)[ks,kf]
      end
      if inputs eq 3
        let wave = v(xel.ebb)[ks,kf]
      end
      if inputs eq 4
        let wave = v(xel.hc)[ks,kf]
      end
      if inputs eq 5
        let wave = v(xel.hcb)[ks,kf]
      end
      if inputs eq 6
        let wave = v(xel.lc)[ks,kf]
      end
      if inputs eq 7
        let wave = v(xel.lcb)[ks,kf]
      end
      let last = vecmax((abs(wave - wave[count - 1]) gt tol) * index)
      if last gt latest
        let latest = last
      end
      let inputs = inputs + 1
    end
    let slack = (count - latest) * grid * 1e9
    if slack lt lead
      let lead = slack
    end
    let sources = 0
    while sources lt 4
      if sources eq 0
        let wave = v(qh)[ks,kf]
      end
      if sources eq 1
        let wave = v(qbh)[ks,kf]
      end
      if sources eq 2
        let wave = v(ql)[ks,kf]
      end
      if sources eq 3
        let wave = v(qbl)[ks,kf]
      end
      let last = vecmax((abs(wave - wave[count - 1]) gt tol) * index) * grid * 1e9
      if last gt arrival
        let arrival = last
      end
      let sources = sources + 1
    end
  end
  let n = n + 1
end

* FIGURES
let difference = abs(apos - bpos)
echo "toggle_peak_after_release_v = $&sworst"
echo "toggle_after_reset = $&toggle_flag"
echo "code0_clocks = $&zeros"
echo "a_positive = $&apos"
echo "b_positive = $&bpos"
echo "element_errors = $&errors"
echo "element_ab_difference = $&difference"
echo "arrival_ns = $&arrival"
echo "logic_lead_ns = $&lead"

* DRIVE EDGES
* Falling clock edge to 50% of each element drive, on every clock that changes that drive.
* Every measure starts from zero and must land after its edge, because a failed measure
* inside the loop would keep the previous clock's value.
let on_worst = 0
let off_worst = 0
let sums = vector(8) * 0
let counts = vector(8) * 0
let missed = 0
let n = 1
while n lt nclk
  if valid[n] eq 1
    let tstart = $&cs_tfirst + (n + 0.4) * $&cs_tclk
    let kf = floor(($&cs_tfirst + (n + 0.5) * $&cs_tclk) / grid) - 4
    let kw = kf + floor(1n / grid)
    let tclock = 0
    meas tran tclock when v(clk)=$&half fall=1 td=$&tstart > /dev/null
    let missed = missed + (tclock lt tstart)
    let element = 0
    while element lt 2
      let before = v(dpa)[kf] gt half
      let after = v(dpa)[kw] gt half
      if element eq 1
        let before = v(dpb)[kf] gt half
        let after = v(dpb)[kw] gt half
      end
      if before ne after
        let tp = 0
        let tn = 0
        if element eq 0
          meas tran tp when v(dpa)=$&half cross=1 td=$&tclock > /dev/null
          meas tran tn when v(dna)=$&half cross=1 td=$&tclock > /dev/null
        else
          meas tran tp when v(dpb)=$&half cross=1 td=$&tclock > /dev/null
          meas tran tn when v(dnb)=$&half cross=1 td=$&tclock > /dev/null
        end
        let missed = missed + (tp le tclock) + (tn le tclock)
        let turn_on = (tn - tclock) * 1e12
        let turn_off = (tp - tclock) * 1e12
        if after eq 1
          let turn_on = (tp - tclock) * 1e12
          let turn_off = (tn - tclock) * 1e12
        end
        if turn_on gt on_worst
          let on_worst = turn_on
        end
        if turn_off gt off_worst
          let off_worst = turn_off
        end
        let slot = 4 * element + 2 * after
        let other = slot + 1
        let sums[slot] = sums[slot] + turn_on
        let sums[other] = sums[other] + turn_off
        let counts[slot] = counts[slot] + 1
        let counts[other] = counts[other] + 1
      end
      let element = element + 1
    end
  end
  let n = n + 1
end

if missed gt 0
  echo "element_logic failed: $&missed clock or drive edges were not found"
  quit 1
end
if vecmin(counts) eq 0
  echo "element_logic failed: an element drive never changed in both directions"
  quit 1
end

* Rising against falling decision, for the line that turns on and the line that turns off
let means = sums / counts
let skew = vecmax(abs(means[0,1] - means[2,3]))
let skew_b = vecmax(abs(means[4,5] - means[6,7]))
if skew_b gt skew
  let skew = skew_b
end
let on_ns = on_worst / 1000
let off_ns = off_worst / 1000
echo "drive_on_delay_ns = $&on_ns"
echo "drive_off_delay_ns = $&off_ns"
echo "drive_skew_ps = $&skew"

.endc

.end
