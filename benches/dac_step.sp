clock edge to DAC current step, both directions
.include circuits/wires.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50

* CLOCK, 50 OHM WITH 100 PS EDGES
* rising edges at 3.90625 ns + k T, falling edges half a period later
Vclk clk_source 0 PULSE(0 {vdd} 3.90625n 100p 100p 3.80625n 7.8125n)
Rclk clk_source clk 50
* rst holds the direct-path taps through the operating point and falls before the second edge.
Vrst rst 0 PWL(0 {vdd} 9.7n {vdd} 9.8n 0)

* COMPARATOR INPUT
* +-100 mV, toggled at each falling edge so every decision flips the DAC
Vcmpp cmp_p 0 PULSE({vicm - 0.05} {vicm + 0.05} 7.8125n 100p 100p 7.7125n 15.625n)
Vcmpn cmp_n 0 PULSE({vicm + 0.05} {vicm - 0.05} 7.8125n 100p 100p 7.7125n 15.625n)
Rcmpp cmp_p v2p 50
Rcmpn cmp_n v2n 50

* MODULATOR WITH THE LOOP OPEN AT THE COMPARATOR INPUT
Vinp inp_source 0 {vicm}
Rinp inp_source inp 50
Vinn inn_source 0 {vicm}
Rinn inn_source inn 50
Xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
Xint1 inp inn vg1p vg1n vg1p vg1n v1p v1n cm1 cm1 vref ibias1 rst vdd 0 integrator1
Xint2 v1p v1n vg2p vg2n vg2p vg2n int2p int2n cm2 cm2 vref ibias2 rst vdd 0 integrator2
Xcmp v2p v2n clk rst ipre ik0 bit dp dn vdd 0 comparator
Cbit bit 0 20f

* DAC1 CURRENT PROBE
Vprobe vg1p dac1p 0
Xdac1 dp dn dac1p vg1n vbdac1 vdd 0 dac
Xdac2 dp dn vg2p vg2n vbdac2 vdd 0 dac
Xdac2fixed vg2p vg2n vbdac2 vdd 0 dac_fixed

* ROUTES
Xwires vg1p vg1n v1p v1n vg2p vg2n v2p v2n vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref rst clk 0 wires

* KLU, because Sparse loses the operating point at ss_cold with rst held and the drawn
* integrator1's wiring. The deck runs no .noise, which KLU would break.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(clk) v(vdd) i(Vprobe)
* 5 ps output grid for linearize below; steps of up to 50 ps between the edges, where the error
* control keeps them short anyway. At tt, delay_ns and alpha came out the same as with 5 ps
* steps throughout (0.32 ns, 0.53648) for 36 s of CPU instead of 93 s.
tran 5p 110n 0 50p
* A failed transient leaves no time vector, and the edge search below would never end.
if length(time) lt 1000
  echo "dac_step failed: the transient did not run"
  quit 1
end
let half = v(vdd)[0] / 2
meas tran edge_a when v(clk)=$&half fall=9 > /dev/null
meas tran edge_b when v(clk)=$&half fall=10 > /dev/null
meas tran edge_c when v(clk)=$&half fall=11 > /dev/null
set edge_a = "$&edge_a"
set edge_b = "$&edge_b"
set edge_c = "$&edge_c"

* uniform 5 ps grid, so sample k sits at k times 5 ps
linearize i(Vprobe)
let current = i(Vprobe)
let step_time = 5p
let edges = vector(3)
let edges[0] = $edge_a
let edges[1] = $edge_b
let edges[2] = $edge_c

* The step is timed to the last moment the current is outside 10% (50%) of its new
* settled value, so a switching glitch cannot shorten the figure.
let worst90 = 0
let worst50 = 0
let smallest = 1
let edge = 0
while edge le 1
  let start = floor(edges[edge] / step_time)
  let stop = floor(edges[edge + 1] / step_time)
  let before = current[start - 60]
  let after = current[stop - 60]
  let size = abs(after - before)
  if size lt smallest
    let smallest = size
  end
  let last90 = start
  let last50 = start
  let k = start
  while k lt stop - 60
    if abs(current[k] - after) gt 0.1 * size
      let last90 = k
    end
    if abs(current[k] - after) gt 0.5 * size
      let last50 = k
    end
    let k = k + 1
  end
  let delay90 = (last90 + 1 - start) * step_time * 1e9
  let delay50 = (last50 + 1 - start) * step_time * 1e9
  if delay90 gt worst90
    let worst90 = delay90
  end
  if delay50 gt worst50
    let worst50 = delay50
  end
  let edge = edge + 1
end

* Both times count from the falling clock edge that launches the DAC (the fall= measures), so
* delay_ns is the 1.5 ns figure and alpha is half a period plus the 50% time.
let step_ua = smallest * 1e6
let alpha = 0.5 + worst50 / 7.8125
echo "step_ua = $&step_ua"
echo "delay_ns = $&worst90"
echo "dac50_ns = $&worst50"
echo "alpha = $&alpha"
.endc
.end
