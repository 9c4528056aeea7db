* -----------------------------------------------------------------------------
* rc_filter.inc
* RC low-pass whose cutoff falls with code and temperature
* -----------------------------------------------------------------------------
* The resistor rises 11.6% from 27 C to 85 C, which moves the code nearest
* 200 kHz by about six codes. The code reaches the capacitance through trim
* sources, so a search may set it on the sources' DC values. Each bit's
* bottom plate is joined to ground by 1 kS per volt on its trim source.
.param code=16
.param vdd=1.8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
* fscale is the frequency scale that the benches' surroundings give the
* control section (1 at 200 kHz, 1/4 at 50 kHz); a deck may set it first.
.csparam fscale={fscale}
VDD   VDD  0 {vdd}
VIN   INP  0 DC 0 AC 1
VREF  OUTN 0 0
R1    INP OUTP 10k tc1=2e-3

* ---- capacitance of 1 + 0.024 code units -------------------------------------
C0    OUTP 0   {cunit}
CB0   OUTP XB0 {cunit*0.024}
CB1   OUTP XB1 {cunit*0.048}
CB2   OUTP XB2 {cunit*0.096}
CB3   OUTP XB3 {cunit*0.192}
CB4   OUTP XB4 {cunit*0.384}
GB0   XB0 0 cur='v(XB0) * v(TS0) * 1e3'
GB1   XB1 0 cur='v(XB1) * v(TS1) * 1e3'
GB2   XB2 0 cur='v(XB2) * v(TS2) * 1e3'
GB3   XB3 0 cur='v(XB3) * v(TS3) * 1e3'
GB4   XB4 0 cur='v(XB4) * v(TS4) * 1e3'
VT0   TS0  0 DC {vdd*bit0}
VT1   TS1  0 DC {vdd*bit1}
VT2   TS2  0 DC {vdd*bit2}
VT3   TS3  0 DC {vdd*bit3}
VT4   TS4  0 DC {vdd*bit4}
