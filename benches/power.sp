mellowpass power bench
* -----------------------------------------------------------------------------
* power.sp
* Idle supply power
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

VP    SP VCM 0
VN    SN VCM 0

.control
set num_threads=1
save i(vdd) v(vdd)
* The 50 kHz mode settles four times slower, so its record is four times longer.
let tstep = 100e-9 / fscale
let tstop = 60e-6 / fscale
let tfrom = 50e-6 / fscale
tran $&tstep $&tstop
meas tran current avg i(vdd) from=$&tfrom to=$&tstop
meas tran level avg v(vdd) from=$&tfrom to=$&tstop
* The IREF source hangs from VDD, so its current is in i(vdd) too.
let supply_mw = -current * level * 1000
print supply_mw
.endc
.end
