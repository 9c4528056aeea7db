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

================== ======= ============= ====== =====
Name               Process Passives      Supply Temp
================== ======= ============= ====== =====
ss_low_passives    ss      low R, low C  1.62 V -20 C
ff_high_passives   ff      high R, high C 1.62 V 85 C
ff_low_supply      ff      low R, low C  1.62 V 85 C
ss_high_passives   ss      high R, high C 1.98 V 85 C
================== ======= ============= ====== =====

2 Results at the crossings
==========================

The figures below come from one run of ``make crossings`` on 2026-12-25, which
ended SIGNOFF PASS. The limits are the specification's, and the common-mode
gain and crossover limits are the project rows of the filter's configuration.
Where a bench prints one value for each node or code, the value nearest the
limit is given. The codes are searched at 27 C at each crossing's process and
supply, as a trimmed part keeps its code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_low_passives
     - ff_high_passives
     - ff_low_supply
     - ss_high_passives
   * - Rejection, 10 kHz over 2 MHz (dB)
     - >= 30
     - 39.15
     - 41.17
     - 41.07
     - 41.41
   * - Signed 10 kHz gain
     - 0.95 to 1.05
     - 0.977
     - 0.969
     - 0.970
     - 0.976
   * - Largest code step (%)
     - <= 2.5
     - 2.33
     - 2.40
     - 2.34
     - 2.34
   * - Passband shape error, worst code (dB)
     - -0.2 to 0.2
     - 0.109
     - -0.082
     - -0.060
     - 0.062
   * - Output noise, 1 kHz to 1 MHz (uVrms)
     - <= 120
     - 39.9
     - 54.5
     - 46.6
     - 55.1
   * - THD, 10 kHz, 300 mVpp (dBc)
     - <= -40
     - -58.3
     - -63.7
     - -58.7
     - -65.2
   * - CMFB phase margin, worst node (deg)
     - >= 55
     - 61.0
     - 64.0
     - 59.3
     - 64.9
   * - Common mode, worst node (V)
     - 0.85 to 0.95
     - 0.899
     - 0.899
     - 0.899
     - 0.900
   * - Common-mode loop gain at 1 kHz, worst node (dB)
     - >= 40
     - 44.3
     - 42.1
     - 42.4
     - 45.4
   * - Common-mode crossover, worst node (kHz)
     - >= 100
     - 311
     - 212
     - 268
     - 213
   * - Start-up settling (us)
     - <= 200
     - 14.9
     - 16.0
     - 14.9
     - 15.9
   * - CMFB margin of one cell on C1 / 3 (deg)
     - >= 55
     - 59.1
     - 62.7
     - 57.6
     - 63.5

No figure misses its limit at a crossing. The least margins are the one-cell
CMFB margin at ff_low_supply (2.6 deg) and the largest code step at
ff_high_passives (0.10%). The offset and power benches were not run at the
crossings, because offset is a mismatch figure and power is specified at the
typical corner alone.

3 Headroom
==========

The headroom bench (benches/headroom.sp) prints vds - vdsat of every device of
each of the four cells, with the inputs at VCM: 19 devices a cell in the
200 kHz mode and 14 in the 50 kHz mode, where the three switched-off tail units
carry no current and the upper halves of the series loads share the
saturation of the lower ones. The mode switches work in triode and are left
out. Device probes need the schematic's instance names, so the bench runs on
the schematic of gm_cell in its own configuration, by ``make headroom``
(``signoff run offline/headroom.toml``). Every device must keep at least
50 mV.

The least margin over the four cells at each point is listed in the following
table, from one run of ``make headroom`` on 2026-12-25, which ended SIGNOFF
PASS (schematic).

================== ====== ========== ========== ========== ==========
Corner             Mode   -20 C      -20 C      85 C       85 C
                          1.62 V     1.98 V     1.62 V     1.98 V
================== ====== ========== ========== ========== ==========
tt                 200k   185.4 mV   185.2 mV   193.1 mV   193.0 mV
ss                 200k   164.9 mV   164.9 mV   172.2 mV   172.1 mV
ff                 200k   205.7 mV   205.5 mV   214.0 mV   213.9 mV
tt                 50k    187.3 mV   187.1 mV   195.2 mV   195.0 mV
ss                 50k    167.1 mV   167.0 mV   174.6 mV   174.4 mV
ff                 50k    207.3 mV   207.1 mV   216.0 mV   215.9 mV
================== ====== ========== ========== ========== ==========

At the crossings the least margins in the 200 kHz mode are 164.8 mV
(ss_low_passives), 214.1 mV (ff_high_passives), 214.0 mV (ff_low_supply) and
172.1 mV (ss_high_passives), and in the 50 kHz mode 167.0 mV, 216.2 mV,
216.0 mV and 174.4 mV. The least margin belongs to the CMFB tail units (XTA,
XTB) at every point, in both modes.
