rc_unit: one rsil unit of R1 and one cmim unit of C1 against their tt values

* RSIL UNIT, 0.1 V ACROSS
vrunit runit 0 0.1
xrunit runit 0 0 rsil w=1u l=20.545u

* CMIM UNIT, 1 V/US RAMP
vcunit cunit 0 pwl(0 0 1u 1)
xcunit cunit 0 cap_cmim w=57.68u l=57.68u

.control
set num_threads=1
tran 10n 1u
meas tran runit_amp find i(vrunit) at=0.5u
meas tran cunit_amp find i(vcunit) at=0.5u
let ohm = 0.1 / abs(runit_amp)
let cunit_pf = abs(cunit_amp) * 1e6
let rho = (ohm / 150.0) * (cunit_pf / 5.0)
echo "runit_ohm = $&ohm"
echo "cunit_pf = $&cunit_pf"
echo "rho = $&rho"
.endc
.end
