mellowpass startup bench
* -----------------------------------------------------------------------------
* startup.sp
* Common-mode settling after the supply ramp
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

* ---- inputs at VCM -----------------------------------------------------------
* The inputs follow the reference, so they come up with it.
VSP   SP VCMS 0
VSN   SN VCMS 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(outp) v(outn)

* ---- power-up ramps ----------------------------------------------------------
* The fixture holds the supply, reference, bias current and mode pin at DC.
* Each becomes a 10 us ramp from zero, and the run starts from zero (uic), so
* the initial state is the unpowered circuit.
let supply = @vdd[dc]
let reference = @vref[dc]
let bias = @iref[dc]
let source = @virs[dc]
let mode = @vbw[dc]
alter @vdd[pwl] = [ 0 0 10e-6 $&supply ]
alter @vbw[pwl] = [ 0 0 10e-6 $&mode ]
alter @vref[pwl] = [ 0 0 10e-6 $&reference ]
alter @iref[pwl] = [ 0 0 10e-6 $&bias ]
alter @virs[pwl] = [ 0 0 10e-6 $&source ]

* The record is the row's 200 us and the 20 us over which the post step takes
* the final value, so a node that settles later fails.
tran 100n 220u 0 100n uic
wrdata startup.txt v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(outp) v(outn)
.endc
.end
