===================================
mellowpass crossings and headroom
===================================

1 Crossings of the ranges
=========================

The locked corners move process and passives together (ss with high resistance
and capacitance, ff with low). The crossings below pair a process corner with
the passives of the other extreme, or run the fast corner hot at the low
supply. They are run outside CI by ``make crossings``, which calls
``signoff run offline/crossings.toml``. Every filter bench simulates the
drawn gm_cell, bias block and capacitor arrays, each extracted with its
capacitance, and the cell_cmfb bench simulates one extracted gm_cell on its
share of C1.

The crossings are listed in the following table.

================== ======= ============== ====== =====
Name               Process Passives       Supply Temp
================== ======= ============== ====== =====
ss_low_passives    ss      low R, low C   1.62 V -20 C
ff_high_passives   ff      high R, high C 1.62 V 85 C
ff_low_supply      ff      low R, low C   1.62 V 85 C
ss_high_passives   ss      high R, high C 1.98 V 85 C
================== ======= ============== ====== =====

2 Results at the crossings
==========================

The figures below come from one run of ``make crossings`` on 2026-12-26 on the
clean clone of the CI run of commit 039bfbd, after it, with the drawn blocks
extracted, which ended SIGNOFF PASS in 3.6 minutes on 8 cores. Each figure is
given for both modes, the 50 kHz mode with BW50 high and the filter's own
frequencies divided by four. The limits are the specification's, and the
common-mode gain and crossover limits are the project rows of the filter's
configuration (for the 50 kHz mode, 40 dB at 250 Hz and 25 kHz). Where a bench
prints one value for each node or code, the value nearest the limit is given.
The codes are searched at 27 C at each crossing's process and supply, as a
trimmed part keeps its code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mode
     - ss_low_passives
     - ff_high_passives
     - ff_low_supply
     - ss_high_passives
   * - Rejection, two tones (dB)
     - >= 30
     - 200 kHz
     - 39.28
     - 41.41
     - 41.05
     - 41.59
   * - Rejection, two tones (dB)
     - >= 30
     - 50 kHz
     - 39.18
     - 41.06
     - 41.13
     - 41.27
   * - Signed passband gain
     - 0.95 to 1.05
     - 200 kHz
     - 0.978
     - 0.971
     - 0.970
     - 0.976
   * - Signed passband gain
     - 0.95 to 1.05
     - 50 kHz
     - 0.978
     - 0.970
     - 0.970
     - 0.976
   * - Largest code step (%)
     - <= 2.5
     - 200 kHz
     - 2.27
     - 2.42
     - 2.30
     - 2.35
   * - Largest code step (%)
     - <= 2.5
     - 50 kHz
     - 2.32
     - 2.37
     - 2.34
     - 2.40
   * - Passband shape error, worst code (dB)
     - -0.2 to 0.2
     - 200 kHz
     - +0.139
     - -0.057
     - +0.088
     - +0.091
   * - Passband shape error, worst code (dB)
     - -0.2 to 0.2
     - 50 kHz
     - +0.122
     - -0.068
     - +0.057
     - +0.067
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - <= 120
     - 200 kHz
     - 40.2
     - 54.8
     - 47.1
     - 55.3
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - <= 120
     - 50 kHz
     - 38.9
     - 52.8
     - 45.1
     - 53.3
   * - THD, 10 kHz, 300 mVpp (dBc)
     - <= -40
     - 200 kHz
     - -58.4
     - -64.0
     - -58.9
     - -65.3
   * - THD, 10 kHz, 300 mVpp (dBc)
     - <= -40
     - 50 kHz
     - -47.4
     - -54.3
     - -48.6
     - -54.6
   * - CMFB phase margin, worst node (deg)
     - >= 55
     - 200 kHz
     - 61.9
     - 64.7
     - 60.1
     - 65.7
   * - CMFB phase margin, worst node (deg)
     - >= 55
     - 50 kHz
     - 79.5
     - 80.8
     - 78.5
     - 81.2
   * - Common mode, worst node (V)
     - 0.85 to 0.95
     - 200 kHz
     - 0.8983
     - 0.8985
     - 0.8981
     - 0.8990
   * - Common mode, worst node (V)
     - 0.85 to 0.95
     - 50 kHz
     - 0.9027
     - 0.9020
     - 0.9017
     - 0.9038
   * - Common-mode loop gain at 1 kHz and 250 Hz, worst node (dB)
     - >= 40
     - 200 kHz
     - 45.6
     - 43.3
     - 43.6
     - 46.1
   * - Common-mode loop gain at 1 kHz and 250 Hz, worst node (dB)
     - >= 40
     - 50 kHz
     - 47.2
     - 44.9
     - 45.4
     - 46.8
   * - Common-mode crossover, worst node (kHz)
     - >= 100, >= 25
     - 200 kHz
     - 315.7
     - 215.5
     - 268.8
     - 217.4
   * - Common-mode crossover, worst node (kHz)
     - >= 100, >= 25
     - 50 kHz
     - 82.6
     - 54.9
     - 68.7
     - 56.4
   * - Start-up settling (us)
     - <= 200
     - 200 kHz
     - 14.9
     - 16.1
     - 14.9
     - 15.9
   * - Start-up settling (us)
     - <= 200
     - 50 kHz
     - 32.7
     - 39.6
     - 33.2
     - 37.9
   * - CMFB margin of one cell on C1 / 3 (deg)
     - >= 55
     - 200 kHz
     - 59.8
     - 63.4
     - 58.2
     - 64.3
   * - CMFB margin of one cell on C1 / 3 (deg)
     - >= 55
     - 50 kHz
     - 78.4
     - 80.1
     - 77.5
     - 80.6

