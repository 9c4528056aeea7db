* -----------------------------------------------------------------------------
* bias.spice
* Reference mirrors feeding the four transconductor cells
* -----------------------------------------------------------------------------

.subckt bias IREF IB1 IB2 IB3 IB4 BW50 MODE50 MODE200 VDD VSS

* ---- reference diode ---------------------------------------------------------
* four tail units take the 10 uA reference, 2.5 uA each
XN1   IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XN2   IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XN3   IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XN4   IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5

* ---- turn-around -------------------------------------------------------------
XN5   PD   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XP0   PD   PD   VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26

* ---- cell currents -----------------------------------------------------------
* 2.5 uA into each cell's bias diode
XP1   IB1  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XP2   IB2  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XP3   IB3  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XP4   IB4  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26

* ---- mode buffer -------------------------------------------------------------
* The pin drives one inverter, which makes MODE200, and a second inverter makes
* MODE50, so every mode switch in the cells sees the macro's own rails whatever
* level drives the pin. With the pin's high level at the switches' gates, the
* off output switches followed the pin against VDD. The buffer is static, so
* near-minimum devices serve, the PMOS twice as wide to put the threshold near
* half the supply.
XNA   MODE200 BW50    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA   MODE200 BW50    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   MODE50  MODE200 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB   MODE50  MODE200 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pull-down ---------------------------------------------------------------
* A narrow, long mirror of the reference diode sinks about 0.1 uA from the pin,
* so an open pin selects 200 kHz. It follows IREF rather than VDD, so a driven
* pin sees the same small load at every supply.
XPD   BW50    IREF    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
