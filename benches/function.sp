mellowpass function bench
* -----------------------------------------------------------------------------
* function.sp
* Two tones through the whole filter
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

* ---- two tones -------------------------------------------------------------
* 10 kHz in band and 2 MHz in the alias band, 100 mVpp differential each, both
* a quarter as high in the 50 kHz mode
VP1   SP  SP2 DC 0 AC 0.5 SIN(0 25m {10e3*fscale})
VP2   SP2 0   DC 0.9 SIN(0.9 25m {2e6*fscale})
VN1   SN  SN2 DC 0 AC -0.5 SIN(0 -25m {10e3*fscale})
VN2   SN2 0   DC 0.9 SIN(0.9 -25m {2e6*fscale})

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
print bw50

* ---- code trimmed at 27 C ----------------------------------------------------
.include nearest_code.sp

* ---- transient at that code --------------------------------------------------
let tstep = 20e-9 / fscale
let tstop = 160e-6 / fscale
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata function.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
