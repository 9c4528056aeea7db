nearest-code search on an RC low-pass with codes 0 to 2 above the sweep
* -----------------------------------------------------------------------------
* nearest_code_partial.cir
* Code search with three codes above the sweep
* -----------------------------------------------------------------------------
.temp 85
.param cunit=7.58p
.param fscale=1
.include rc_filter.inc
.control
set num_threads=1
save v(outp) v(outn)
.include ../../../benches/nearest_code.sp
.endc
.end
