* -----------------------------------------------------------------------------
* code_search.sp
* Control lines that find the code nearest a target cutoff
* -----------------------------------------------------------------------------
* Included inside a .control block with the vectors target, reference, fstart,
* fstop and supply set, at the temperature and mode of the search. Leaves the
* code in best, its cutoff in bestfc and the number of AC runs in trial_count.
*
* The cutoff falls with the code, so five AC runs bisect to the last code at or
* above the target, and that code and its two neighbours are measured again to
* keep the nearest. The code is set on the trim sources' DC values, which an AC
* run uses without a reset. Each alterparam and reset holds about 30 MB more
* for the rest of the run (design notes, 1.14).

let code = 0
let bit = 16
let best = -1
let bestdist = 1e30
let bestfc = 0
let trial_count = 0
let index = 0
while index < 8
* five bisection trials, then the code and its two neighbours
if index < 5
let trial = code + bit
let bit = bit / 2
else
let trial = code + index - 6
end
if trial >= 0
if trial <= 31
alter vt0 dc = supply * (floor(trial / 1) - 2 * floor(trial / 2))
alter vt1 dc = supply * (floor(trial / 2) - 2 * floor(trial / 4))
alter vt2 dc = supply * (floor(trial / 4) - 2 * floor(trial / 8))
alter vt3 dc = supply * (floor(trial / 8) - 2 * floor(trial / 16))
alter vt4 dc = supply * (floor(trial / 16) - 2 * floor(trial / 32))
ac dec 50 $&fstart $&fstop
let gain = db(v(outp) - v(outn))
* a failed meas keeps the value of its vector, so fc is cleared first
let fc = -1
meas ac g10 find gain at=$&reference
let threshold = g10 - 3.01
meas ac fc when gain=$&threshold fall=1
let trial_count = trial_count + 1
* Every code's cutoff lies inside the sweep in a working filter.
if fc <= 0
echo "error: no cutoff found at code $&trial"
quit 1
end
if index < 5
if fc >= target
let code = trial
end
else
let dist = abs(fc - target)
if dist < bestdist
let bestdist = dist
let best = trial
let bestfc = fc
end
end
end
end
let index = index + 1
end
