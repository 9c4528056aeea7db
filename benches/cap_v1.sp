mellowpass cap_v1 bench
* -----------------------------------------------------------------------------
* cap_v1.sp
* Capacitance of the v1 array at every trim code
* -----------------------------------------------------------------------------
.include ../cells/cap_v1.spice
.param vdd=1.8
.csparam supply={vdd}

* ---- array and the rest of its node -----------------------------------------
* The rest of node v1 on each side: five gm_cell ports of about 0.455 pF
* (filter model block runs, tt, 1.8 V, 27 C).
.param cbench=2.3p
.csparam cbench={cbench}
XDUT  TOPP TOPN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 0 cap_v1
CBP   TOPP 0 {cbench}
CBN   TOPN 0 {cbench}

* ---- top plates -------------------------------------------------------------
VP    TOPP 0 DC 0.9 AC 1
VN    TOPN 0 DC 0.9 AC 1

* ---- trim pins --------------------------------------------------------------
VT0   T0 0 DC 0
RT0   T0 TRIM0 1k
VT1   T1 0 DC 0
RT1   T1 TRIM1 1k
VT2   T2 0 DC 0
RT2   T2 TRIM2 1k
VT3   T3 0 DC 0
RT3   T3 TRIM3 1k
VT4   T4 0 DC 0
RT4   T4 TRIM4 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vp) i(vn)
print cbench
* The code is set on the trim sources' DC values, which an AC run uses
* without a reset, because each alterparam and reset holds about 30 MB more.
let step = 0
while step < 32
alter vt0 dc = supply * (floor(step / 1) - 2 * floor(step / 2))
alter vt1 dc = supply * (floor(step / 2) - 2 * floor(step / 4))
alter vt2 dc = supply * (floor(step / 4) - 2 * floor(step / 8))
alter vt3 dc = supply * (floor(step / 8) - 2 * floor(step / 16))
alter vt4 dc = supply * (floor(step / 16) - 2 * floor(step / 32))
ac lin 1 200k 200k
wrdata code_$&step i(vp) i(vn)
let step = step + 1
end
.endc
.end
