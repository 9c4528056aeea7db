mellowpass offset bench
* -----------------------------------------------------------------------------
* offset.sp
* Output offset with the inputs tied to VCM
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

VP    SP VCM 0
VN    SN VCM 0

.control
set num_threads=1
save v(outp) v(outn)
* The 50 kHz mode settles four times slower, so its record is four times longer.
let tstep = 100e-9 / fscale
let tstop = 60e-6 / fscale
let tfrom = 50e-6 / fscale
tran $&tstep $&tstop
let vout = v(outp) - v(outn)
meas tran offset avg vout from=$&tfrom to=$&tstop
let vos_mv = offset * 1000
print vos_mv
.endc
.end
