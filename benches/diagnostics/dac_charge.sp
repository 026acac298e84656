DAC1 transition charge against the virtual-ground voltage
.include circuits/wires.spice

.param tclk=7.8125n
.param edge=100p
.param span={16*tclk}
.param vcm=0.4
.param tstep={tclk/256}
.param tstop={14*span}
.csparam cs_tclk={tclk} cs_step={tstep} cs_stop={tstop}

* LOOP FIGURES AT SS_HOT
* Per side, the virtual ground at a DAC edge sits near (u - d_old) V1unit / (rho wu T) / 2, with u
* the input and d_old the code before the edge, in loop units (rho 1.5285, OTA1 at 275.6 MHz). The
* transition density of model/loop.py over DC inputs of -0.5 to 0.5 FS, zero left out for its
* idle tone, is density0 + density2 u^2. The tt loop (3.342 mV, 0.788, -1.158) moves the H3
* estimate by under 0.1 dB, so one set serves every corner.
.param edge_mv_per_unit=3.022
.param density0=0.815
.param density2=-1.270
.param amplitude=0.5
.csparam cs_edge={edge_mv_per_unit} cs_rho0={density0} cs_rho2={density2} cs_amplitude={amplitude}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50

* CODE PATTERN
* One repeat of 16 clocks, d = 0 0 0 1 1 1 1 0 1 0 1 0 0 0 0 0, with the edges in the middle of
* each clock: a rise and a fall after long runs (clocks 3 and 7), then two of each alternating.
* lq and lqb stand for the retiming latch outputs, so dp and dn see the comparator's two stages.
vlq lq 0 pwl(0 0 {3.5*tclk-edge/2} 0 {3.5*tclk+edge/2} {vdd}
+ {7.5*tclk-edge/2} {vdd} {7.5*tclk+edge/2} 0 {8.5*tclk-edge/2} 0 {8.5*tclk+edge/2} {vdd}
+ {9.5*tclk-edge/2} {vdd} {9.5*tclk+edge/2} 0 {10.5*tclk-edge/2} 0 {10.5*tclk+edge/2} {vdd}
+ {11.5*tclk-edge/2} {vdd} {11.5*tclk+edge/2} 0 {span} 0) r=0
vlqb lqb 0 pwl(0 {vdd} {3.5*tclk-edge/2} {vdd} {3.5*tclk+edge/2} 0
+ {7.5*tclk-edge/2} 0 {7.5*tclk+edge/2} {vdd} {8.5*tclk-edge/2} {vdd} {8.5*tclk+edge/2} 0
+ {9.5*tclk-edge/2} 0 {9.5*tclk+edge/2} {vdd} {10.5*tclk-edge/2} {vdd} {10.5*tclk+edge/2} 0
+ {11.5*tclk-edge/2} 0 {11.5*tclk+edge/2} {vdd} {span} {vdd}) r=0

* VIRTUAL GROUNDS
* dv per side, one repeat a setting after two lead-in repeats: 0, 20, -20, -10, 10, 5, -5, -2.5,
* 2.5, 1.25, -1.25, 0 mV. The pairs alternate their order, so a slow drift of the bias does not
* read as a slope. Each step falls 0.2 ns into the first clock of a repeat, which has no DAC edge.
vdv dv 0 pwl(0 0 {3*span+0.2n} 0
+ {3*span+0.3n} 20m {4*span+0.2n} 20m {4*span+0.3n} -20m {5*span+0.2n} -20m {5*span+0.3n} -10m
+ {6*span+0.2n} -10m {6*span+0.3n} 10m {7*span+0.2n} 10m {7*span+0.3n} 5m
+ {8*span+0.2n} 5m {8*span+0.3n} -5m {9*span+0.2n} -5m {9*span+0.3n} -2.5m
+ {10*span+0.2n} -2.5m {10*span+0.3n} 2.5m {11*span+0.2n} 2.5m {11*span+0.3n} 1.25m
+ {12*span+0.2n} 1.25m {12*span+0.3n} -1.25m {13*span+0.2n} -1.25m {13*span+0.3n} 0 {tstop} 0)
bgp gp 0 v={vcm}+v(dv)
bgn gn 0 v={vcm}-v(dv)
vg2 g2 0 {vcm}

