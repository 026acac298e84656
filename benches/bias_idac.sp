DAC currents from the bias block at the 0.4 V virtual ground

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vddbias vdd vddb 0
vref vrefsrc 0 dc {vref} ac 1
rvref vrefsrc vref 50

* BIAS BLOCK
xbias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vddb 0 bias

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
let idac_err_pct = 100 * max(abs(idac1_ua - iref_ua), abs(idac2_ua - iref_ua)) / iref_ua
echo "idac_err_pct = $&idac_err_pct"

* DAC1 NOISE
* A .noise estimate with DAC1 held in one state, integrated over the signal band.
noise v(sense) vref dec 20 1k 1meg
setplot noise2
let dac_noise_uv = 1e6 * onoise_total
echo "dac_noise_uv = $&dac_noise_uv"
.endc

.end
