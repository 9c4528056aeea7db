* -----------------------------------------------------------------------------
* nearest_code.sp
* Control lines that pick the trim code at 27 C
* -----------------------------------------------------------------------------
* Included inside a bench's .control block, before any analysis. A trimmed part
* keeps the code found at 27 C, so the search runs at 27 C at the run's corner
* and supply. The next reset reloads the deck's .temp, which returns the bench
* to its own temperature with that code. Where no code reaches the target the end
* code nearest it is kept, and the trim rows report that case.

* ---- search at 27 C ----------------------------------------------------------
let target = 200e3 * fscale
let reference = 10e3 * fscale
let fstart = 5e3 * fscale
let fstop = 2e6 * fscale
let best = 0
let bestdist = 1e30
let bestfc = 0
let measured = 0
let step = 0
while step < 32
alterparam code = $&step
reset
option temp=27
ac dec 50 $&fstart $&fstop
let gain = db(v(outp) - v(outn))
* a failed meas keeps the value of its vector, so fc is cleared first
let fc = -1
meas ac g10 find gain at=$&reference
let threshold = g10 - 3.01
meas ac fc when gain=$&threshold fall=1
if fc > 0
let measured = measured + 1
let dist = abs(fc - target)
if dist < bestdist
let bestdist = dist
let best = step
let bestfc = fc
end
end
let step = step + 1
end

* ---- every code measured -----------------------------------------------------
* Every code's cutoff lies inside the sweep in a working filter, so a missed
* one stops the run before any figure is taken.
let codes_measured = measured
print codes_measured
if measured < 32
echo "error: the cutoff was found at $&measured of 32 codes"
quit 1
end

* ---- chosen code at the run's temperature ------------------------------------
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