* WHOLE DAC1
* Bias block, drivers and DAC2's switch gates as in the modulator. DAC2 only loads the drivers.
xbiasf vref ibias1f ibias2f ipref ik0f vbdac1f vbdac2f vdd 0 bias
xloadf1 ibias1f ibias1f vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator1's bias diode
xloadf2 ibias2f ibias2f vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's bias diode
xloadfpre ipref ipref vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; comparator's bias diode
xloadfk0 ik0f 0 0 rsil w=0.5u l=1113u ; Vk0 base resistor, 15 kOhm
xwiresf gp gn 0 0 g2 g2 0 0 vbdac1f vbdac2f ibias1f ibias2f ipref ik0f vref 0 0 0 wires

xinvfp dpinf lq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; retiming latch's output inverter
xinvfn dpinf lq 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xkeepfp kpf dpinf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper gates on dp_in
xkeepfn kpf dpinf 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xtapfp tpf dpinf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; direct-path driver gates on dp_in
xtapfn tpf dpinf 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xdrvfp dpf dpinf vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; NAND with rstb held high
xdrvfr dpf vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset pull-up, off
xdrvfn dpf dpinf dpsf 0 sg13_lv_nmos w=6u l=0.13u ng=4
xdrvfs dpsf vdd 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
cwdpf dpf 0 10f ; route to DAC1 and DAC2

xinvfnp dninf lqb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xinvfnn dninf lqb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xkeepfnp knf dninf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeepfnn knf dninf 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xtapfnp tnf dninf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xtapfnn tnf dninf 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xdrvfnp dnf dninf vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdrvfnr dnf vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrvfnn dnf dninf dnsf 0 sg13_lv_nmos w=6u l=0.13u ng=4
xdrvfns dnsf vdd 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
cwdnf dnf 0 10f

vfullp gp d1fp 0
vfulln gn d1fn 0
xdac1f dpf dnf d1fp d1fn vbdac1f vdd 0 dac
xdac2f dpf dnf g2 g2 vbdac2f vdd 0 dac

* TWO HALF ELEMENTS IN PARALLEL
* The same set-up with DAC1 and DAC2 each as two dac_half cells on one drive, as in mode 0.
xbiash vref ibias1h ibias2h ipreh ik0h vbdac1h vbdac2h vdd 0 bias
xloadh1 ibias1h ibias1h vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator1's bias diode
xloadh2 ibias2h ibias2h vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ; integrator2's bias diode
xloadhpre ipreh ipreh vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; comparator's bias diode
xloadhk0 ik0h 0 0 rsil w=0.5u l=1113u ; Vk0 base resistor, 15 kOhm
xwiresh gp gn 0 0 g2 g2 0 0 vbdac1h vbdac2h ibias1h ibias2h ipreh ik0h vref 0 0 0 wires

xinvhp dpinh lq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; retiming latch's output inverter
xinvhn dpinh lq 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xkeephp kph dpinh vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; keeper gates on dp_in
xkeephn kph dpinh 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xtaphp tph dpinh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; direct-path driver gates on dp_in
xtaphn tph dpinh 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xdrvhp dph dpinh vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; NAND with rstb held high
xdrvhr dph vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset pull-up, off
xdrvhn dph dpinh dpsh 0 sg13_lv_nmos w=6u l=0.13u ng=4
xdrvhs dpsh vdd 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
cwdph dph 0 10f ; route to DAC1 and DAC2

xinvhnp dninh lqb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xinvhnn dninh lqb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
xkeephnp knh dninh vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeephnn knh dninh 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xtaphnp tnh dninh vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xtaphnn tnh dninh 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xdrvhnp dnh dninh vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdrvhnr dnh vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdrvhnn dnh dninh dnsh 0 sg13_lv_nmos w=6u l=0.13u ng=4
xdrvhns dnsh vdd 0 0 sg13_lv_nmos w=6u l=0.13u ng=4
cwdnh dnh 0 10f

