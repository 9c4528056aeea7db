* -----------------------------------------------------------------------------
* mellowpass.spice
* Second-order gm-C Butterworth low-pass biquad
* -----------------------------------------------------------------------------
.include gm_cell.spice
.include cap_v1.spice
.include cap_v2.spice
.include bias.spice

.subckt biquad VDD VSS INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW50
+ CM1 LG1 CM2 LG2 CM3 LG3 CM4 LG4

XBIAS IREF IB1 IB2 IB3 IB4 BW50 MODE50 MODE200 VDD VSS bias

* ---- transconductors ---------------------------------------------------------
* CMk is the CMFB output of cell k and LGk its load gates. mellowpass joins
* them, and the cmfb bench opens them to measure the loops.
XG1   INP INN V1P V1N VCM IB1 CM1 LG1 MODE50 MODE200 VDD VSS gm_cell
XG2   OUTN OUTP V1P V1N VCM IB2 CM2 LG2 MODE50 MODE200 VDD VSS gm_cell
XG3   V1P V1N OUTP OUTN VCM IB3 CM3 LG3 MODE50 MODE200 VDD VSS gm_cell
XG4   V1N V1P V1P V1N VCM IB4 CM4 LG4 MODE50 MODE200 VDD VSS gm_cell

* ---- integrating nodes -------------------------------------------------------
XC1   V1P V1N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS cap_v1
XC2   OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS cap_v2

* ---- wire loads --------------------------------------------------------------
CW1   V1P VSS 50f
CW2   V1N VSS 50f
CW3   OUTP VSS 50f
CW4   OUTN VSS 50f

.ends biquad

.subckt mellowpass VDD VSS INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW50
XCORE VDD VSS INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW50
+ LG1 LG1 LG2 LG2 LG3 LG3 LG4 LG4 biquad
.ends mellowpass
