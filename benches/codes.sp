mellowpass codes bench
* -----------------------------------------------------------------------------
* codes.sp
* Frequency response at every trim code
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.param vdd=1.8

VP    SP 0 DC 0.9 AC 0.5
VN    SN 0 DC 0.9 AC -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
print bw50
let fstart = 5e3 * fscale
let fstop = 2e6 * fscale
let step = 0
while step < 32
alterparam code = $&step
reset
ac dec 50 $&fstart $&fstop
wrdata code_$&step v(inp) v(inn) v(outp) v(outn)
let step = step + 1
end
.endc
.end
