Range crossings
===============

Each block's shortest bench was run once, outside CI, at four crossings of the ranges that the specification allows. The configuration is ``bench/crossings.toml`` and ``make crossings`` repeats the runs, which call ``signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0``. The driver, DAC and detectors are simulated from the extracted core in the sparam and mismatch benches. The envdet bench uses the detector and comparator schematics. These runs were made before 36 fF were added at each comparator input, a change that lowers the ripple and raises the residual a little. They were also made on the high-pass output match, before the low-pass section, the larger Cc and the longer detector filter resistors of the third build, and have not been run again since. You should read them as the build before's.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - slow_cold
     - ss
     - 1.62
     - -40
     - nominal
   * - fast_hot_low
     - ff
     - 1.62
     - 105
     - nominal
   * - ss_low_rc
     - ss
     - 1.62
     - 105
     - low
   * - ff_high_rc
     - ff
     - 1.98
     - -40
     - high

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - bench and figure (row)
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
   * - envdet residual_mv (at most 1)
     - 0.164
     - 0.314
     - 0.106
     - 0.418
   * - envdet ripple_db (at most 0.1)
     - 0.060
     - 0.056
     - 0.0995
     - 0.038
   * - envdet slope_mv_per_db
     - 31.2
     - 28.9
     - 26.9
     - 32.7
   * - envdet trip_db, detector difference alone
     - -0.12
     - +0.47
     - +0.95
     - -0.49
   * - sparam s22_max_db (at most -8)
     - -17.6
     - -17.3
     - -18.6
     - -15.8
   * - sparam mu_min (at least 1)
     - 1.00003
     - 1.00003
     - 1.00003
     - 1.00003
   * - sparam S22 with 50 fF more and less on the drain
     - -11.8 and -14.8
     - -14.5 and -11.8
     - -11.9 and -13.7
     - -13.5 and -12.3
   * - mismatch lo_leak_dbc, no mismatch (at least 25)
     - 68.6
     - 65.4
     - 63.7
     - 69.7
   * - mismatch wanted_dbm at code 13
     - -6.14
     - -8.04
     - -8.64
     - -3.22

Every row holds at every crossing, so no block was mended and no crossing became a row. The ripple at ss_low_rc (0.0995 dB) has almost no margin. The detector difference alone trips 0.95 dB higher at ss_low_rc than at its design point, because low poly resistance and hot slow devices lower the slope to 26.9 mV/dB. The loop calibrates against the comparator's own trip, so this moves the calibrated power at that crossing up by a similar amount. The whole-circuit corners bench was not run at the crossings, so the calibrated power there is not measured.

Driver headroom at the top code
-------------------------------

The input device has the least headroom at slow_cold with the code at 31, where the DAC's full current flows at the lowest supply. The headroom bench (``model/headroom.py``, the model's compression staircase on the extracted core at code 31) ran once at slow_cold:

.. list-table:: Compression at code 31, slow_cold
   :header-rows: 1

   * - drive about the nominal carrier (dB)
     - rfout (dBm)
     - compression (dB)
   * - -10
     - -13.72
     - 0 (reference)
   * - -4
     - -7.70
     - -0.02
   * - 0
     - -3.85
     - 0.13
   * - +3
     - -1.14
     - 0.42
   * - +6
     - +1.24
     - 1.04
   * - +9
     - +3.01
     - 2.27

At -4 dBm output the driver is compressed by 0.13 dB (``compression_at_target_db``), and it reaches 1 dB near +1.2 dBm, so the input device stays in saturation at the top code with the cascode gate at 6/7 VDD.

Comparator preamplifier at fast_hot_low
---------------------------------------

The trip bench joined the crossings with the preamplifier's reference-fed tail, whose output common mode is a project row (0.35 to 0.55 V). It ran once at fast_hot_low on this build, with the detector and comparator schematics (``signoff sim bench/crossings.toml trip --corner fast_hot_low --samples 0``). The preamplifier's outputs sat at 0.483 V with 0.61 V across the tail, and the trip lay at -5.74 dBm. The other benches and crossings were not run again on this build.
