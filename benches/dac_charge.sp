dac_charge: DAC1 transition charge against the virtual-ground voltage, whole DAC and two half elements
.include circuits/wires.spice

.param tclk=7.8125n
.param edge=100p
.param span={12*tclk}
.param vcm=0.4
.param tstep={tclk/256}
.param tstop={3*span}
.csparam cs_tclk={tclk} cs_step={tstep} cs_stop={tstop}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50

* CODE PATTERN
* One repeat of 12 clocks, d = 0 0 0 1 1 1 1 0 1 0 1 0, with the edges in the middle of each
* clock: a rise and a fall after long runs (clocks 3 and 7), then two of each alternating.
* Clocks 1, 2 and 5, 6 give the steady currents of each code, a clock clear of the last edge.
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
* dv per side, one repeat a setting: 0, 20, -20 mV. The charge is linear in dv to 0.3 aF/mV^2
* over +-20 mV, so the two outer points give the slope. The first repeat needs no lead-in, as its
* edge charges match those of the diagnostic deck to 0.4%. Each step falls 0.2 ns into the first
* clock of a repeat, which has no DAC edge.
vdv dv 0 pwl(0 0 {span+0.2n} 0 {span+0.3n} 20m {2*span+0.2n} 20m {2*span+0.3n} -20m {tstop} -20m)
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
let per = 12
let nset = 3
let nclk = per * nset
compose pattern values 0 0 0 1 1 1 1 0 1 0 1 0
compose edgeclock values 3 7 8 9 10 11
compose steady0 values 1 2
compose steady1 values 5 6
let results = vector(12) * 0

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

  * EXCESS CHARGE OF EACH TRANSITION
  * p conducts in code 1 and n in code 0. Each transition's excess is its clock charge less the
  * steady currents of the old code up to its own crossing of dp - dn and of the new code after it.
  let rise = vector(nset) * 0
  let fall = vector(nset) * 0
  let s = 0
  while s lt nset
    let base = per * s
    let one_p = (chp[base + steady1[0]] + chp[base + steady1[1]]) / 2 / tclk
    let one_n = (chn[base + steady1[0]] + chn[base + steady1[1]]) / 2 / tclk
    let zero_p = (chp[base + steady0[0]] + chp[base + steady0[1]]) / 2 / tclk
    let zero_n = (chn[base + steady0[0]] + chn[base + steady0[1]]) / 2 / tclk
    if s eq 0
      let results[6 * copy] = (one_p + zero_n) / 2 * tclk * 1e15
    end
    let t = 0
    while t lt 6
      let c = base + edgeclock[t]
      let k0 = ppc * c
      let new = pattern[edgeclock[t]]
      let window = drive[k0,k0 + ppc]
      let before = mean((window gt 0) ne new) * (ppc + 1)
      let j = k0 + before - 1
      let te = (before - 1 + drive[j] / (drive[j] - drive[j + 1])) * tclk / ppc
      if new eq 1
        let excessp = chp[c] - zero_p * te - one_p * (tclk - te)
        let excessn = chn[c] - zero_n * te - one_n * (tclk - te)
        let rise[s] = rise[s] + (excessp - excessn) * 1e15 / 3
      else
        let excessp = chp[c] - one_p * te - zero_p * (tclk - te)
        let excessn = chn[c] - one_n * te - zero_n * (tclk - te)
        let fall[s] = fall[s] + (excessp - excessn) * 1e15 / 3
      end
      let t = t + 1
    end
    let s = s + 1
  end

  * EDGE CHARGES AND SLOPES
  * differential excess p - n in fC at dv = 0, slopes in aF/mV between +20 and -20 mV per side
  let results[6 * copy + 1] = rise[0]
  let results[6 * copy + 2] = fall[0]
  let results[6 * copy + 3] = (rise[1] - rise[2]) / 40 * 1000
  let results[6 * copy + 4] = (fall[1] - fall[2]) / 40 * 1000
  let results[6 * copy + 5] = (results[6 * copy + 3] + results[6 * copy + 4]) / 2
  let copy = copy + 1
end

let value = results[0]
echo "dac1_unit_fc = $&value"
let value = results[1]
echo "dac1_rise_fc = $&value"
let value = results[2]
echo "dac1_fall_fc = $&value"
let value = results[3]
echo "dac1_rise_slope_af_per_mv = $&value"
let value = results[4]
echo "dac1_fall_slope_af_per_mv = $&value"
let value = results[5]
echo "dac1_slope_af_per_mv = $&value"
let value = results[6]
echo "halves_unit_fc = $&value"
let value = results[7]
echo "halves_rise_fc = $&value"
let value = results[8]
echo "halves_fall_fc = $&value"
let value = results[9]
echo "halves_rise_slope_af_per_mv = $&value"
let value = results[10]
echo "halves_fall_slope_af_per_mv = $&value"
let value = results[11]
echo "halves_slope_af_per_mv = $&value"
.endc

.end
