Bias start-up from a 1 us supply ramp

* SUPPLY AND REFERENCE
* The dc value serves the operating point, the ramp serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref vrefsrc 0 {vref}
rvref vrefsrc vref 50

* BIAS BLOCK
xbias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vdd 0 bias

* DAC CELLS
rdp vdd dp 100
rdn dn 0 100
xdac1 dp dn out1p out1n vbdac1 vdd 0 dac
xdac2 dp dn out2p out2n vbdac2 vdd 0 dac
vout1p out1p 0 0.4
vout1n out1n 0 0.4
vout2p out2p 0 0.4
vout2n out2n 0 0.4

* 20 UA LOADS
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload3 ipre ipre vdd vdd sg13_lv_pmos w=4u l=0.5u

* REPLICA COPY
vcopy refcopy 0 {vref}
xrcopy1 refcopy copy1 0 rsil w=1u l=20.545u
xrcopy2 copy1 copy2 0 rsil w=1u l=20.545u
xrcopy3 copy2 copy3 0 rsil w=1u l=20.545u
xrcopy4 copy3 copy4 0 rsil w=1u l=20.545u
xrcopy5 copy4 copy5 0 rsil w=1u l=20.545u
xrcopy6 copy5 copy6 0 rsil w=1u l=20.545u
xrcopy7 copy6 copy7 0 rsil w=1u l=20.545u
xrcopy8 copy7 copy8 0 rsil w=1u l=20.545u
xrcopy9 copy8 copy9 0 rsil w=1u l=20.545u
xrcopy10 copy9 copy10 0 rsil w=1u l=20.545u
xrcopy11 copy10 copy11 0 rsil w=1u l=20.545u
xrcopy12 copy11 copy12 0 rsil w=1u l=20.545u
xrcopy13 copy12 copy13 0 rsil w=1u l=20.545u
xrcopy14 copy13 copy14 0 rsil w=1u l=20.545u
xrcopy15 copy14 copy15 0 rsil w=1u l=20.545u
xrcopy16 copy15 copy16 0 rsil w=1u l=20.545u
xrcopy17 copy16 copy17 0 rsil w=1u l=20.545u
xrcopy18 copy17 copy18 0 rsil w=1u l=20.545u
xrcopy19 copy18 copy19 0 rsil w=1u l=20.545u
xrcopy20 copy19 copy20 0 rsil w=1u l=20.545u
xrcopy21 copy20 copy21 0 rsil w=1u l=20.545u
xrcopy22 copy21 copy22 0 rsil w=1u l=20.545u
xrcopy23 copy22 copy23 0 rsil w=1u l=20.545u
xrcopy24 copy23 copy24 0 rsil w=1u l=20.545u
xrcopy25 copy24 copy25 0 rsil w=1u l=20.545u
xrcopy26 copy25 copy26 0 rsil w=1u l=20.545u
xrcopy27 copy26 copy27 0 rsil w=1u l=20.545u
xrcopy28 copy27 copy28 0 rsil w=1u l=20.545u
xrcopy29 copy28 copy29 0 rsil w=1u l=20.545u
xrcopy30 copy29 copy30 0 rsil w=1u l=20.545u
xrcopy31 copy30 copy31 0 rsil w=1u l=20.545u
xrcopy32 copy31 copy32 0 rsil w=1u l=20.545u
xrcopy33 copy32 copy33 0 rsil w=1u l=20.545u
xrcopy34 copy33 copy34 0 rsil w=1u l=20.545u
xrcopy35 copy34 copy35 0 rsil w=1u l=20.545u
xrcopy36 copy35 copy36 0 rsil w=1u l=20.545u
xrcopy37 copy36 copy37 0 rsil w=1u l=20.545u
xrcopy38 copy37 copy38 0 rsil w=1u l=20.545u
xrcopy39 copy38 copy39 0 rsil w=1u l=20.545u
xrcopy40 copy39 copy40 0 rsil w=1u l=20.545u
xrcopy41 copy40 copy41 0 rsil w=1u l=20.545u
xrcopy42 copy41 copy42 0 rsil w=1u l=20.545u
xrcopy43 copy42 copy43 0 rsil w=1u l=20.545u
xrcopy44 copy43 copy44 0 rsil w=1u l=20.545u
xrcopy45 copy44 copy45 0 rsil w=1u l=20.545u
xrcopy46 copy45 copy46 0 rsil w=1u l=20.545u
xrcopy47 copy46 copy47 0 rsil w=1u l=20.545u
xrcopy48 copy47 copy48 0 rsil w=1u l=20.545u
xrcopy49 copy48 copy49 0 rsil w=1u l=20.545u
xrcopy50 copy49 0 0 rsil w=1u l=20.545u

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

* RAMP
tran 10n 10u
linearize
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

if $offset gt 0.02
  echo "bias_startup: working point is more than 2 % off the replica current"
else
  if k ge last
    * A bias that never settles prints the run length as a lower bound, so the row fails.
    let settle_us = 1e6 * time[last]
    echo "bias_startup: DAC current is still outside 1 % at the end of the run, settle_us is a lower bound"
    echo "settle_us = $&settle_us"
  else
    let settle_us = 1e6 * time[k + 1]
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
