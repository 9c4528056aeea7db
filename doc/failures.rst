=======================
mellowpass design notes
=======================

1 Design failures
=================

Each failure met while building the filter is kept below with its cause and its
fix.

1.1 Transient input common mode at 0 V
--------------------------------------

The first function run showed a 10 kHz gain of 1e-4 although the AC sweeps of
the same deck were right. The 2 MHz source carried its 0.9 V as a DC value and a
sine with a zero offset, and ngspice uses the waveform in a transient, so the
inputs sat at 0 V and the pair was off. Every sine source now carries the common
mode as its own offset.

1.2 Repeated time points in wrdata output
-----------------------------------------

ngspice writes the point at a breakpoint twice, which the reader first took for
a garbled file. The reader keeps the later of two rows at the same time and
still rejects any step back in time and any repeated frequency.

1.3 Noise spectrum plot name
----------------------------

The noise bench first read the spectrum from the plot noise1, which does not
exist after the nearest-code sweeps have made their own plots. The bench now
selects the plot before the integrated totals with ``setplot previous``.

1.4 Output conductance above its budget
---------------------------------------

The plan held each cell's go to 0.05 uS. The sizing flow (its report, on the
schematic of the ota alone) found no point in its
box below 0.28 uS. The first chosen point had 0.34 uS, and the point with LVT
loads (1.5) has 0.32 uS. The degenerated LVT pair
alone gives about 0.26 uS at l = 0.35 um and still 0.11 uS at l = 2.83 um with
3700 um^2 of gate, and the loads add 0.08 uS. The three cells on node v1 then
add about 7% of damping, so C2 / C1 was set to about 1.6 instead of 2 to bring
Q back to 0.707. The trim arrays add capacitance 1 to 2 on the two nodes, so Q
falls from 0.72 at code 0 to 0.70 at code 31, and the largest step grows by a
factor 1.12 over the plan. The unit MIM was cut from 12 to 11.75 um to keep
the largest step below 2.5%. The passband gain is 0.97 to 0.98. A cascoded
pair would restore the budget and is the fix if the step margin proves too
small. ``make size`` passes ``--go-max 0.4`` because the flow stops with an
infeasibility error at the 0.05 uS budget.

1.5 CMFB sensing devices in triode at 1.62 V
--------------------------------------------

The first cut loaded each cell with pfet_01v8 units (w = 7.34 um,
l = 5.66 um), which need a source-gate voltage of about 1.34 V at ss, -20 C.
VCMFB, which is also the drain of the VCM-side sensing devices (XA2, XB2), then
sat near 0.29 V at 1.62 V. The fault was not confined to ss and the cold end.
vds - vdsat of those devices was -54 mV at ss, -20 C, -62 mV at tt, -20 C,
-16 mV at ss, 85 C and -30 mV at ff, 85 C, every one at 1.62 V, against
+126 mV at tt, 27 C, 1.8 V. In triode the sensing pairs lost gain, so each
node's common-mode loop gain at 1 kHz fell from 45 to 49 dB to 33 to 36 dB,
the v1 crossover from about 1.4 MHz to 0.38 MHz, and the output node's
crossover to about 70 kHz at ss and tt, -20 C, below the filter's own cutoff.
The locked rows still passed, because the margin and the level held. The cmfb
bench now prints each node's loop gain at 1 kHz and its crossover, and the
project rows cmfb_gain (40 dB) and cmfb_crossover (100 kHz) caught the fault on
the old cell (33.5 dB and 74.9 kHz at ss, -20 C, 1.62 V).

The loads and the CMFB's two diode units became pfet_01v8_lvt, whose
source-gate voltage is about 0.45 V lower at the same size. The sizing flow
sized them again (w = 3.32 um, l = 7.38 um) with two added constraints, a load
source-gate voltage at ss, -20 C, 1.62 V that leaves VCMFB at 0.55 V or more,
and a VCMFB pole no lower than that of the old unit drawn as an LVT device. The
headroom run (``make headroom``, schematic) gives at least 165 mV of
vds - vdsat on every device of the four cells at every corner, supply and
temperature end and at the crossings, and VCMFB is 0.58 V at ss, -20 C,
1.62 V. Figures are in the crossings and headroom note.

