* -----------------------------------------------------------------------------
* rc_filter.inc
* RC low-pass whose cutoff falls with code and temperature
* -----------------------------------------------------------------------------
* The resistor rises 11.6% from 27 C to 85 C, which moves the code nearest
* 200 kHz by about six codes.
.param code=16
* fscale is the frequency scale that the benches' surroundings give the
* control section (1 at 200 kHz, 1/4 at 50 kHz); a deck may set it first.
.csparam fscale={fscale}
VIN   INP  0 DC 0 AC 1
VREF  OUTN 0 0
R1    INP OUTP 10k tc1=2e-3
C1    OUTP 0 {cunit*(1 + 0.024*code)}
