mellowpass cell_cmfb bench
* -----------------------------------------------------------------------------
* cell_cmfb.sp
* Common-mode loop gain of one gm_cell on a third of C1
* -----------------------------------------------------------------------------
.include ../cells/gm_cell.spice
.param vdd=1.8
.param bw50=0
.csparam bw50={bw50}

* ---- cell with its CMFB loop open --------------------------------------------
* The CMFB output (CM1) reaches the load gates (LG1) through the probe instead
* of the join that the filter makes.
XDUT  INP INN OUTP OUTN VCM IBIAS CM1 LG1 BW50 BW200 VDD 0 gm_cell

* ---- supply, bias and common mode --------------------------------------------
VDD   VDD 0 {vdd}
VREF  VCMS 0 0.9
RVCM  VCMS VCM 1k
* one mirror output of the bias block, 50 MOhm output resistance
IB    VDD IBIAS 2.5u
RIB   VDD IBIAS 50meg

* ---- mode pins ---------------------------------------------------------------
* The bias block's inverter makes BW200 in the filter.
VBW50  BW50  0 {vdd*bw50}
VBW200 BW200 0 {vdd*(1-bw50)}

* ---- inputs at VCM -----------------------------------------------------------
VIN   VIS 0 0.9
RSP   VIS INP 1k
RSN   VIS INN 1k

* ---- load of each output -----------------------------------------------------
* A third of C1 at code 0, the share of one cell: cap_v1's 40 fixed units a
* side and its 31 trim units off, about 14 units in all.
XCP1  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP2  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP3  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP4  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP5  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP6  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP7  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP8  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP9  OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP10 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP11 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP12 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP13 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCP14 OUTP 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN1  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN2  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN3  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN4  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN5  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN6  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN7  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN8  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN9  OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN10 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN11 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN12 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN13 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XCN14 OUTN 0 sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75

* ---- loop-gain probe ---------------------------------------------------------
* A series source from CM1 to LG1 and a shunt source into CM1, as in Tian's
* method. Both AC magnitudes start at zero and are set by the control section.
VPR1  LG1 CM1 DC 0 AC 0
IPR1  0   CM1 DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cm1) i(vpr1) v(outp) v(outn)
print bw50

alter @vpr1[acmag] = 1
ac dec 50 100 1g
wrdata cell_cmfb_voltage.txt v(cm1)

alter @vpr1[acmag] = 0
alter @ipr1[acmag] = 1
ac dec 50 100 1g
wrdata cell_cmfb_current.txt i(vpr1)

alter @ipr1[acmag] = 0

* ---- settled level -----------------------------------------------------------
* The first point is the operating point of the AC runs.
tran 100n 100u 0 100n
wrdata cell_cmfb_tran.txt v(outp) v(outn)
.endc
.end
