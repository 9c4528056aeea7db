mellowpass noise bench
* -----------------------------------------------------------------------------
* noise.sp
* Differential output noise at the code trimmed at 27 C
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.include dc_start.sp
.param vdd=1.8

VP    SP 0 DC 0.9 AC 0.5
VN    SN 0 DC 0.9 AC -0.5

.control
set num_threads=1
save v(outp) v(outn)

* ---- code trimmed at 27 C ----------------------------------------------------
.include nearest_code.sp

* ---- output noise ------------------------------------------------------------
noise v(outp,outn) VP dec 50 500 2meg
* the spectrum is the plot before the integrated totals
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
