nearest-code search on an RC low-pass at 85 C, 50 kHz mode
* -----------------------------------------------------------------------------
* nearest_code_rc50.cir
* Code search at 85 C on an RC low-pass four times slower
* -----------------------------------------------------------------------------
.temp 85
.param cunit=247.72p
.param fscale=0.25
.include rc_filter.inc
.control
set num_threads=1
save v(outp) v(outn)
.include ../../../benches/nearest_code.sp
.endc
.end