1.6 Tail current above the budget
---------------------------------

HD3 of -50 dBc for one cell at 150 mV peak needs a tail of 10.2 uA, not the
8 uA of the plan. The bias block divides the 10 uA reference by four, so each
tail runs at 10 uA and each cell draws 17.5 uA.

1.7 Supply sensitivity of the trimmed cutoff
--------------------------------------------

The plan allows the cutoff to move 0.5% between 1.62 V and 1.98 V. The trim
bench at tt first read 201.3 kHz at 1.62 V and 202.8 kHz at 1.98 V (trimmed at
1.8 V to code 12, schematic), a move of 0.74%. With the LVT loads and the
extracted gm_cell it reads 199.01 kHz and 201.12 kHz (code 12, ``signoff sim
signoff/mellowpass.toml trim --corner tt --samples 0``), a move of 1.06%. The
bias mirrors are neither cascoded nor matched in drain voltage, so each cell's
tail current follows the supply, and Gm follows it by a quarter of that.
trim_cutoff still holds with 1.5% of margin at every corner. A low-voltage
cascode on the bias block's PMOS outputs and turn-around device is the fix if
a later change eats that margin.

1.8 Degeneration segments simulate high on the drawn cell
---------------------------------------------------------

The first extraction of the drawn gm_cell gave a Gm 2.7% below the schematic
(13.62 uS against 14.00 uS at tt, 27 C, 1.8 V). Each degeneration half is
drawn as four segments joined by metal, and each segment carries the contact
resistance of its two heads, so a half of 104.59 um measures 25.20 kOhm as four
segments and 24.37 kOhm as one device. The schematic now writes each half as
its four segments in series, and the sizing flow sized them again
(4 x 25.22 um a half).

1.9 Cell offset above its budget with LVT loads
-----------------------------------------------

The plan gives each cell an input-referred offset sigma of 1.5 mV. The
pfet_01v8_lvt threshold coefficient (10.89 mV um) is almost twice that of
pfet_01v8, and the VCMFB pole and the headroom at ss bound the load's size and
overdrive, so the sizing flow finds no point below 1.91 mV and the chosen cell
has 1.92 mV (its report, section 11). ``make size`` passes
``--offset-max 1.95``. The filter's output offset stays within the
specification's 4 mV at the typical, slow and fast corners (the README's
results, rows offset and offset_extremes).

1.10 Output common mode of the series loads
-------------------------------------------

In the 50 kHz mode each side's two load units run in series, and the pair must
mirror half the CMFB diode's current so that the tail's quarter current leaves
the output at VCM. With both units in the VDD well the upper unit's body sat
above its source, its threshold rose, and the series pair mirrored 0.481 of
the diode current instead of 0.5. The CMFB then moved VCMFB to make up the
difference, and the 50 kHz output common mode fell to 0.8932 V at tt, 1.8 V and
27 C (schematic), inside the 50 mV row but 7 mV off VCM against 1 mV in the
200 kHz mode. The lower units XL2 and XL4 now have their own wells tied to
their sources, so both units of a pair see no body effect, and the common mode
reads 0.9030 V at 200 kHz and 0.8979 V at 50 kHz at the same point. The drawn
cell gives each of the two units its own n-well.

1.11 Mode pin read at time zero
-------------------------------

The first fixture drove BW50 with the trim code's PWL source, which holds 0 V
until the register file loads at 12 us. A transient then starts from the
200 kHz operating point, and the CMFB level check of the 50 kHz rows read the
common mode before the 50 kHz mode had settled. The mode pin is now a plain DC
source held from power-up, the startup bench ramps it with the supply, and the
mode bench steps it itself.

1.12 Trim pins of the mode bench
--------------------------------

