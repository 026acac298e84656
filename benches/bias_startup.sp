Bias start-up from supply ramps of 1 us, 100 us and 10 ns
.include circuits/wires.spice

* SUPPLY AND REFERENCE
* The dc value serves the operating point, the ramp serves the transient. The locked row
* takes the 1 us ramp; the same deck then ramps over 100 us and over 10 ns.
.param ramp_us = 1
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vref vrefsrc 0 {vref}
rvref vrefsrc vref 50

* BIAS BLOCK
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vdd 0 bias
rik0 ik0 0 24k $ the comparator's tap hold at the operating point

* DAC CELLS
rdp vdd dp 100
rdn dn 0 100
xdac1 dp dn out1p out1n vbdac1 vdd 0 dac
xdac2 dp dn out2p out2n vbdac2 vdd 0 dac
xdac2fixed out2p out2n vbdac2 vdd 0 dac_fixed
vout1p out1p 0 0.4
vout1n out1n 0 0.4
vout2p out2p 0 0.4
vout2n out2n 0 0.4

* 20 UA LOADS
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload3 ipre ipre vdd vdd sg13_lv_pmos w=4u l=0.5u

* ROUTES
xwires out1p out1n 0 0 out2p out2n 0 0 vbdac1 vbdac2 ibias1 ibias2 ipre ik0 vref 0 0 0 wires

* REPLICA COPY
.include benches/replica_copy.spice
vcopy refcopy 0 {vref}
xrcopy refcopy 0 replica_copy

.control
set num_threads=1

* WORKING POINT
op
let idac_op_ua = -1e6 * vout1p#branch
let iref_ua = -1e6 * vcopy#branch
let idac2_op = -1e6 * vout2p#branch
echo "idac_op_ua = $&idac_op_ua"
echo "iref_ua = $&iref_ua"
set target1 = $&idac_op_ua
set target2 = $&idac2_op
let offset = abs(idac_op_ua - iref_ua) / iref_ua
set offset = $&offset

* RAMPS
* Each run lasts 10 us past the end of its ramp, twice the time allowed to settle. The step is
* held to 20 ns so that the 100 us ramp is followed as closely as the 1 us one.
if $offset gt 0.02
  echo "bias_startup: working point is more than 2 % off the replica current"
else
  set n = 0
  foreach ramp_us 1 100 0.01
    alterparam ramp_us = $ramp_us
    reset
    let ramp = $ramp_us * 1u
    let stop = ramp + 10u
    tran 10n $&stop 0 20n
    linearize
    let ramp = $ramp_us * 1u
    let err1 = abs(-1e6 * vout1p#branch - $target1) / $target1
    let err2 = abs(-1e6 * vout2p#branch - $target2) / $target2
    let err = (err1 + err2 + abs(err1 - err2)) / 2

    * Walk back from the end to the last sample outside 1 %.
    let last = length(err) - 1
    let k = last
    while k ge 0
      if err[k] gt 0.01
        break
      end
      let k = k - 1
    end
    if k ge last
      * A bias that never settles prints the run length as a lower bound, so the row fails.
      let settle_us = 1e6 * time[last]
      echo "bias_startup: DAC current is still outside 1 % at the end of the $ramp_us us ramp's run, its figures are lower bounds"
    else
      let settle_us = 1e6 * time[k + 1]
    end

    * settle_us counts from the start of the ramp, after_ramp_us from its end. A bias that is
    * already within 1 % when the supply arrives gives zero.
    let after_ramp_us = settle_us - 1e6 * ramp
    if after_ramp_us lt 0
      let after_ramp_us = 0
    end
    if $n eq 0
      echo "settle_us = $&settle_us"
      echo "after_ramp_us = $&after_ramp_us"
    end
    if $n eq 1
      echo "slow_settle_us = $&settle_us"
      echo "slow_after_ramp_us = $&after_ramp_us"
    end
    if $n eq 2
      echo "fast_settle_us = $&settle_us"
      echo "fast_after_ramp_us = $&after_ramp_us"
    end
    let next = $n + 1
    set n = "$&next"
  end
end
.endc

.end
