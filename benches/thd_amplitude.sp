mellowpass thd amplitude bench
* -----------------------------------------------------------------------------
* thd_amplitude.sp
* Distortion of a 10 kHz tone at a chosen amplitude
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8
.param vpp=0.3

* ---- vpp differential, peak to peak ------------------------------------------
VP    SP 0 DC 0.9 AC 0.5 SIN(0.9 {vpp/4} 10k)
VN    SN 0 DC 0.9 AC -0.5 SIN(0.9 {-vpp/4} 10k)

.control
set num_threads=1
save v(outp) v(outn)

* ---- code trimmed at 27 C ----------------------------------------------------
.include nearest_code.sp

* ---- tone --------------------------------------------------------------------
* The last four periods form the coherent window.
tran 50n 550u 0 50n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
.endc
.end