The mode bench first wrote each trim pin's PWL with ``alter @vt$&bit[pwl]`` in
a loop over the five bits. ngspice does not expand a variable inside the
device name of an ``@device[parameter]`` reference, so the alter did not reach
the trim sources. The bench now writes the five pins one by one.

1.13 Host codes searched under the mode bench's input
-----------------------------------------------------

The mode bench searches the host's code of each mode as the nearest-code
search does, but it first ran that search with its 100 mV differential DC
input applied. The input pair's gm is a little lower at that point, the
cutoff moved with it, and at tt, 1.8 V and 27 C the search kept code 11 for
the 200 kHz mode, where the search at zero input, as the trim runs, keeps
code 12. The bench now searches with the input at zero and applies the
100 mV for the transient only, and it keeps code 12 in both modes
(``signoff sim signoff/mellowpass.toml mode --corner tt --at vdd=1.8
--at temp=27``, extracted gm_cell; settled 0 us after BW50 rises and 0.35 us
after it falls, against 0 us and 0.30 us with code 11).

1.14 Common mode of the 50 kHz mode above the mode row's band
-------------------------------------------------------------

The first whole sign-off run of both modes (``signoff run
signoff/mellowpass.toml``, 2026-12-25, extracted gm_cell) met every row but
the mode row, whose run at ff, 85 C and 1.98 V never settled: after BW50 rose
the output common mode sat at 905.7 mV, outside 5 mV of 0.9 V. The static
common mode of the 50 kHz mode lay 1.9 to 5.3 mV above VCM at the twelve
corner points (row cmfb_vocm_50k, 0.90189 to 0.90531 V), against 1.1 to
2.8 mV below it in the 200 kHz mode. The lower series unit, in its own well
since 1.10, has no body effect, so the series pair mirrored a little more than
half the diode current, most at the high supply. A single cell with its loop
closed (schematic) put the excess at 1.9 to 3.8 mV of common mode, and a
resistance between the series units moved it by about -0.45 mV per kOhm at
every corner. The series switches XK1 and XK2 now have l = 0.8 in place of
0.15, about 8 kOhm when on, which moves the 50 kHz common mode by about
-4 mV and leaves the 200 kHz mode alone (XK is off there). At ff, 85 C and
1.98 V the 50 kHz common mode now reads 0.90285 V and the mode row 0.37 us
(``signoff sim`` of the cmfb and mode benches, extracted gm_cell). The
common-mode loop gain of the 50 kHz mode at 250 Hz falls by about 0.8 dB with
it, to 40.37 dB at ff, 85 C and 1.62 V against 40 dB. The sizing report's
figures come from the flow's run with l = 0.15; the switch sits outside the
program's variables, and cells/ota.spice was written again by the flow's
writer from the same sizes. XK was later made short again, because its
on-resistance followed the supply (1.17).

The CI run after the change met every row (CI note, section 1), with the 50
kHz common mode at 0.8977 to 0.9028 V and the mode row at 0.51 us at worst.
Its offset sigmas moved from the first run although XK is off in the 200 kHz
mode (tt, 200 kHz: 3.00 mV against 2.49 mV; ss: 3.42 mV against 2.83 mV). XK's
length is the only netlist change between the two runs, so the kit's mismatch
draws of each fixed-seed sample moved with it; this was not traced further,
and both sets of 50 samples stay within the 4 mV.

The same run lost two runs of the mode bench: its code search set the code
and the mode with alterparam and reset 64 times, each reset held about 30 MB
more, and one run reached 3.2 GB, so eight at once ran the machine out of
memory and the kernel ended one. The search now sets the trim pins, BW50 and
the input on the sources' DC values and resets once, before the transient,
and the run stays near 0.5 GB. It keeps the same codes (12 and 12 at tt,
1.8 V, 27 C; 1 and 2 at ss, -20 C, 1.62 V). Two function runs of the same
run were ended the same way while a crossings run shared the machine; each
function run holds about 1.8 GB, so the runs outside CI start only after CI.

1.15 Tester's tones read low beside each other
----------------------------------------------

