* -----------------------------------------------------------------------------
* gm_cell.spice
* Transconductor cell with its CMFB and bias diode
* -----------------------------------------------------------------------------
.include ota.spice
.include cmfb.spice

.subckt gm_cell INP INN OUTP OUTN VCM IBIAS VCMFB VLG BW50 BW200 VDD VSS

* The bias diode's gate line is the IBIAS pin itself. BW50 high and BW200 low
* select the 50 kHz mode, which changes the ota alone.
XOTA  INP INN OUTP OUTN VLG IBIAS BW50 BW200 VDD VSS ota
XCM   OUTP OUTN VCM VCMFB IBIAS VDD VSS cmfb

* ---- bias diode --------------------------------------------------------------
* unit of the tails, 2.5 uA from the bias block
XD    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.96 l=2.83 ad=1.15 as=1.15 pd=8.5 ps=8.5

.ends gm_cell
