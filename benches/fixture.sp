* -----------------------------------------------------------------------------
* fixture.sp
* mellowpass in its surroundings
* -----------------------------------------------------------------------------
XDUT VDD 0 INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW50 mellowpass
.include surroundings.sp