The production trim routine ran the 10 kHz reference and the 200 kHz target
together in each search record (two-tone transients of 160 us). Each tone then
read low by the other's compression of the cell: against a record of each
tone alone, the reference read 10.5 mdB low and the target 19 mdB low (tester
runs at tt, 1.62 V and 27 C, extracted gm_cell), so the searched gain ratio
sat about 8.5 mdB low, 4 to 7% of the 0.12 to 0.21 dB that a code step moves
it near the trimmed codes. The
tester now runs each tone alone: the reference once a trim point, the target
at each step of the search. In the CI run of 2026-12-26 every searched gain
rose by 6 to 13 mdB against the run before, and 30 of the 32 trim runs kept
their codes and their cutoff errors to the last printed digit. The two runs
of the ff corner in the 50 kHz mode, whose gains at codes 27 and 28 sit 64
and 60 mdB either side of -3.01 dB, now keep code 28 in place of 27, which
is also the nearer code by AC (CI note, section 3).

1.16 Operating point stopped short of the solution
--------------------------------------------------

Every operating point of the whole filter fell back from Newton's method to
gmin stepping, about 400 iterations and 0.6 s, so the 32 AC runs of a codes
run cost more than their sweeps. Node sets on the outputs, the first
integrator, the CMFB lines and the bias lines let Newton's method converge in
about 20 iterations, but with ngspice's default tolerances it stopped 150 uV
short on the bias lines at tt, 27 C and 1.62 V, and the code 0 cutoff read
0.14% high (254.698 kHz against 254.349 kHz, ``signoff sim`` of the codes
bench at tt, extracted gm_cell). Gmin stepping ends with Newton steps from a
point already close, so it had met the solution within a few nV. The decks
without a transient now take the node sets with tolerances of reltol 1e-6,
vntol 1e-9 V and abstol 1e-14 A (benches/dc_start.sp), which cost about three
more iterations and meet gmin stepping's solution within 25 nV at the 36
corner points of the codes bench. The decks with a transient keep ngspice's
own starting point and tolerances, because tighter tolerances would also
slow every time step.

1.17 Common mode of the 50 kHz mode following the supply
--------------------------------------------------------

The supply bench (a 1 V AC ripple on VDD alone, every other pin on its own
source, ``signoff sim`` on 2026-12-26, extracted gm_cell) read the output
common mode's rejection at 1 kHz as 24.0 dB at ff, 1.98 V and 85 C in the
50 kHz mode, with the BW50 pin on its own source. The output switch XS (LVT,
w = 5, l = 0.35) is off there with its gate on the pin and its source a triode
drop below VDD, and at l = 0.35 it leaked about 20 nA with the drain at 0.9 V.
The bias block now buffers the pin on the macro's supply, so the switches'
gates move with VDD. With that buffer alone the same bench gave 45.0 dB at ff
and 1.98 V, but only 36.3 to 38.0 dB at 1.62 V at every process corner in the
50 kHz mode (45.4 to 49.3 dB at 200 kHz).

The second path was the series switch XK, which is on in the 50 kHz mode with
its gate at VSS. At l = 0.8 (design notes, 1.14) it was about 8 kOhm, and its
gate drive is its source voltage, a triode drop below VDD, so its resistance
and with it the series pair's current followed VDD, most where the drive is
least (1.62 V, ss). With XK at l = 0.15 the 50 kHz rejection at ss, -20 C and
1.62 V rose from 36.3 to 50.0 dB (schematic). The supply switch XU works the
same way in the 200 kHz mode, in the source of the lower load unit: lengthened
to w = 2, l = 0.5 to stop its leak, it took the 200 kHz rejection at ss,
-20 C and 1.62 V from 47.7 to 40.6 dB.

