* -----------------------------------------------------------------------------
* nearest_code.sp
* Control lines that pick the trim code at 27 C
* -----------------------------------------------------------------------------
* Included inside a bench's .control block, before any analysis. A trimmed part
* keeps the code found at 27 C, so the search runs at 27 C at the run's corner
* and supply. Where no code reaches the target the end code nearest it is kept,
* and the trim rows report that case.
*
* The search itself (code_search.sp) measures a few codes only. The codes
* bench measures every code, so a missed or reversed code fails its own rows.

* ---- search at 27 C ----------------------------------------------------------
let target = 200e3 * fscale
let reference = 10e3 * fscale
let fstart = 5e3 * fscale
let fstop = 2e6 * fscale
let supply = @vdd[dc]
option temp=27
.include code_search.sp
print trial_count

* ---- chosen code at the run's temperature ------------------------------------
* The transient's trim sources are PWL sources built when the deck is parsed,
* so the code is set by alterparam. The reset also reloads the deck's .temp,
* which returns the bench from 27 C to its own temperature.
let code = best
let fc27_khz = bestfc / 1e3
print code
print fc27_khz
alterparam code = $&best
reset
ac dec 50 $&fstart $&fstop
let gain = db(v(outp) - v(outn))
meas ac g10 find gain at=$&reference
let threshold = g10 - 3.01
meas ac fcrun when gain=$&threshold fall=1
let fc_khz = fcrun / 1e3
print fc_khz