vhalfp gp d1hp 0
vhalfn gn d1hn 0
xdac1ha dph dnh d1hp d1hn vbdac1h vdd 0 dac_half
xdac1hb dph dnh d1hp d1hn vbdac1h vdd 0 dac_half
xdac2ha dph dnh g2 g2 vbdac2h vdd 0 dac_half
xdac2hb dph dnh g2 g2 vbdac2h vdd 0 dac_half

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save i(vfullp) i(vfulln) i(vhalfp) i(vhalfn) v(dpf) v(dnf) v(dph) v(dnh)
tran $&cs_step $&cs_stop 0 50p
if length(time) lt 1000
  echo "dac_charge failed: the transient did not run"
  quit 1
end
if time[length(time) - 1] lt $&cs_stop * 0.999
  echo "dac_charge failed: the transient stopped early"
  quit 1
end

* CHARGE ON A UNIFORM GRID
* Charges are integrated on the simulator's own points and only then put on the 256-point grid of
* each clock, so the integral keeps every step and each clock boundary is a grid point.
let qfp = integ(i(vfullp))
let qfn = integ(i(vfulln))
let qhp = integ(i(vhalfp))
let qhn = integ(i(vhalfn))
linearize qfp qfn qhp qhn v(dpf) v(dnf) v(dph) v(dnh)

let tclk = $&cs_tclk
let ppc = 256
let per = 16
let nrep = 14
let nlead = 2
let nset = 12
let nclk = per * nrep
compose pattern values 0 0 0 1 1 1 1 0 1 0 1 0 0 0 0 0
compose edgeclock values 3 7 8 9 10 11
compose dvs values 0 20 (-20) (-10) 10 5 (-5) (-2.5) 2.5 1.25 (-1.25) 0
compose steady0 values 1 2 13 14 15
compose steady1 values 5 6
let unit = vector(2)
let qd = vector(2 * nset * 6) * 0
let qs = vector(2 * nset * 6) * 0
let tedge = vector(2 * 6) * 0
let crossing = vector(2 * nset * 6) * 0
let wander = vector(2) * 0
let drift = vector(2) * 0
let current = vector(2 * nset * 2) * 0

let copy = 0
while copy lt 2
  if copy eq 0
    let qp = qfp
    let qn = qfn
    let drive = v(dpf) - v(dnf)
  else
    let qp = qhp
    let qn = qhn
    let drive = v(dph) - v(dnh)
  end

  * CHARGE PER CLOCK
  let chp = vector(nclk) * 0
  let chn = vector(nclk) * 0
  let c = 0
  while c lt nclk
    let chp[c] = qp[ppc * (c + 1)] - qp[ppc * c]
    let chn[c] = qn[ppc * (c + 1)] - qn[ppc * c]
    let expected = pattern[c - per * floor(c / per)]
    let late = drive[ppc * (c + 1) - 8]
    if (late gt 0) ne expected
      echo "dac_charge failed: the drive is not in its code at clock $&c"
      quit 1
    end
    let c = c + 1
  end

  * DRIVE CROSSINGS
  * dp - dn crosses zero once in each edge clock, interpolated between grid points. Each
  * transition is judged against its own crossing: the drive's edges wander by 1 to 1.5 ps over
  * the record, which against a mean crossing read as 0.1 to 0.2 fC between the two dv = 0 repeats.
  let t = 0
  while t lt 6
    let total = 0
    let r = nlead
    while r lt nrep
      let c = per * r + edgeclock[t]
      let k0 = ppc * c
      let old = pattern[edgeclock[t] - 1]
      let window = drive[k0,k0 + ppc]
      let before = mean((window gt 0) eq old) * (ppc + 1)
      let j = k0 + before - 1
      let when = (before - 1 + drive[j] / (drive[j] - drive[j + 1])) * tclk / ppc
      let crossing[6 * (nset * copy + r - nlead) + t] = when
      let total = total + when
      let r = r + 1
    end
    let tedge[6 * copy + t] = total / nset
    let t = t + 1
  end

  * STEADY CURRENTS AND EXCESS CHARGE
  * p conducts in code 1 and n in code 0. Each transition's excess is its clock charge less the
  * steady currents of the old code up to the crossing and of the new code after it.
  let s = 0
  while s lt nset
    let base = per * (s + nlead)
    let one_p = (chp[base + steady1[0]] + chp[base + steady1[1]]) / 2 / tclk
    let one_n = (chn[base + steady1[0]] + chn[base + steady1[1]]) / 2 / tclk
    let zero_p = 0
    let zero_n = 0
    let k = 0
    while k lt 5
      let zero_p = zero_p + chp[base + steady0[k]] / 5 / tclk
      let zero_n = zero_n + chn[base + steady0[k]] / 5 / tclk
      let k = k + 1
    end
    if s eq 0
      let unit[copy] = (one_p + zero_n) / 2 * tclk * 1e15
    end
    let current[2 * (nset * copy + s)] = one_p * 1e6
    let current[2 * (nset * copy + s) + 1] = zero_n * 1e6
    let t = 0
    while t lt 6
      let c = base + edgeclock[t]
      let te = crossing[6 * (nset * copy + s) + t]
      if pattern[edgeclock[t]] eq 1
        let excessp = chp[c] - zero_p * te - one_p * (tclk - te)
        let excessn = chn[c] - zero_n * te - one_n * (tclk - te)
      else
        let excessp = chp[c] - one_p * te - zero_p * (tclk - te)
        let excessn = chn[c] - one_n * te - zero_n * (tclk - te)
      end
      let slot = 6 * (nset * copy + s) + t
      let qd[slot] = (excessp - excessn) * 1e15
      let qs[slot] = (excessp + excessn) * 1e15
      let t = t + 1
    end
    let s = s + 1
  end
  let first = 6 * nset * copy
  let last = first + 6 * (nset - 1)
  let drift[copy] = vecmax(abs(qd[first,first + 5] - qd[last,last + 5]))
  let t = 0
  while t lt 6
    let edges = vector(nset)
    let s = 0
    while s lt nset
      let edges[s] = crossing[first + 6 * s + t]
      let s = s + 1
    end
    let spread = (vecmax(edges) - vecmin(edges)) * 1e12
    if spread gt wander[copy]
      let wander[copy] = spread
    end
    let t = t + 1
  end
  let copy = copy + 1
