mellowpass supply bench
* -----------------------------------------------------------------------------
* supply.sp
* Output common-mode rejection of a ripple on VDD
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include fixture.sp
.include dc_start.sp
.param vdd=1.8

* ---- inputs at VCM -----------------------------------------------------------
VP    SP 0 0.9
VN    SN 0 0.9

.control
set num_threads=1
save v(outp) v(outn)
print bw50

* ---- common-mode level -------------------------------------------------------
* Mid-code, as for the offset. The code moves only the capacitance, and a
* common-mode level or its supply rejection hardly follows it.
op
let vocm_v = (v(outp) + v(outn)) / 2
print vocm_v

* ---- 1 V ripple on VDD alone -------------------------------------------------
* The mode pin, the trim pins, the reference and the bias current keep their
* own sources, so the ripple reaches the macro through VDD only.
alter @vdd[acmag] = 1
ac lin 1 1e3 1e3
let ripple = (v(outp) + v(outn)) / 2
let rejection_db = -db(ripple)
print rejection_db
.endc
.end