No figure misses its limit at a crossing. The least margins are the largest
code step at ff_high_passives in the 200 kHz mode (2.42% against 2.5%) and at
ss_high_passives in the 50 kHz mode (2.40%), and the signed passband gain at
ff_low_supply in both modes and at ff_high_passives in the 50 kHz mode (0.970
against 0.95). The
50 kHz common-mode loop gain, 40.2 dB at ff_high_passives in the run of
2026-12-25, is now 44.9 dB there, because the series switches XK are short
again (design notes, 1.17). The offset and power benches were not run at the
crossings, because offset is a mismatch figure and power is specified at the
typical corner alone.

3 Headroom
==========

The headroom bench (benches/headroom.sp) prints vds - vdsat of every device of
each of the four cells, with the inputs at VCM: 23 devices a cell in the
200 kHz mode and 18 in the 50 kHz mode, where the three switched-off tail units
carry no current and the upper halves of the series loads share the
saturation of the lower ones. The mode switches work in triode and are left
out. Device probes need the schematic's instance names, so the bench runs on
the schematic of gm_cell in its own configuration, by ``make headroom``
(``signoff run offline/headroom.toml``). Every device must keep at least
50 mV.

The least margin over the four cells at each point is listed in the following
table, from one run of ``make headroom`` on 2026-12-26 at commit 67458cd
(schematic).

================== ====== ========== ========== ========== ==========
Corner             Mode   -20 C      -20 C      85 C       85 C
                          1.62 V     1.98 V     1.62 V     1.98 V
================== ====== ========== ========== ========== ==========
tt                 200k   189.3 mV   188.9 mV   195.5 mV   195.1 mV
ss                 200k   170.4 mV   169.8 mV   176.2 mV   175.8 mV
ff                 200k   208.1 mV   207.8 mV   214.8 mV   214.4 mV
tt                 50k    190.9 mV   190.6 mV   197.3 mV   196.9 mV
ss                 50k    172.2 mV   171.9 mV   178.2 mV   177.8 mV
ff                 50k    209.6 mV   209.2 mV   216.4 mV   215.9 mV
================== ====== ========== ========== ========== ==========

At the crossings the least margins in the 200 kHz mode are 170.2 mV
(ss_low_passives), 215.0 mV (ff_high_passives), 214.8 mV (ff_low_supply) and
175.8 mV (ss_high_passives), and in the 50 kHz mode 172.1 mV, 216.5 mV,
216.4 mV and 177.8 mV. The least margin belongs to a CMFB tail unit (XTA1 or
XTB1) at every point but one, ss at -20 C and 1.98 V in the 200 kHz mode,
where an ota tail unit (XT2) is least by 0.1 mV. A run on the netlists of
commit e0bf543, whose sensing devices were written in two fingers, gave
figures 3 to 5 mV lower.
