int1 loop probe
vsup vdd 0 {vdd}
.control
set num_threads=1
op
print v(vdd)
.endc
.end
