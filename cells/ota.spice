* -----------------------------------------------------------------------------
* ota.spice
* Degenerated NMOS transconductor with PMOS loads
* -----------------------------------------------------------------------------
* Sizes from the sizing flow's chosen point (flow/size_report.md).

.subckt ota INP INN OUTP OUTN VCMFB VBN VDD VSS

* ---- input pair --------------------------------------------------------------
* LVT at gm/ID 28, 2/gm = 14.4 kOhm, the 25% transistor share of 1/Gm
XM1   OUTN INP SP   VSS sky130_fd_pr__nfet_01v8_lvt w=429.44 l=0.35 nf=44 ad=62.3 as=65.1 pd=12.8 ps=32.9
XM2   OUTP INN SN   VSS sky130_fd_pr__nfet_01v8_lvt w=429.44 l=0.35 nf=44 ad=62.3 as=65.1 pd=12.8 ps=32.9

* ---- degeneration ------------------------------------------------------------
* two 24.4 kOhm halves to one tail node; sets Gm = 14 uS
XR1   SP TAIL VSS sky130_fd_pr__res_high_po w=1.41 l=104.59
XR2   SN TAIL VSS sky130_fd_pr__res_high_po w=1.41 l=104.59

* ---- tail --------------------------------------------------------------------
* four units of the cell's bias diode, 10 uA for HD3 of -50 dBc
XT1   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XT2   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XT3   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XT4   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5

* ---- loads -------------------------------------------------------------------
* two CMFB diode units a side, 5 uA each; gm/ID 8 and 83 um^2 a side for offset
XL1   OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XL2   OUTN VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XL3   OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26
XL4   OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=5.66 ad=2.13 as=2.13 pd=15.26 ps=15.26

.ends ota
