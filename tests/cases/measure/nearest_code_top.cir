nearest-code search on an RC low-pass above the target at every code
* -----------------------------------------------------------------------------
* nearest_code_top.cir
* Code search where every code stays above 200 kHz
* -----------------------------------------------------------------------------
.temp 85
.param cunit=30p
.param fscale=1
.include rc_filter.inc
.control
set num_threads=1
save v(outp) v(outn)
.include ../../../benches/nearest_code.sp
.endc
.end
