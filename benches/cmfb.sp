mellowpass cmfb bench
* -----------------------------------------------------------------------------
* cmfb.sp
* Common-mode loop gain and level of each integrating node
* -----------------------------------------------------------------------------
.include ../cells/mellowpass.spice
.include surroundings.sp
.param vdd=1.8

* ---- biquad with open common-mode loops --------------------------------------
* Each cell's CMFB output (CM1 to CM4) reaches its own load gates (LG1 to LG4)
* through a probe instead of the join that mellowpass makes.
XDUT  VDD 0 INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW50
+ CM1 LG1 CM2 LG2 CM3 LG3 CM4 LG4 biquad

* ---- inputs at VCM -----------------------------------------------------------
VSP   SP VCMS 0
VSN   SN VCMS 0

* ---- loop-gain probes --------------------------------------------------------
* Each probe is a series source from CMk to LGk and a shunt source into CMk,
* as in Tian's method.
* Every AC magnitude starts at zero and is set by the control section.
VPR1  LG1 CM1 DC 0 AC 0
VPR2  LG2 CM2 DC 0 AC 0
VPR3  LG3 CM3 DC 0 AC 0
VPR4  LG4 CM4 DC 0 AC 0
IPR1  0   CM1 DC 0 AC 0
IPR2  0   CM2 DC 0 AC 0
IPR3  0   CM3 DC 0 AC 0
IPR4  0   CM4 DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cm1) v(cm2) v(cm3) v(cm4) i(vpr1) i(vpr2) i(vpr3) i(vpr4) v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
print bw50

* ---- trim code 0 -------------------------------------------------------------
* least capacitance, so the highest loop bandwidth
alterparam code = 0
reset

* ---- node v1, three loops broken together ------------------------------------
alter @vpr1[acmag] = 1
alter @vpr2[acmag] = 1
alter @vpr4[acmag] = 1
ac dec 50 100 1g
wrdata cmfb_v1_voltage.txt v(cm1) v(cm2) v(cm4)

alter @vpr1[acmag] = 0
alter @vpr2[acmag] = 0
alter @vpr4[acmag] = 0
alter @ipr1[acmag] = 1
alter @ipr2[acmag] = 1
alter @ipr4[acmag] = 1
ac dec 50 100 1g
wrdata cmfb_v1_current.txt i(vpr1) i(vpr2) i(vpr4)

alter @ipr1[acmag] = 0
alter @ipr2[acmag] = 0
alter @ipr4[acmag] = 0

* ---- node v2, its loop broken alone ------------------------------------------
alter @vpr3[acmag] = 1
ac dec 50 100 1g
wrdata cmfb_v2_voltage.txt v(cm3)

alter @vpr3[acmag] = 0
alter @ipr3[acmag] = 1
ac dec 50 100 1g
wrdata cmfb_v2_current.txt i(vpr3)

alter @ipr3[acmag] = 0

* ---- settled levels ----------------------------------------------------------
* The first point is the operating point of the AC runs, so the levels at both
* ends of this record show whether that point had settled.
tran 100n 300u 0 200n
wrdata cmfb_tran.txt v(xdut.v1p) v(xdut.v1n) v(outp) v(outn)
.endc
.end
