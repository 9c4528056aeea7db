* -----------------------------------------------------------------------------
* surroundings.sp
* Supply, reference, trim pins and load of the filter
* -----------------------------------------------------------------------------
* Each bench that includes this file drives the source nodes SP and SN itself
* and places the filter between the nets named here.

.param code=16
.param bw50=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* ---- frequency scale of the mode ---------------------------------------------
* Every frequency that belongs to the filter, and every time step that follows
* one, scales by a quarter in the 50 kHz mode. fscale reaches the control
* section as a vector.
.param fscale={1 - 0.75*bw50}
.csparam fscale={fscale}
.csparam bw50={bw50}

* ---- supply and reference ----------------------------------------------------
VDD   VDD 0 {vdd}
VREF  VCMS 0 0.9
RVCM  VCMS VCM 1k
* Chip current source, 50 MOhm output resistance. It has a supply of its own
* at VDD's level, so that a ripple on VDD reaches the macro through VDD alone.
VIRS  IRS 0 {vdd}
IREF  IRS IREF 10u
RIREF IRS IREF 50meg

* ---- input source impedance ------------------------------------------------
RSP   SP INP 1k
RSN   SN INN 1k

* ---- trim pins ---------------------------------------------------------------
* The register file loads the code after power-up, so a transient starts at
* code 0 and the code arrives with 50 ns edges at 12 us, after the 10 us supply
* ramp of the startup bench.
VT0   TS0 0 DC {vdd*bit0} PWL(0 0 12u 0 12.05u {vdd*bit0})
VT1   TS1 0 DC {vdd*bit1} PWL(0 0 12u 0 12.05u {vdd*bit1})
VT2   TS2 0 DC {vdd*bit2} PWL(0 0 12u 0 12.05u {vdd*bit2})
VT3   TS3 0 DC {vdd*bit3} PWL(0 0 12u 0 12.05u {vdd*bit3})
VT4   TS4 0 DC {vdd*bit4} PWL(0 0 12u 0 12.05u {vdd*bit4})
RT0   TS0 TRIM0 1k
RT1   TS1 TRIM1 1k
RT2   TS2 TRIM2 1k
RT3   TS3 TRIM3 1k
RT4   TS4 TRIM4 1k

* ---- bandwidth pin -----------------------------------------------------------
* Held from power-up, so a transient starts from the operating point of the
* mode. The startup bench ramps it with the supply, the mode bench steps it.
* bwhigh is the driver's high level. bwopen leaves the pin open through
* 1e15 Ohm, which passes less than any junction on the net. The deck's .if
* would serve, but it stops the kit's mismatch parameters from resolving.
.param bwhigh={vdd}
.param bwopen=0
VBW   BWS 0 DC {bwhigh*bw50}
RBW   BWS BW50 {1k + bwopen*1e15}

* ---- converter input ---------------------------------------------------------
CLP   OUTP 0 1p
CLN   OUTN 0 1p
