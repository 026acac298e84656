operating point of the whole modulator with rst held

.include circuits/modulator.spice

* SUPPLY, REFERENCE, INPUT AT ZERO
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 50
Vinp inp_source 0 {vicm}
Rinp inp_source inp 50
Vinn inn_source 0 {vicm}
Rinn inn_source inn 50

* CLOCK LOW, RESET HIGH
Vclk clk_source 0 0
Rclk clk_source clk 50
Vrst rst_source 0 {vdd}
Rrst rst_source rst 50

Xdut inp inn clk rst vref bit vdd 0 modulator
Cbit bit 0 20f

* KLU, because Sparse loses this operating point at ss_cold once integrator1 carries its
* wiring capacitance. The deck runs no .noise, which KLU would break.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
op

let vg1_cm = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
let vg2_cm = (v(xdut.vg2p) + v(xdut.vg2n)) / 2
let v1_cm = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v2_cm = (v(xdut.v2p) + v(xdut.v2n)) / 2
let v1_mv = (v(xdut.v1p) - v(xdut.v1n)) * 1e3
let v2_mv = (v(xdut.v2p) - v(xdut.v2n)) * 1e3
echo "vg1_cm = $&vg1_cm"
echo "vg2_cm = $&vg2_cm"
echo "v1_cm = $&v1_cm"
echo "v2_cm = $&v2_cm"
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"

* SATURATION OF EVERY OTA AND CMFB DEVICE
* Reset switches are left out, because they are meant to be in triode now.
let margin = 1
foreach stage xint1 xint2
  foreach device xmbias xmnfeed xmpbias xmtail xminp xminn xmsrcp xmsrcn xmcsload xmcrload xmcmirror xmadiode xmamirror xmainj
    set devname = n.xdut.{$stage}.{$device}.nsg13_lv_pmos
    let excess = abs(@{$devname}[vds]) - abs(@{$devname}[vdss])
    if excess lt margin
      let margin = excess
      set tightest = "{$stage}.{$device}"
    end
  end
  foreach device xmnbias xmpfeed xmloadp xmloadn xmdiop xmdion xmcrossp xmcrossn xmdrvp xmdrvn xmctail xmcsense xmcref xmcdiode xmatail xmasense xmaref
    set devname = n.xdut.{$stage}.{$device}.nsg13_lv_nmos
    let excess = abs(@{$devname}[vds]) - abs(@{$devname}[vdss])
    if excess lt margin
      let margin = excess
      set tightest = "{$stage}.{$device}"
    end
  end
end
let margin_mv = margin * 1e3
echo "tightest device: $tightest"
echo "sat_margin_mv = $&margin_mv"
.endc
.end
