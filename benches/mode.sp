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
* searched here as nearest_code.sp does, with the mode's own target. The mode,
* the code and the input are set on the sources' DC values, because each
* alterparam and reset of this deck holds about 30 MB more, and 64 of them
* took an ngspice run to 3.2 GB (design notes, 1.14). The input is at zero
* for the search, as in the trim.
let code_200k = -1
let code_50k = -1
let supply = @vdd[dc]
alter vp dc = 0.9
alter vn dc = 0.9
option temp=27
let mode = 0
while mode < 2
let scale = 1 - 0.75 * mode
let target = 200e3 * scale
let reference = 10e3 * scale
let fstart = 5e3 * scale
let fstop = 2e6 * scale
let best = 0
let bestdist = 1e30
let measured = 0
let step = 0
alter vbw dc = supply * mode
while step < 32
alter vt0 dc = supply * (floor(step / 1) - 2 * floor(step / 2))
alter vt1 dc = supply * (floor(step / 2) - 2 * floor(step / 4))
alter vt2 dc = supply * (floor(step / 4) - 2 * floor(step / 8))
alter vt3 dc = supply * (floor(step / 8) - 2 * floor(step / 16))
alter vt4 dc = supply * (floor(step / 16) - 2 * floor(step / 32))
ac dec 50 $&fstart $&fstop
let gain = db(v(outp) - v(outn))
let fc = -1
meas ac g10 find gain at=$&reference
let threshold = g10 - 3.01
meas ac fc when gain=$&threshold fall=1
if fc > 0
let measured = measured + 1
let dist = abs(fc - target)
if dist < bestdist
let bestdist = dist
let best = step
end
end
let step = step + 1
end
if measured < 32
echo "error: the cutoff was found at $&measured of 32 codes in mode $&mode"
quit 1
end
if mode < 0.5
let code_200k = best
else
let code_50k = best
end
let mode = mode + 1
end
print code_200k code_50k

* ---- mode and code changes ---------------------------------------------------
* The bench starts in the 200 kHz mode with its code, which the register file
* loads at 12 us. BW50 rises at rise_s with the 50 kHz code written at the same
* instant, and falls at fall_s with the 200 kHz code.
let rise_s = 300e-6
let fall_s = 700e-6
let stop_s = 1100e-6
let edge = 50e-9
let rise_end = rise_s + edge
let fall_end = fall_s + edge
alterparam bw50 = 0
alterparam code = $&code_200k
reset
* ---- trim pins, bit by bit
let high = supply * (floor(code_200k / 1) - 2 * floor(code_200k / 2))
let low = supply * (floor(code_50k / 1) - 2 * floor(code_50k / 2))
alter @vt0[pwl] = [ 0 0 12e-6 0 12.05e-6 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 2) - 2 * floor(code_200k / 4))
let low = supply * (floor(code_50k / 2) - 2 * floor(code_50k / 4))
alter @vt1[pwl] = [ 0 0 12e-6 0 12.05e-6 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 4) - 2 * floor(code_200k / 8))
let low = supply * (floor(code_50k / 4) - 2 * floor(code_50k / 8))
alter @vt2[pwl] = [ 0 0 12e-6 0 12.05e-6 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 8) - 2 * floor(code_200k / 16))
let low = supply * (floor(code_50k / 8) - 2 * floor(code_50k / 16))
alter @vt3[pwl] = [ 0 0 12e-6 0 12.05e-6 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
let high = supply * (floor(code_200k / 16) - 2 * floor(code_200k / 32))
let low = supply * (floor(code_50k / 16) - 2 * floor(code_50k / 32))
alter @vt4[pwl] = [ 0 0 12e-6 0 12.05e-6 $&high $&rise_s $&high $&rise_end $&low $&fall_s $&low $&fall_end $&high ]
alter @vbw[pwl] = [ 0 0 $&rise_s 0 $&rise_end $&supply $&fall_s $&supply $&fall_end 0 ]
print rise_s fall_s
tran 100n $&stop_s 0 100n
wrdata mode.txt v(outp) v(outn)
.endc
.end
