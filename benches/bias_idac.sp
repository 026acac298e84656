DAC currents from the bias block at the 0.4 V virtual ground

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vddbias vdd vddb 0
vref vrefsrc 0 dc {vref} ac 1
rvref vrefsrc vref 50

* BIAS BLOCK
xbias vref ibias1 ibias2 ipre ik0 vbdac1 vbdac2 vddb 0 bias
rik0 ik0 0 24k $ the comparator's tap hold at the operating point

* DAC CELLS
rdp vdd dp 100
rdn dn 0 100
xdac1 dp dn out1p out1n vbdac1 vdd 0 dac
xdac2 dp dn out2p out2n vbdac2 vdd 0 dac
vout1p out1p 0 0.4
vout1n out1n 0 0.4
vout2p out2p 0 0.4
vout2n out2n 0 0.4

* DAC1 current into 5 kOhm, the input-referred scale of integrator1
hsense sense 0 vout1p 5000

* 20 UA LOADS
vmeas1 load1 ibias1 0
vmeas2 load2 ibias2 0
vmeas3 load3 ipre 0
xload1 load1 load1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 load2 load2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload3 load3 load3 vdd vdd sg13_lv_pmos w=4u l=0.5u

* REPLICA COPY
.include benches/replica_copy.spice
vcopy refcopy 0 {vref}
xrcopy refcopy 0 replica_copy

.control
set num_threads=1
tran 10n 20u
let dac1 = -1e6 * vout1p#branch
let dac2 = -1e6 * vout2p#branch
let replica = -1e6 * vcopy#branch
let sink1 = 1e6 * vmeas1#branch
let sink2 = 1e6 * vmeas2#branch
let sink3 = 1e6 * vmeas3#branch
let supply = 1e6 * vddbias#branch
meas tran idac1_ua avg dac1 from=18u to=20u
meas tran idac2_ua avg dac2 from=18u to=20u
meas tran iref_ua avg replica from=18u to=20u
meas tran ibias1_ua avg sink1 from=18u to=20u
meas tran ibias2_ua avg sink2 from=18u to=20u
meas tran ipre_ua avg sink3 from=18u to=20u
meas tran bias_idd_ua avg supply from=18u to=20u
* DAC2's switched part is 11/16 of DAC1 (k1 = 2.2)
let err1 = abs(idac1_ua - iref_ua) / iref_ua
let err2 = abs(idac2_ua - 0.6875 * iref_ua) / (0.6875 * iref_ua)
let idac_err_pct = 100 * max(err1, err2)
echo "idac_err_pct = $&idac_err_pct"

* DAC1 NOISE
* A .noise estimate with DAC1 held in one state, integrated over the signal band.
noise v(sense) vref dec 20 1k 1meg
setplot noise2
let dac_noise_uv = 1e6 * onoise_total
echo "dac_noise_uv = $&dac_noise_uv"
.endc

.end
