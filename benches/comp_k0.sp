comp_k0: comparator trip points with the direct path held at d = 0 and d = 1

.param tclk=7.8125n
.param tstep={tclk/32}
.param tfirst={4*tstep}
.param nramp=200
.param ramp=1 vhold=0
.param vtrip_lo=-60m vtrip_hi=-25m
.param vtoggle_lo=25m vtoggle_hi=60m
.param t1={tfirst+8*tclk}
.param t2={t1+nramp*tclk}
.param t3={t2+4*tclk}
.param t4={t3+nramp*tclk}
.param tstop={t4+4*tclk}
.csparam cs_tclk={tclk} cs_tstep={tstep} cs_tfirst={tfirst} cs_tstop={tstop}
.csparam cs_t1={t1} cs_t2={t2} cs_t3={t3} cs_t4={t4} cs_vdd={vdd}

* SUPPLY, REFERENCE AND BIAS BLOCK
* The taps and ipre come from the bias block, so the figure is the built direct path.
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefs 0 {vref}
rref vrefs vref 50
xbias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vdd vss bias
xload1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xload2 ibias2 ibias2 vdd vdd sg13_lv_pmos w=4u l=0.5u

* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tfirst+2.5*tclk} {vdd} {tfirst+2.5*tclk+100p} 0)
rrst rsts rst 50

* INPUT
* Two slow ramps: the first crosses the d = 0 trip point from below, the second starts
* where d toggles and crosses the d = 1 trip point. The resolution run holds v2 at vhold.
vinp inps inpc pwl(0 {ramp*vtrip_lo/2} {t1} {ramp*vtrip_lo/2} {t2} {ramp*vtrip_hi/2}
+ {t3} {ramp*vtoggle_lo/2} {t4} {ramp*vtoggle_hi/2})
vinn inns innc pwl(0 {-ramp*vtrip_lo/2} {t1} {-ramp*vtrip_lo/2} {t2} {-ramp*vtrip_hi/2}
+ {t3} {-ramp*vtoggle_lo/2} {t4} {-ramp*vtoggle_hi/2})
vinpc inpc 0 {vicm+vhold/2}
vinnc innc 0 {vicm-vhold/2}
rinp inps inp 50
rinn inns inn 50

* DEVICE UNDER TEST
xcomp inp inn clk rst ipre vk0h vk0l bit dp dn vdd vss comparator
xdac1 dp dn dac1p dac1n vbdac1 vdd vss dac
xdac2 dp dn dac2p dac2n vbdac2 vdd vss dac
vdac1p dac1p 0 0.4
vdac1n dac1n 0 0.4
vdac2p dac2p 0 0.4
vdac2n dac2n 0 0.4
cbit bit 0 20f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(inn) v(bit) v(clk) v(xcomp.q)
tran $&cs_tstep $&cs_tstop
linearize v(inp) v(inn) v(bit)
let v2 = v(inp) - v(inn)
let bits = v(bit) gt ($&cs_vdd / 2)

* DECISIONS
let nclk = floor(($&cs_tstop - $&cs_tfirst) / $&cs_tclk) - 1
let dec = vector(nclk)
let vin = vector(nclk)
let n = 0
while n lt nclk
  let k = 4 + 32 * n
  let vin[n] = v2[k]
  let dec[n] = bits[k + 28]
  let n = n + 1
end

* TRIP WITH D = 0
let ntrip_start = floor(($&cs_t1 - $&cs_tfirst) / $&cs_tclk)
let ntrip_stop = floor(($&cs_t2 - $&cs_tfirst) / $&cs_tclk)
let found0 = 0
let n = ntrip_start
while n lt ntrip_stop
  if found0 eq 0
    if dec[n - 1] eq 0
      if dec[n] eq 1
        let trip0 = 500 * (vin[n - 1] + vin[n])
        let found0 = 1
      end
    end
  end
  let n = n + 1
end

* TRIP WITH D = 1
let ntoggle_start = floor(($&cs_t3 - $&cs_tfirst) / $&cs_tclk) + 2
let ntoggle_stop = floor(($&cs_t4 - $&cs_tfirst) / $&cs_tclk)
let found1 = 0
let nlast = -1
let n = ntoggle_start
while n lt ntoggle_stop
  if dec[n - 1] eq 1
    if dec[n] eq 0
      let nlast = n
    end
  end
  let n = n + 1
end
if nlast gt 0
  let n = nlast + 1
  while n lt ntoggle_stop
    if found1 eq 0
      if dec[n - 1] eq 1
        if dec[n] eq 1
          let trip1 = 500 * (vin[nlast] + vin[n])
          let found1 = 1
        end
      end
    end
    let n = n + 1
  end
end

* FIGURES
if found0 eq 1
  if found1 eq 1
    let vk0 = (trip1 - trip0) / 2
    let offset = (trip0 + trip1) / 2
    echo "trip_d0_mv = $&trip0"
    echo "trip_d1_mv = $&trip1"
    echo "vk0_mv = $&vk0"
    echo "offset_mv = $&offset"
  else
    echo "comp_k0 failed: no trip found with d held at 1"
  end
else
  echo "comp_k0 failed: no trip found with d held at 0"
end

* RESOLUTION AT 1 MV
* v2 is held 1 mV above the d = 0 trip point. The decisions then alternate, and every
* rising q follows a 1 mV decision. The third one is timed.
if found0 eq 1
  let vres = trip0 / 1000 + 1m
  set vres_value = "$&vres"
  set vmid_value = "$&cs_vdd"
  alterparam ramp = 0
  alterparam vhold = $vres_value
  reset
  tran 5p 75n
  let vmid = $vmid_value / 2
  let res = -1
  meas tran qrise when v(xcomp.q)=$&vmid rise=3 > /dev/null
  if qrise gt 0
    * time after the clock edge that precedes it; edges sit at tfirst + k tclk
    let since = qrise - $&cs_tfirst
    let res = since - floor(since / $&cs_tclk) * $&cs_tclk
  end
  if res gt 0
    let res_ns = res * 1e9
    echo "res_ns = $&res_ns"
  else
    echo "comp_k0 failed: no 1 mV decision timed"
  end
end
.endc

.end
