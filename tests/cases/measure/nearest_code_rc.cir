nearest-code search on an RC low-pass at 85 C
* -----------------------------------------------------------------------------
* nearest_code_rc.cir
* Code search at 85 C on a working RC low-pass
* -----------------------------------------------------------------------------
.temp 85
.param cunit=61.93p
.param fscale=1
.include rc_filter.inc
.control
set num_threads=1
save v(outp) v(outn)
.include ../../../benches/nearest_code.sp
.endc
.end
