nearest-code search on an RC low-pass with its cutoff above the sweep
* -----------------------------------------------------------------------------
* nearest_code_flat.cir
* Code search with no cutoff inside the sweep
* -----------------------------------------------------------------------------
.temp 85
.param cunit=1p
.param fscale=1
.include rc_filter.inc
.control
set num_threads=1
save v(outp) v(outn)
.include ../../../benches/nearest_code.sp
.endc
.end
