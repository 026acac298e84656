rsil noise and temperature coefficient, MOS junction capacitance

* RSIL UNDER TEST
Inoise 0 rnode DC 10u AC 1
XR rnode 0 0 rsil w=1u l=100u

* DRAIN JUNCTION OF ONE DEVICE
Vdrain dnode 0 DC 0.6 AC 1
XM dnode 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1

.control
set num_threads=1

* noise is taken at 27 C so the 4kTR reference needs no corner temperature
option temp=27
op
let r = v(rnode) / 10u
set rnow = "$&r"
echo "rsil_ohm = $rnow"
noise v(rnode) Inoise lin 1 10k 10k
setplot noise1
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * $rnow)
let ratio = onoise_spectrum / thermal
echo "rsil_noise_ratio = $&ratio"

option temp=0
op
let r = v(rnode) / 10u
set rcold = "$&r"
option temp=100
op
let r = v(rnode) / 10u
let tc = (r - $rcold) / $rnow / 100 * 1e6
echo "rsil_tc_ppm = $&tc"

ac lin 1 1meg 1meg
let cap = -imag(i(Vdrain)) / (2 * pi * 1meg) * 1e15
echo "drain_cap_ff = $&cap"
.endc
.end
