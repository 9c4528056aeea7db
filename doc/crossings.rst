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
extracted gm_cell with the schematics of bias, trimcap, fixcap1 and fixcap2,
and the cell_cmfb bench simulates one extracted gm_cell on its share of C1.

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

The figures below come from one run of ``make crossings`` on 2026-12-25, after
the CI run recorded in the CI note, section 1, and with the same netlists and
benches, which ended SIGNOFF PASS. Each figure is given for both modes, the 50
kHz mode with BW50 high and the filter's own frequencies divided by four. The
limits are the specification's, and the common-mode gain and crossover limits
are the project rows of the filter's configuration (for the 50 kHz mode, 40 dB
at 250 Hz and 25 kHz). Where a bench prints one value for each node or code,
the value nearest the limit is given. The codes are searched at 27 C at each
crossing's process and supply, as a trimmed part keeps its code.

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
     - 39.30
     - 41.34
     - 41.00
     - 41.56
   * - Rejection, two tones (dB)
     - >= 30
     - 50 kHz
     - 39.22
     - 41.01
     - 40.89
     - 41.27
   * - Signed passband gain
     - 0.95 to 1.05
     - 200 kHz
     - 0.977
     - 0.969
     - 0.969
     - 0.976
   * - Signed passband gain
     - 0.95 to 1.05
     - 50 kHz
     - 0.978
     - 0.964
     - 0.966
     - 0.976
   * - Largest code step (%)
     - <= 2.5
     - 200 kHz
     - 2.28
     - 2.42
     - 2.34
     - 2.35
   * - Largest code step (%)
     - <= 2.5
     - 50 kHz
     - 2.32
     - 2.40
     - 2.34
     - 2.35
   * - Passband shape error, worst code (dB)
     - -0.2 to 0.2
     - 200 kHz
     - +0.125
     - -0.078
     - +0.061
     - +0.074
   * - Passband shape error, worst code (dB)
     - -0.2 to 0.2
     - 50 kHz
     - +0.112
     - -0.109
     - -0.085
     - +0.056
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - <= 120
     - 200 kHz
     - 39.8
     - 54.3
     - 46.8
     - 54.9
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - <= 120
     - 50 kHz
     - 38.4
     - 52.4
     - 45.0
     - 52.7
   * - THD, 10 kHz, 300 mVpp (dBc)
     - <= -40
     - 200 kHz
     - -58.4
     - -63.7
     - -58.8
     - -65.2
   * - THD, 10 kHz, 300 mVpp (dBc)
     - <= -40
     - 50 kHz
     - -47.3
     - -54.2
     - -48.7
     - -54.6
   * - CMFB phase margin, worst node (deg)
     - >= 55
     - 200 kHz
     - 61.7
     - 64.4
     - 59.7
     - 65.2
   * - CMFB phase margin, worst node (deg)
     - >= 55
     - 50 kHz
     - 80.9
     - 82.0
     - 79.9
     - 82.1
   * - Common mode, worst node (V)
     - 0.85 to 0.95
     - 200 kHz
     - 0.8973
     - 0.8979
     - 0.8975
     - 0.8983
   * - Common mode, worst node (V)
     - 0.85 to 0.95
     - 50 kHz
     - 0.8979
     - 0.9002
     - 0.8998
     - 0.9005
   * - Common-mode loop gain at 1 kHz and 250 Hz, worst node (dB)
     - >= 40
     - 200 kHz
     - 44.1
     - 41.9
     - 42.2
     - 45.2
   * - Common-mode loop gain at 1 kHz and 250 Hz, worst node (dB)
     - >= 40
     - 50 kHz
     - 45.8
     - 40.2
     - 40.4
     - 46.2
   * - Common-mode crossover, worst node (kHz)
     - >= 100, >= 25
     - 200 kHz
     - 304
     - 209
     - 264
     - 209
   * - Common-mode crossover, worst node (kHz)
     - >= 100, >= 25
     - 50 kHz
     - 75
     - 50
     - 63
     - 53
   * - Start-up settling (us)
     - <= 200
     - 200 kHz
     - 15.0
     - 16.2
     - 15.0
     - 16.0
   * - Start-up settling (us)
     - <= 200
     - 50 kHz
     - 35.7
     - 42.5
     - 35.4
     - 40.1
   * - CMFB margin of one cell on C1 / 3 (deg)
     - >= 55
     - 200 kHz
     - 59.7
     - 63.0
     - 57.9
     - 63.8
   * - CMFB margin of one cell on C1 / 3 (deg)
     - >= 55
     - 50 kHz
     - 79.9
     - 81.3
     - 79.0
     - 81.4

No figure misses its limit at a crossing. The least margins are the 50 kHz
common-mode loop gain at ff_high_passives (40.21 dB against 40 dB) and
ff_low_supply (40.36 dB), a figure that fell by about 0.8 dB with the longer
series switches (design notes, 1.14), and the 50 kHz signed passband gain at
ff_high_passives (0.964 against 0.95). The offset and power benches were not
run at the crossings, because offset is a mismatch figure and power is
specified at the typical corner alone.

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
table, from one run of ``make headroom`` on 2026-12-26 with the doubled CMFB
and the l = 9 loads of the sizing flow's last run (schematic).

================== ====== ========== ========== ========== ==========
Corner             Mode   -20 C      -20 C      85 C       85 C
                          1.62 V     1.98 V     1.62 V     1.98 V
================== ====== ========== ========== ========== ==========
tt                 200k   185.8 mV   185.6 mV   193.5 mV   193.3 mV
ss                 200k   166.1 mV   165.9 mV   173.3 mV   173.2 mV
ff                 200k   205.4 mV   205.2 mV   213.7 mV   213.4 mV
tt                 50k    187.4 mV   187.3 mV   195.3 mV   195.1 mV
ss                 50k    168.0 mV   167.9 mV   175.4 mV   175.2 mV
ff                 50k    206.9 mV   206.7 mV   215.2 mV   215.0 mV
================== ====== ========== ========== ========== ==========

At the crossings the least margins in the 200 kHz mode are 165.9 mV
(ss_low_passives), 213.8 mV (ff_high_passives), 213.7 mV (ff_low_supply) and
173.2 mV (ss_high_passives), and in the 50 kHz mode 167.8 mV, 215.4 mV,
215.2 mV and 175.2 mV. The least margin belongs to a CMFB tail unit (XTA1 or
XTB1) at every point, in both modes. The run before the CMFB was doubled, with
one tail unit under each sensing pair, gave figures within 2 mV of these.
