mellowpass offset bench
* -----------------------------------------------------------------------------
* offset.sp
* Output offset with the inputs tied to VCM
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.include dc_start.sp
.param vdd=1.8

VP    SP VCM 0
VN    SN VCM 0

.control
set num_threads=1
save v(outp) v(outn)

* ---- offset at the operating point -------------------------------------------
* The offset is a DC figure, so it is read from the operating point. Where
* Newton, gmin and source stepping all fail, ngspice silently runs a short
* transient instead, whose end need not be settled, and the post step fails
* the run on that note in the log.
op
let vos_mv = (v(outp) - v(outn)) * 1000
echo "vos_mv is read from the operating point"
print vos_mv
.endc
.end