The switches are now XS LVT w = 5, l = 1 (0.09 nA at ff, 1.98 V, 85 C in the
cell against 19.5 nA), XU w = 8, l = 0.35 and XK w = 4, l = 0.35, short and
wide so that their on-resistance is a small share of the loads' drive, long
enough that the off XU and XK leak in the fA range. Every corner point then
reads 46.5 dB or more in the 50 kHz mode and 48.3 dB or more at 200 kHz
(schematic, the switch sizes on the landed loads). The 50 kHz common mode
returns to 2 to 3 mV above VCM, which the 50 mV rows hold; the mode row now
times the settling against the part's own final common mode. The figures of
the built cell are in the README's results.

1.18 Offset margin and the VCMFB pole
-------------------------------------

A 500-sample run of the landed cell (schematic, 2026-12-26) gave an output
offset sigma of 3.60 mV at ss, -20 C and 1.62 V in the 50 kHz mode, against
3.4 mV for the margin that a 50-sample row needs. The loads carry most of the
cell's offset (1.79 of 1.92 mV), and in strong inversion a load's share falls
as 1/l at a fixed current, while its VCMFB pole falls as l^-1.5. The loads
were held at l = 7.36 by the pole floor and by the length bin's edge at 8 um.

The flow was run with the pole floor at 0.8 of the reference's: the loads
stayed in their bin and the offset bound of 1.75 mV was infeasible. With the
floor at 0.62 the first-order point moved to l = 9 (w = 4.53) and the
program met 1.70 / 1.80 mV (1.615 and 1.686 mV in the re-simulation), but the
VCMFB pole fell from 2.79 to 1.76 MHz, and the one-cell CMFB margin fell to
49.0 deg at ff, 85 C and 1.98 V (cell_cmfb bench, schematic) against 55 deg.

Each CMFB diode is now two load units at twice the current, with two tail
units under each sensing pair and the sensing devices twice as wide. The
VCMFB node then carries six load-sized gates for two diodes' gm, so its pole
rises by 5/3 at the same loop gain: the same loads give 3.08 MHz and a margin
of 59.7 deg at the same point (schematic). The CMFB draws 5 uA more a cell,
and the supply power at tt rises from 0.145 to 0.180 mW.

1.19 Conditional netlist lines against the kit's mismatch
---------------------------------------------------------

An open BW50 pin was first written as a deck ``.if`` around the pin's
source. Every mismatch sample of every bench then failed: the kit's mismatch
parameters (rrdl, cp1f and others) were left undefined. The open pin is now a
resistance of 1e15 Ohm from the pin's source, which passes less than any
junction on the net, and no deck uses ``.if``.

1.20 CI over its core budget after the redrawn cell
---------------------------------------------------

The first clean-clone CI run of the redesigned cell (commit e0bf543,
2026-12-26) was green but took 205.0 core-minutes against 200. Its transient
benches took 17 to 32% longer a run with the same time points and iterations:
the extracted gm_cell had grown from 165 to 187 MOS devices (the doubled CMFB,
the new switches drawn in two and four fingers, and dummies at the ends of
the switch rows), and the device load time of a THD run rose from 14.1 to
18.6 s. The switch rows now have no dummies and the switches and sensing
devices one finger each, which returns the cell to 165 devices, and the
startup record ends at 220 us like the mode bench's windows. The next run
took 194.0 core-minutes (CI note, section 1).

1.21 Trim range and step of the drawn capacitor arrays
------------------------------------------------------

The arrays were first drawn with one bottom net a bit: a met2 track under
every column that held a unit of the bit, running the column's full height, a
met3 bus for each bit along the array's foot and one switch group a bit. With
both arrays extracted in the filter (``signoff sim`` of the codes bench at ss
and ff, working tree), the code-0 cutoff at ss and 1.62 V fell from 205.5 to
196.4 kHz, and to 49.78 kHz in the 50 kHz mode, below both limits. The trim
step at ff, 85 C and 1.98 V rose to 2.47% (2.48% in the 50 kHz mode). An off
unit adds Cu Cp / (Cu + Cp) to its node, where Cp is its bottom plate's
wiring. That wiring was about 40 fF a unit in the bits of two units and 15 fF
in bit 4, because a bit of few units still drew whole tracks and a whole bus,
so the small bits switched less capacitance a unit than the large ones. The
steps at the carries were then the largest (2.53% from code 7 to 8 and 2.35%
from 15 to 16, against about 1.9% and 1.5% for their neighbours).

