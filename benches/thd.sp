mellowpass thd bench
* -----------------------------------------------------------------------------
* thd.sp
* Distortion of a 10 kHz full-scale tone
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

* ---- 300 mVpp differential ---------------------------------------------------
VP    SP 0 DC 0.9 AC 0.5 SIN(0.9 75m 10k)
VN    SN 0 DC 0.9 AC -0.5 SIN(0.9 -75m 10k)

.control
set num_threads=1
save v(outp) v(outn)

* ---- code trimmed at 27 C ----------------------------------------------------
.include nearest_code.sp

* ---- tone --------------------------------------------------------------------
* The last four periods form the coherent window. A 100 ns step, 1000 points a
* period, gave THD within 0.001 dB of a 50 ns step at the eight tt points of
* both modes (signoff sim of this bench, extracted gm_cell).
tran 100n 550u 0 100n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
.endc
.end
