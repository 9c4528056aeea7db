mellowpass bias bench
* -----------------------------------------------------------------------------
* bias.sp
* Mirror currents of the bias block into four bias diodes
* -----------------------------------------------------------------------------
.include ../cells/bias.spice
.param vdd=1.8
.param bw50=0

XDUT  IREF IB1 IB2 IB3 IB4 BW50 MODE50 MODE200 VDD 0 bias

* ---- supply and reference ----------------------------------------------------
* The reference source has a supply of its own at VDD's level. It is ideal, so
* the currents measure the block alone.
VDD   VDD 0 {vdd}
VIRS  IRS 0 {vdd}
IREF  IRS IREF 10u

* ---- mode pin ----------------------------------------------------------------
VBW   BW50 0 {vdd*bw50}

* ---- bias diode of each cell -------------------------------------------------
* XD of cells/gm_cell.spice, read through a 0 V source
VM1   IB1 D1 0
VM2   IB2 D2 0
VM3   IB3 D3 0
VM4   IB4 D4 0
XD1   D1 D1 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XD2   D2 D2 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XD3   D3 D3 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XD4   D4 D4 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vm1) i(vm2) i(vm3) i(vm4) v(mode200) v(mode50)

* ---- settled currents --------------------------------------------------------
* A transient from the operating point, so that a failed operating point still
* ends settled. The post-processing checks the last quarter for drift.
tran 10n 20u
wrdata bias.txt i(vm1) i(vm2) i(vm3) i(vm4) v(mode200) v(mode50)
.endc
.end