Every trim unit now has a bottom net and a switch of its own: its track is cut
at the unit and ends at its switch at the foot of its column, and a unit and
its point-symmetric partner sit at mirrored rows, so every bit carries the same
track length a unit. The extracted wiring is 22.1 to 22.9 fF a unit in every
bit of cap_v1 and 27.5 to 28.5 fF in cap_v2, and the trim step fell to 2.30% at
ss and 2.24% at ff. The code-0 cutoff at ss was still 196.4 kHz, because the
wiring of every off unit still loads the node at code 0. The fixed parts were
then cut from 42 to 40 units (cap_v1) and from 74 to 70 (cap_v2), which raises
every cutoff by about 5%. The same runs then gave 206.2 kHz (52.27 kHz) at
code 0 at ss and 1.62 V, 190.8 kHz (48.25 kHz) at code 31 at ff and 1.98 V,
and a trim step of at most 2.42% (ss, -20 C), all within their limits.

The arrays' own configurations first held each node's capacitance step, with
the rest of the node as a bench capacitor, at 2.5%. With the fixed part of
cap_v2 reduced that figure read 2.54% at ss, while the filter's cutoff step at
the same corner was 2.42%, because a code's cutoff step is the mean of the two
nodes' relative steps and node v1 steps by about 2.0%. The filter's trim step
row holds the step on the extracted arrays, so each array's row now holds its
linearity, the largest step against the mean step, at most 0.1 LSB. The
present drawing gives 0.073 LSB (cap_v1) and 0.088 LSB (cap_v2) at their worst
points (``signoff run`` of each array's configuration, working tree). The first
drawing's linearity was not measured.

1.22 The model's capacitor deck drove both sides in phase
----------------------------------------------------------

With the arrays drawn, the model's cutoff moved from within 0.1% of the
transistor filter's to 0.27 to 0.49% above it (rows model_agreement and
model_agreement_50k in the CI run of 4408d64). The model's capacitor deck
drove both top plates of each array from sources of the same phase, so the
wiring capacitance from one side to the other carried no current. The filter
drives the two sides in antiphase, where that capacitance counts twice on
each side. The schematic arrays had none, but the drawn cap_v1 has 14.7 fF
from TOPP to TOPN and cap_v2 19.2 fF, besides the couplings between
bottom-plate nets of the two sides. The deck now drives the sides in
antiphase. In the CI run of 039bfbd the model agrees with the transistors
within 0.094% in the 200 kHz mode and 0.046% in the 50 kHz mode at every
corner point, and the model's largest step at ss fell from 2.42% to 2.38%.

1.23 CI's cost with the drawn arrays
------------------------------------

The first clean-clone run with the arrays and the bias block extracted in
every bench (commit 4408d64) was green but took 2256 s and 268.6 core-minutes,
over the cap of 220. The drawn arrays add about 2.7 thousand devices and
capacitors to every deck, and their 1932 wiring capacitors, 952 of them
between bottom-plate nets, cost about 15% of every transient by instruction
count. The machine also ran about 15% slower that day. The shorted dummies of
the four drawn cells (166 in the cells, 256 device instances in the filter)
are now left out of the filter's netlists, which changes no node. The next
clean-clone run, of 039bfbd, took 1845 s and 218.3 core-minutes, under the cap
but with little room, and a run of the same netlists an hour later (0496bec)
took 1562 s and 183.9 core-minutes. The savings still open are in the CI
note, sections 1 and 1.1.

2 Checks of the kit
===================

A .noise run of one degeneration half (res_high_po, w = 1.41 um,
l = 104.59 um) at tt and 27 C gives 20.10 nV/rtHz, which is the thermal noise
of its 24.37 kOhm. The poly resistors are noisy in ngspice, so the noise bench
counts them.

2.1 One mismatch draw for every deck of a trim sample
-----------------------------------------------------

