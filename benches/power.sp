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
save i(vdd) i(virs) v(vdd)
* The 50 kHz mode settles four times slower, so its record is four times longer.
let tstep = 100e-9 / fscale
let tstop = 60e-6 / fscale
let tfrom = 50e-6 / fscale
tran $&tstep $&tstop
meas tran current avg i(vdd) from=$&tfrom to=$&tstop
meas tran reference avg i(virs) from=$&tfrom to=$&tstop
meas tran level avg v(vdd) from=$&tfrom to=$&tstop
* The bias current comes from the chip's supply as well, through the IREF
* source's own supply at VDD's level.
let supply_mw = -(current + reference) * level * 1000
print supply_mw
.endc
.end
