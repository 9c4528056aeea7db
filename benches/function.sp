mellowpass function bench
* -----------------------------------------------------------------------------
* function.sp
* Two tones through the whole filter
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

* ---- two tones -------------------------------------------------------------
* 10 kHz in band and 2 MHz in the alias band, 100 mVpp differential each
VP1   SP  SP2 DC 0 AC 0.5 SIN(0 25m 10k)
VP2   SP2 0   DC 0.9 SIN(0.9 25m 2meg)
VN1   SN  SN2 DC 0 AC -0.5 SIN(0 -25m 10k)
VN2   SN2 0   DC 0.9 SIN(0.9 -25m 2meg)

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)

* ---- code trimmed at 27 C ----------------------------------------------------
.include nearest_code.sp

* ---- transient at that code --------------------------------------------------
tran 20n 160u 0 20n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
