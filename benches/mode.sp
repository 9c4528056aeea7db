mellowpass mode bench
* -----------------------------------------------------------------------------
* mode.sp
* Settling after a change of bandwidth mode
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

* ---- 100 mV differential DC input --------------------------------------------
* The code search runs at zero input, as the trim does, and the transient at
* 100 mV. Searched under the DC input, the pair's lower gm at 100 mV moves
* the cutoff, and at tt the search kept code 11 where the trim keeps 12.
.param vdiff=0.1
VP    SP 0 DC {0.9 + vdiff / 2} AC 0.5
VN    SN 0 DC {0.9 - vdiff / 2} AC -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
print bw50

* ---- host codes of both modes ------------------------------------------------
* The host keeps the code that the trim found at 27 C for each mode. Both are
* searched here as nearest_code.sp does, with the mode's own target, and the
* mode and the input are set on the sources' DC values (no reset). The input is
* at zero for the search, as in the trim. The codes are declared before the
* first analysis, in the constant plot, so that they outlive each AC plot.
let code_200k = -1
let code_50k = -1
let supply = @vdd[dc]
alter vp dc = 0.9
alter vn dc = 0.9
option temp=27

alter vbw dc = 0
let target = 200e3
let reference = 10e3
let fstart = 5e3
let fstop = 2e6
.include code_search.sp
let code_200k = best

alter vbw dc = supply
let target = 50e3
let reference = 2.5e3
let fstart = 1.25e3
let fstop = 500e3
.include code_search.sp
let code_50k = best
print code_200k code_50k

* ---- mode and code changes ---------------------------------------------------
* The 200 kHz code and mode hold from the operating point, which the reset
* returns to the deck's temperature. BW50 rises at rise_s with the 50 kHz code
* written at the same instant, and falls at fall_s with the 200 kHz code. Each
* window is the mode_change row's 200 us and the 20 us over which the post step
* takes the final value, so a part that settles later fails.
let window = 220e-6
let rise_s = 10e-6
let fall_s = rise_s + window
let stop_s = fall_s + window
let edge = 50e-9
let rise_end = rise_s + edge
let fall_end = fall_s + edge
alterparam bw50 = 0
alterparam code = $&code_200k
reset
* ---- trim pins, bit by bit
let high = supply * (floor(code_200k / 1) - 2 * floor(code_200k / 2))
let low = supply * (floor(code_50k / 1) - 2 * floor(code_50k / 2))
alter @vt0[pwl] = [ 0 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 2) - 2 * floor(code_200k / 4))
let low = supply * (floor(code_50k / 2) - 2 * floor(code_50k / 4))
alter @vt1[pwl] = [ 0 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 4) - 2 * floor(code_200k / 8))
let low = supply * (floor(code_50k / 4) - 2 * floor(code_50k / 8))
alter @vt2[pwl] = [ 0 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 8) - 2 * floor(code_200k / 16))
let low = supply * (floor(code_50k / 8) - 2 * floor(code_50k / 16))
alter @vt3[pwl] = [ 0 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 16) - 2 * floor(code_200k / 32))
let low = supply * (floor(code_50k / 16) - 2 * floor(code_50k / 32))
alter @vt4[pwl] = [ 0 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
alter @vbw[pwl] = [ 0 0 $&rise_s 0 $&rise_end $&supply $&fall_s $&supply $&fall_end 0 ]
print rise_s fall_s
tran 100n $&stop_s 0 100n
wrdata mode.txt v(outp) v(outn)
.endc
.end
