* -----------------------------------------------------------------------------
* cmfb.spice
* Continuous-time differential-difference common-mode feedback
* -----------------------------------------------------------------------------

.subckt cmfb OUTP OUTN VCM VCMFB VBN VDD VSS

* ---- sensing pairs -----------------------------------------------------------
* The VCM-side drains feed the diode, so a high output common mode starves the
* diode and raises VCMFB, which turns the loads down.
XA1   X     OUTP SA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2   VCMFB VCM  SA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1   X     OUTN SB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2   VCMFB VCM  SB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- tails -------------------------------------------------------------------
* one bias unit each, 2.5 uA
XTA   SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5
XTB   SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5

* ---- diode loads -------------------------------------------------------------
* one LVT load unit each, so the ota loads mirror 2.5 uA up to 5 uA
XDC   VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.32 l=7.36 ad=0.96 as=0.96 pd=7.22 ps=7.22
XDX   X     X     VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.32 l=7.36 ad=0.96 as=0.96 pd=7.22 ps=7.22

.ends cmfb