The trim bench runs one ngspice deck for each code that the search measures
and one more for the check, so each deck must draw the same mismatch of a
sample. A search on one draw and a check on another would trim a part that is
never measured. The tester prints the device vectors listed in
MELLOWPASS_PROBE from every deck it runs, and the following run on the
schematic printed them for the nominal part and two mismatch samples at tt,
27 C and 1.62 V.

.. code-block:: sh

   MELLOWPASS_PROBE="@m.xdut.xcore.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] \
   @m.xdut.xcore.xg1.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto] \
   @m.xdut.xcore.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]" \
   signoff sim signoff/mellowpass.toml trim --corner tt --samples 2 --at vdd=1.62 --schematic

The probed devices are the two input transistors of gm1. Their threshold shift
(delvto) is the mismatch draw itself, and vth is the threshold at the operating
point of each deck. The table below gives the figures of that run.

.. list-table::
   :header-rows: 1

   * - Run
     - Decks
     - M1 delvto (uV)
     - M2 delvto (uV)
     - M1 vth, search (mV)
     - M1 vth, check (mV)
   * - nominal
     - codes 16, 8, 12, 14, 13; check at 12
     - 0
     - 0
     - 610.159 to 610.167
     - 611.677
   * - sample 1
     - codes 16, 8, 12, 14, 13; check at 13
     - -463.2259827
     - 115.2406804
     - 609.864 to 609.872
     - 611.372
   * - sample 2
     - codes 16, 8, 12, 14, 13; check at 12
     - 299.1790192
     - -328.8848304
     - 610.375 to 610.384
     - 611.895

Each sample's delvto agrees to every printed digit in its six decks and
differs from the other sample's. vth is 1.5 mV higher in the check because the
search runs at 1.8 V and the check at the sample's 1.62 V, which moves the
operating point and not the draw.

3 Model
=======

3.1 Process draws lost in plain parameter lines
-----------------------------------------------

The first yield draws wrote the kit's resistor and MIM parameters
(sw_sky130_fd_pr__res_high_po_rs, sw_cap_mim_ca and the others of the corner
files) as plain .param lines after the sign-off header. A draw at the slow end
then gave the typical capacitance and Gm. ngspice sets a parameter whose
expression holds a random function after every plain one, and the kit's
parameter lines carry a zero multiple of gauss or agauss, so the kit's typical
value overwrote the drawn one. Every drawn line now carries the same zero
multiple of agauss (mellowpass/trimyield.py), and section 3.3 shows that the
ends of the draw reproduce the kit's corners.

3.2 Noise vectors dropped by a save list
----------------------------------------

The block runs save only the currents that the model reads, to keep each
ngspice near 0.3 GB. With that save list in force, a .noise run reports "no data
saved for Noise analysis" and writes no spectrum, so the model bench failed at
its first run. The cell deck sets ``save all`` before its noise runs and sets
the list again for the next supply.

3.3 Process draws at the corner ends
------------------------------------

The yield draws move the transistors, the resistors and the MIMs between the
kit's corner files on the typical corner's header. At +1 and -1 they must give
the slow and fast corners. The block runs at 1.8 V and 27 C were made once on
the typical header with every family at +1 and at -1, and once on the sign-off
headers of the ss and ff corners (extracted gm_cell, the tt, ss and ff trim run
folders of the last sign-off run). The table below gives gm1 and the node
capacitance of v1, which agree to every printed digit.

.. list-table::
   :header-rows: 1

   * - Header
     - gm1 (uS)
     - go1 (uS)
     - C1 at code 0 (pF)
     - C1 at code 31 (pF)
     - Model cutoff at code 0 (kHz)
   * - ss
     - 12.650
     - 0.5024
     - 13.649
     - 23.472
     - 208.09
   * - tt, every family at +1
     - 12.650
     - 0.5024
     - 13.649
     - 23.472
     - 208.09
   * - ff
     - 15.780
     - 0.6474
     - 10.585
     - 18.158
     - 328.71
   * - tt, every family at -1
     - 15.780
     - 0.6474
     - 10.585
     - 18.158
     - 328.71

