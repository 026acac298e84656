.subckt comparator_ideal inp inn clk rst ipre ik0 bit dp dn vdd vss
* DECISION INPUT
* Direct path as a threshold shift of k0v against the retimed decision, and pair A's gates as a
* small load. k0v and latch_delay are set by the deck (modulator_tone.py).
Bdecision decision vss V = v(inp) - v(inn) - k0v * (v(dp) - v(dn)) / v(vdd)
cinp inp vss 20f
cinn inn vss 20f

* BIAS LOADS
xmpb ipre ipre vdd vdd sg13_lv_pmos w=16u l=1u ng=4
rk0 ik0 vss 3.9k

* SAMPLER AND RETIMING LATCH
* Decision at the clk rise, passed to the DACs while clk is low. While rst is high both DAC
* switches are on and the sampler is cleared, as in the comparator.
Asense [decision] [ddecision] sense
Alogic [clk rst] [dclk drst] logic
Aclkb dclk dclkb inverter
Asample ddecision dclk null drst q qb sampler
Aretime q dclkb null drst lq lqb retimer
Adp [lq drst] dpd either
Adn [lqb drst] dnd either
Aout [dpd dnd lq] [dp dn bit] drive
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sampler d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model retimer d_dlatch(data_delay={latch_delay} enable_delay={latch_delay} set_delay=1p reset_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends comparator_ideal
