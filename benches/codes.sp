mellowpass codes bench
* -----------------------------------------------------------------------------
* codes.sp
* Frequency response at every trim code
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.include dc_start.sp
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
* The code is set on the trim sources' DC values, which an AC run uses
* without a reset, because each alterparam and reset holds about 30 MB more.
let supply = @vdd[dc]
let step = 0
while step < 32
alter vt0 dc = supply * (floor(step / 1) - 2 * floor(step / 2))
alter vt1 dc = supply * (floor(step / 2) - 2 * floor(step / 4))
alter vt2 dc = supply * (floor(step / 4) - 2 * floor(step / 8))
alter vt3 dc = supply * (floor(step / 8) - 2 * floor(step / 16))
alter vt4 dc = supply * (floor(step / 16) - 2 * floor(step / 32))
ac dec 50 $&fstart $&fstop
wrdata code_$&step v(inp) v(inn) v(outp) v(outn)
let step = step + 1
end
.endc
.end