3.4 Process draws from the kit's statistics
-------------------------------------------

The kit states its process spread in the commented statistics block of its
global model file (continuous/models_global.spice), one vary line for each of
49 parameters, for example a 6 mV threshold sigma for nfet_01v8, 3.5% for the
res_high_po sheet resistance and 2.7% for the MIM capacitance. Its corners sit
at about three to four of these sigmas. The kit's ngspice mc section keeps little
of it. gauss() of a relative statistic adds nothing, the _mc threshold and
oxide parameters carry no random term, an lnorm is added as exp() rather than
multiplied, and ngspice puts a random .param's expression in wherever the
parameter is used, so each device draws its own value. Twelve seeds of the mc
section gave threshold spreads of 0.03 to 0.05 mV and resistance and
capacitance spreads of 0.2 to 0.3%, and two like resistors in one run differed.
It cannot carry one process point a sample.

Each yield sample after the eight corner combinations therefore draws the 49
values in Python from its seed (numpy's default generator, one standard normal
deviate a vary line, in the file's order), scaled by the header's
process_mc_factor, and writes them as plain values with the zero agauss term of
section 3.1. Three seeds were checked against copies of the kit files with the
drawn values typed in, and eight device figures (four thresholds, two
resistors, two capacitors) agreed to six digits. Over 40 seeds the threshold
sigmas were 6.2, 6.0 and 7.6 mV for nfet_01v8, nfet_01v8_lvt and pfet_01v8,
and the resistance and capacitance spreads 3.66% and 3.0%. pfet_01v8_lvt moved
45 mV against its stated 23 mV, because its model adds its _mc share twice.
The draw follows the kit as written. The uniform draw between the corner files
of section 3.3 stays as ``make yield-box``, whose yield the datasheet gives
beside the kit's.

4 Planted faults
================

Each planted fault is a patch in tests/faults/ that the sign-off command
applies to a copy of the project, and each must turn a row that passes into
one that fails. The faults and the figures that catch them are listed in the
following table, from the faults stage of the CI run recorded in the CI note,
section 1 (extracted gm_cell; the clean figure is the same row of the same
run).

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Clean
     - Faulted
   * - open_degeneration_half (gm_cell configuration)
     - one degeneration segment left open in the layout
     - LVS
     - match
     - mismatch
   * - fault_circuit
     - gm1 drives the output node in place of v1, a copy of gm3's output
       nets, so the response falls at one slope above the cutoff
     - function_typical
     - 40.30 dB at tt
     - 24.90 dB at tt
   * - fault_circuit_model
     - trim bit 3 one unit short, so code 16 steps by two units
     - model_trim_step (the model's step through the capacitor cells' block
       runs)
     - 2.35 % at ss
     - 3.50 % at ss
   * - uncrossed_damping
     - gm4's inputs not crossed, so the damping turns into a negative
       conductance and the filter latches
     - function_typical
     - 40.30 dB at tt
     - 10.52 dB at tt
   * - damping_cell_mode_swapped
     - gm4 takes BW200 on its BW50 pin and BW50 on its BW200 pin, so it runs
       in the other mode than the rest and Q rises
     - passband_shape
     - +0.125 dB, worst of 384
     - +5.42 to +5.85 dB, all 384 outside

The latched filter of uncrossed_damping switches between about +1.4 V and
-1.4 V with the sign of the 10 kHz tone. That square wave has nothing at
2 MHz, so a rejection ratio of the two fitted tones alone read 82.4 dB and
could not tell a latched filter from a working one. The function figure now
fits both tones and counts what they leave unexplained as a stopband
component, so the latched filter reads 10.52 dB and the fault is caught
(design review, finding E1). The trim-bit fault also fails the transistor row
trim_step (3.46 to 3.52% at the four tt points against 2.32 to 2.39% clean, in
a ``signoff sim`` of the patched copy on the cell before the second mode).