end

* TABLES
* Per copy and setting: dv per side in mV, the differential excess qd = p - n and the total
* qs = p + n of clocks 3 (rise), 7 (fall), 8 (rise), 9 (fall), 10 (rise), 11 (fall) in fC, then
* the steady on-currents of p and n in uA.
let tedge_ns = tedge * 1e9 - tclk * 1e9 / 2
echo "drive crossings after the mid-clock input edge, whole DAC then halves, clocks 3 7 8 9 10 11, ns"
print tedge_ns
let copy = 0
while copy lt 2
  let s = 0
  while s lt nset
    let row = vector(15)
    let row[0] = dvs[s]
    let row[13] = current[2 * (nset * copy + s)]
    let row[14] = current[2 * (nset * copy + s) + 1]
    let k = 0
    while k lt 6
      let row[1 + k] = qd[6 * (nset * copy + s) + k]
      let row[7 + k] = qs[6 * (nset * copy + s) + k]
      let k = k + 1
    end
    echo copy $&copy dv_mv qd_fc qs_fc ion_ua $&row
    let s = s + 1
  end
  let copy = copy + 1
end

* FITS AND THIRD HARMONIC
* q_rise and q_fall are the means over the three rises and the three falls, less the straight
* line through the two dv = 0 repeats, which takes out the bias block's slow drift. Odd and even parts
* about dv = 0 are fitted as a1 h + a3 h^3 and a2 h^2 + a4 h^4 over h = 1.25 to 20 mV, by
* normal equations in means.
* a and b are the halves of the sum and difference of the rise and fall polynomials. With the
* edge voltage c (u - d_old) and the density rho0 + rho2 u^2, the error per clock has the cubic
*   C3 = rho0 (a3 c^3 + 4 b4 c^4) + rho2 (a1 c + 2 b2 c^2 + 3 a3 c^3 + 4 b4 c^4)
* and a tone of amplitude A (FS) gets H3 / H1 = C3 A^2 / (4 Qunit).
compose plus values 9 8 5 4 1
compose minus values 10 7 6 3 2
compose h values 1.25 2.5 5 10 20
let vedge = $&cs_edge
let rho0 = $&cs_rho0
let rho2 = $&cs_rho2
let amp = $&cs_amplitude
let copy = 0
while copy lt 2
  let fits = vector(8) * 0
  let side = 0
  while side lt 2
    let q = vector(nset) * 0
    let s = 0
    while s lt nset
      let slot = 6 * (nset * copy + s) + side
      let q[s] = (qd[slot] + qd[slot + 2] + qd[slot + 4]) / 3
      let s = s + 1
    end
    let trend = (q[nset - 1] - q[0]) / (nset - 1)
    let q = q - trend * vector(nset)
    let q0 = q[0]
    let odd = vector(5)
    let even = vector(5)
    let k = 0
    while k lt 5
      let odd[k] = (q[plus[k]] - q[minus[k]]) / 2
      let even[k] = (q[plus[k]] + q[minus[k]]) / 2 - q0
      let k = k + 1
    end
    let s2 = mean(h ^ 2)
    let s4 = mean(h ^ 4)
    let s6 = mean(h ^ 6)
    let s8 = mean(h ^ 8)
    let det = s2 * s6 - s4 ^ 2
    let fits[4 * side] = (mean(odd * h) * s6 - mean(odd * h ^ 3) * s4) / det
    let fits[4 * side + 2] = (s2 * mean(odd * h ^ 3) - s4 * mean(odd * h)) / det
    let det = s4 * s8 - s6 ^ 2
    let fits[4 * side + 1] = (mean(even * h ^ 2) * s8 - mean(even * h ^ 4) * s6) / det
    let fits[4 * side + 3] = (s4 * mean(even * h ^ 4) - s6 * mean(even * h ^ 2)) / det
    let edgeq = q0
    let power = 1
    let k = 0
    while k lt 4
      let power = power * vedge * (1 - 2 * side)
      let edgeq = edgeq + fits[4 * side + k] * power
      let k = k + 1
    end
    if side eq 0
      let rise_fc = q0
      let rise_edge_fc = edgeq
      let rise_slope = fits[0] * 1000
      let rise_curve = fits[1] * 1000
      let rise_cubic = fits[2] * 1000
    else
      let fall_fc = q0
      let fall_edge_fc = edgeq
      let fall_slope = fits[4] * 1000
      let fall_curve = fits[5] * 1000
      let fall_cubic = fits[6] * 1000
    end
    let side = side + 1
  end
  let a1 = (fits[0] + fits[4]) / 2
  let a3 = (fits[2] + fits[6]) / 2
  let b2 = (fits[1] - fits[5]) / 2
  let b4 = (fits[3] - fits[7]) / 2
  let cubic = rho0 * (a3 * vedge ^ 3 + 4 * b4 * vedge ^ 4)
  let cubic = cubic + rho2 * (a1 * vedge + 2 * b2 * vedge ^ 2 + 3 * a3 * vedge ^ 3 + 4 * b4 * vedge ^ 4)
  let qunit = unit[copy]
  let h3 = 20 * log10(abs(cubic) * amp ^ 2 / (4 * qunit) + 1e-30)
  let a1_ppm = a1 / qunit * 1e6
  let rise_ppm = (rise_edge_fc - rise_fc) / qunit * 1e6
  let fall_ppm = (fall_edge_fc - fall_fc) / qunit * 1e6
  let drift_fc = drift[copy]
  let wander_ps = wander[copy]
  if copy eq 0
    echo "whole DAC1"
  else
    echo "two dac_half in parallel"
  end
  echo "unit_charge_fc = $&qunit"
  echo "repeat_drift_fc = $&drift_fc"
  echo "crossing_wander_ps = $&wander_ps"
  echo "rise_charge_fc = $&rise_fc"
  echo "fall_charge_fc = $&fall_fc"
  echo "rise_slope_af_per_mv = $&rise_slope"
  echo "fall_slope_af_per_mv = $&fall_slope"
  echo "rise_curvature_af_per_mv2 = $&rise_curve"
  echo "fall_curvature_af_per_mv2 = $&fall_curve"
  echo "rise_cubic_af_per_mv3 = $&rise_cubic"
  echo "fall_cubic_af_per_mv3 = $&fall_cubic"
  echo "common_slope_ppm_per_mv = $&a1_ppm"
  echo "rise_error_at_edge_ppm = $&rise_ppm"
  echo "fall_error_at_edge_ppm = $&fall_ppm"
  echo "h3_static_dbc = $&h3"
  let copy = copy + 1
end
.endc

.end
