bocage-tx datasheet
===================

2.4 GHz IEEE 802.15.4 transmit front end for SKY130 with start-up output power calibration

Description
-----------

bocage-tx upconverts a quadrature baseband to the 2.4 GHz band and drives 50 ohm at -6 dBm. Two passive NMOS switch quads, driven by a four-phase 25% LO, sum the I and Q baseband at the gate of a cascode driver. A 5-bit binary-weighted current DAC sets the driver's bias. At start-up the calibration logic (bocage_cal) runs a successive-approximation search on the DAC code. Each trial compares the drain swing, seen by a diode envelope detector, against a reference translated by a matched replica detector. A StrongARM comparator decides once per clock. The loop measures the quantity it controls, so a calibration sets the same output level at any supply, temperature and process without trimming.

The drawn core (bocage_core) contains the driver, the DAC and both detectors. The drain inductor, the low-pass output section and its second-harmonic trap at rfout are lumped parts outside it, and the mixers, LO gate bias and comparator are schematic blocks. The output section puts capacitance on the drain and a series inductor to rfout, so the carrier's harmonics and the mixers' LO-harmonic products are filtered rather than passed.

.. code-block:: text

    BBIP/BBIN --> I quad --+             VDD
    BBQP/BBQN --> Q quad --+ sum          | Ld (Q 8)
    LO0..LO270 -> LO bias -+  |           |
                              +-- Cc --> driver --+-- drain -- low-pass L-C (Q 40) --> RFOUT 50 ohm
                                         ^        |
                                DAC (5 b)+        +--> envelope detector --+
                                   ^              |    replica detector ---+ (DET_BIAS, DET_REF)
                               CODE[4:0]     CLK --> clock buffer --> StrongARM + SR latch --> CMP
                                   |                    +--> CLK_LOGIC                          |
                                   +----------- bocage_cal (SystemVerilog) <--------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - pin
     - direction
     - range and use
   * - bbip bbin bbqp bbqn
     - in
     - baseband lines, 0.50 V common mode, each driven through 50 ohm. Nominal level is -12 dBm available per channel (0.112 V EMF peak per line). With lo90 a quarter LO period after lo0, I = cos and Q = -sin (bbqp - bbqn) put the wanted line at fLO + fBB.
   * - lo0 lo90 lo180 lo270
     - in
     - four-phase 25% duty LO at the channel frequency, 0 to VDD with 25 ps edges, each through 50 ohm
   * - rfout
     - out
     - RF output into 50 ohm
   * - clk
     - in
     - 40 MHz calibration clock, 0 to VDD, 100 ps edges, through 50 ohm. The comparator strobes on its rising edge.
   * - clk_logic
     - out
     - clk delayed 1.5 to 4 ns by the clock buffer. It clocks bocage_cal.
   * - cmp
     - out
     - comparator decision, high when the drain swing is above the reference
   * - d0 to d4
     - in
     - bias code from bocage_cal (d0 is the LSB), CMOS levels
   * - iref
     - in
     - 10 uA sunk by the chip's reference
   * - det_bias det_ref
     - in
     - detector reference pair, DC through 1 kohm each. 1.25 V and 1.396 V set the trip.
   * - vdd vss
     - supply
     - 1.62 to 1.98 V

bocage_cal has the ports clk, rst_n, en, cmp, code[4:0] and done.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - min
     - typ
     - max
   * - supply vdd (V)
     - 1.62
     - 1.80
     - 1.98
   * - junction temperature (C)
     - -40
     - 27
     - 105
   * - LO frequency (GHz)
     - 2.405
     -
     - 2.480
   * - iref (uA)
     -
     - 10
     -
   * - load at rfout (ohm)
     -
     - 50
     -

The corners used for every figure below are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C, low R and C).

Operation
---------

In normal operation the LO and the baseband run, EN is high and DONE is high. The DAC code found by the last calibration stays on d0 to d4, so the output power does not step while data is sent. The level holds only near the temperature and supply of that calibration. The driver runs class A at the calibrated current. The comparator keeps strobing, but bocage_cal ignores CMP once DONE is high.

Supply power at tt is 9.8 mW at the calibrated code with the 5 MHz tone, and the driver draws most of it. The LO drive is supplied from outside and is not counted.

Calibration
-----------

Calibrate after power-up, and again (drop EN and raise it) whenever the temperature or supply has moved since the last calibration. With the code held, a move across the temperature range takes the output out of the -7.5 to -4.5 dBm window. Each calibration needs the LO and a constant-envelope baseband at nominal level running (a DC carrier on I, or the modulated tone). The sequence is:

1. Hold RST_N low while the supply comes up. The code is 16 and DONE is low.
2. Start the LO and the carrier and let them run for at least 80 ns, so the LO gate bias and the detector settle.
3. Release RST_N and raise EN, each on a falling CLK edge. bocage_cal has no synchroniser, and these edges leave half a period to the clk_logic edge that samples them.
4. The first clk_logic edge that sees EN starts the search at code 16. Each of the next five edges reads CMP for the current bit (CMP high clears it) and sets the next lower bit. DONE rises with the final code, about 140 ns after EN.
5. Keep EN high. Dropping EN aborts a search or discards its result and restores code 16.

A search without a carrier sees no drain swing, keeps every bit and ends at code 31, so the output then runs about 3 dB high. Because the drain swing has not fully settled at each strobe, the search can end a code above or below the highest code whose output lies below the trip.

Electrical characteristics
--------------------------

Each figure names its source. Extracted means the whole circuit on transistors with the drawn core's layout parasitics (the mixers, LO bias, comparator and match are schematics, because they are not drawn), schematic means the envelope detector and comparator schematics driven at the drain node, and model means the model fitted at that corner from runs on the extracted core. Every figure comes from one ``signoff run`` of signoff/bocage_tx.toml and signoff/bocage_core.toml in a clean-clone ``.ci/run``, and the last column names the bench. Min and max are taken over the four corners, with the corner that gave them in parentheses, and typ is the tt figure. The limit column gives the specification's bound where it has one.

.. list-table::
   :header-rows: 1
   :widths: 24 20 9 8 9 6 10 14

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - source, bench
   * - output power after calibration
     - DC carrier, 2.405 GHz, 20 ns at the final code
     - -6.00 (ss_cold)
     - -5.52
     - -5.49 (ss_hot)
     - dBm
     - -7.5 to -4.5
     - extracted, corners
   * - output power after calibration, channel 26
     - DC carrier, 2.480 GHz, 20 ns at the final code
     - -6.38 (ss_cold)
     - -5.82
     - -5.82 (tt)
     - dBm
     - -7.5 to -4.5
     - extracted, channel26
   * - wanted tone after calibration
     - 5 MHz quadrature tone, -12 dBm baseband
     -
     - -5.51
     -
     - dBm
     - -7.5 to -4.5
     - extracted, typical
   * - output power at mid code
     - code 16, before calibration, 2.405 GHz
     - -7.46 (ss_hot)
     - -4.62
     - -2.09 (ff_cold)
     - dBm
     -
     - extracted, corners
   * - calibrated code
     - DC carrier, 2.405 GHz
     - 3 (ff_cold)
     - 12
     - 28 (ss_hot)
     -
     - 1 to 30, ss_hot 28 at most
     - extracted, corners
   * - calibrated code, channel 26
     - DC carrier, 2.480 GHz
     - 3 (ff_cold)
     - 12
     - 28 (ss_hot)
     -
     - 1 to 30, ss_hot 28 at most
     - extracted, channel26
   * - calibration time
     - EN to the final code and DONE, 2.405 GHz
     - 139.5 (ff_cold)
     - 140.2
     - 141.5 (ss_cold)
     - ns
     - at most 200
     - extracted, corners
   * - calibration time, channel 26
     - EN to the final code and DONE, 2.480 GHz
     - 139.5 (ff_cold)
     - 140.3
     - 141.5 (ss_cold)
     - ns
     - at most 200
     - extracted, channel26
   * - calibrated power, model
     - the model's own search
     - -6.29 (ss_cold)
     - -5.56
     - -5.45 (ff_cold)
     - dBm
     -
     - model, model
   * - model minus transistors
     - calibrated power
     - -0.330 (ss_cold)
     - -0.067
     - +0.341 (ff_cold)
     - dB
     - -0.5 to 0.5
     - model and extracted, model
   * - calibrated power, 3-sigma offset low
     - detector pair and comparator offset
     - -6.57 (ss_cold)
     - -5.83
     - -5.83 (tt)
     - dBm
     - at least -7.5
     - model, model
   * - calibrated power, 3-sigma offset high
     - detector pair and comparator offset
     - -6.29 (ss_cold)
     - -5.56
     - -5.45 (ff_cold)
     - dBm
     - at most -4.5
     - model, model
   * - offset sigma at the output
     - 20 detector pairs and 8 comparators, seeded
     - 0.055 (ss_cold)
     - 0.057
     - 0.061 (ss_hot)
     - dB
     -
     - model, model
   * - trip at rfout
     - from the comparator's own decisions
     - -6.66 (ss_cold)
     - -6.05
     - -6.00 (ff_cold)
     - dBm
     -
     - schematic, trip
   * - trip spread, sigma of 20 samples
     - tt and ss_cold
     -
     - 0.106
     - 0.113 (ss_cold)
     - dB
     - at most 0.1 (unmet)
     - schematic, trip
   * - detector slope
     - at the trip
     - 21.5 (ss_hot)
     - 22.6
     - 23.4 (ff_cold)
     - mV/dB
     -
     - model, model
   * - detector residual at the strobe
     - detector and comparator alone, ideal drain-amplitude step the size of the 16 to 8 code step
     - 0.18 (ff_cold)
     - 0.40
     - 0.91 (ss_hot)
     - mV
     - at most 1
     - schematic, envdet
   * - LO ripple at the comparator input
     - peak to peak through the slope
     - 0.024 (ss_hot)
     - 0.043
     - 0.078 (ff_cold)
     - dB
     - at most 0.1
     - schematic, envdet
   * - output 1 dB compression
     - at the calibrated code
     - -2.28 (ss_cold)
     - +2.56
     - +5.98 (ff_cold)
     - dBm
     - at least -4
     - model, model
   * - OIP3
     - at the calibrated code, tones at fLO +- fLO/48 each 6 dB below the carrier, worse product
     - +6.18 (ss_cold)
     - +9.97
     - +13.04 (ff_cold)
     - dBm
     - at least +4 (+7 stretch, missed at ss_cold)
     - model, model
   * - output noise floor
     - estimate from .noise at a fixed operating point
     - -158.8 (ff_cold)
     - -156.4
     - -153.7 (ss_hot)
     - dBm/Hz
     -
     - model, model
   * - second harmonic
     - DC carrier at the final code, 2.405 GHz
     - -87.4 (ss_hot)
     - -70.1
     - -64.1 (ff_cold)
     - dBm
     - at most -45
     - extracted, corners
   * - third harmonic and the quad's 3 fLO product
     - DC carrier at the final code, 2.405 GHz
     - -54.1 (ss_cold)
     - -53.9
     - -53.3 (ss_hot)
     - dBm
     - at most -45
     - extracted, corners
   * - second harmonic, channel 26
     - DC carrier at the final code, 2.480 GHz
     - -85.5 (ss_hot)
     - -69.4
     - -63.2 (ff_cold)
     - dBm
     - at most -45
     - extracted, channel26
   * - third harmonic and the quad's 3 fLO product, channel 26
     - DC carrier at the final code, 2.480 GHz
     - -54.7 (ff_cold)
     - -54.5
     - -53.8 (ss_hot)
     - dBm
     - at most -45
     - extracted, channel26
   * - image
     - 5 MHz tone
     -
     - -80.3
     -
     - dBm
     -
     - extracted, typical
   * - LO line
     - 5 MHz tone
     -
     - -79.4
     -
     - dBm
     -
     - extracted, typical
   * - counter-IM3 at fLO - 3 fBB
     - 5 MHz tone
     -
     - -58.1
     -
     - dBm
     -
     - extracted, typical
   * - harmonics at 2(fLO + fBB) and 3(fLO + fBB)
     - 5 MHz tone
     -
     - -73.0, -80.4
     -
     - dBm
     - at most -45
     - extracted, typical
   * - LO-harmonic products at 3 fLO - fBB and 5 fLO + fBB
     - 5 MHz tone
     -
     - -53.6, -93.8
     -
     - dBm
     - at most -45
     - extracted, typical
   * - S22
     - 2.40 to 2.48 GHz, codes 0 and 31, worst
     - -17.0 (tt)
     - -17.0
     - -16.1 (ss_hot)
     - dB
     - at most -8
     - extracted, sparam
   * - S22 with 50 fF more on the drain
     - 2.40 to 2.48 GHz, codes 0 and 31, worst
     - -14.9 (ff_cold)
     - -13.7
     - -12.4 (ss_hot)
     - dB
     - at most -12
     - extracted, sparam (bocage_core)
   * - S22 with 50 fF less on the drain
     - 2.40 to 2.48 GHz, codes 0 and 31, worst
     - -14.9 (ss_cold)
     - -13.5
     - -13.0 (ff_cold)
     - dB
     - at most -12
     - extracted, sparam (bocage_core)
   * - stability factor mu
     - 0.1 to 10 GHz, least value
     - 1.0014
     - 1.0014
     - 1.0014
     -
     - at least 1
     - extracted, sparam
   * - supply power
     - at the calibrated code, 5 MHz tone
     -
     - 10.2
     -
     - mW
     - at most 16
     - extracted, typical
   * - supply current, settled
     - mid code before enable
     - 6.43 (ss_cold)
     - 6.70
     - 7.17 (ff_cold)
     - mA
     -
     - extracted, corners
   * - supply current at power-up, peak
     - 5 ns supply ramp
     - 7.9 (ss_cold)
     - 11.2
     - 13.0 (ff_cold)
     - mA
     -
     - extracted, corners
   * - peak device voltage
     - whole run from the supply ramp, every driver, DAC, switch and comparator device, both channels
     - 1.64 (ss_hot)
     - 1.81
     - 1.96 (ff_cold)
     - V
     - at most 1.98
     - extracted, corners and channel26
   * - drain current at code 0 and code 31
     - DC, no drive
     - 1.92, 9.43 (ss_cold)
     - 2.01, 9.73
     - 2.23, 10.05 (ff_cold)
     - mA
     -
     - extracted, model
   * - gain span, code 0 to code 31
     - fitted power law
     - 6.59 (ss_hot)
     - 8.27
     - 8.27 (tt)
     - dB
     -
     - model, model
   * - LO leakage below the wanted tone
     - worst of 20 mismatch samples, 25 MHz tone, code 12
     - 48.7
     -
     - 54.3
     - dBc
     - at least 25 (30 stretch)
     - extracted, mismatch
   * - calibration logic failures
     - 318 searches, 8538 checks
     -
     - 0
     -
     -
     - 0
     - RTL in Verilator, logic
   * - unknown outputs after reset
     - 34 checks
     -
     - 0
     -
     -
     - 0
     - RTL in Icarus, logic
   * - setup slack of bocage_cal
     - 40 MHz, ss_n40C_1v60 library, 5% derate
     - 0.117
     -
     -
     - ns
     - at least 0
     - routed sky130hd, flow
   * - hold slack of bocage_cal
     - 40 MHz, ff_n40C_1v95 library, 5% derate
     - 0.331
     -
     -
     - ns
     - at least 0
     - routed sky130hd, flow
   * - routing, DRC and antenna violations of bocage_cal
     - stock OpenROAD flow
     -
     - 0
     -
     -
     - 0
     - routed sky130hd, flow

Unmet rows
----------

The trip spread of the detector pair and comparator misses its 0.1 dB sigma row at tt and at ss_cold on the schematic (sigma 0.106 dB at tt and 0.113 dB at ss_cold, 0.32 and 0.34 dB 3-sigma). The preamplifier now takes its tail from the chip's reference and the detectors use standard nfet diodes, which took it down from 0.133 and 0.150 dB. The trial-step residual row bounds the preamplifier pair's area, and three attempts are recorded in doc/failures.rst. The model's own offset runs read about half that spread (0.055 to 0.061 dB) and give a 3-sigma calibrated power of -6.57 to -5.45 dBm over the four corners, which is optimistic by the same ratio.

The detector residual row holds for the detector and comparator alone on an ideal drain-amplitude step. In the whole circuit the DAC and driver have not settled at the strobe, and the residual there exceeds 1 mV.

The OIP3 stretch row (+7 dBm, which gates nothing) is missed at ss_cold, where the model reads +6.18 dBm on the worse third-order product. The binding +4 dBm row holds at every corner.

At ff_cold the search ends at code 3 on both channels, where one code is about 0.42 dB. The calibrated power there still lies inside the design target, but the model's agreement budget of one code, trip and fit reaches about 0.52 dB at that code (doc/model.rst).

Linearity
---------

The linearity sweeps run on transistors with the extracted core at the calibrated code, at tt (code 12) and at ss_cold (code 12), the corner with the least headroom (``make sweep-linearity``, doc/linearity/summary.csv). The compression sweep steps a DC carrier from -16 to +12 dB about the nominal level. Output 1 dB compression lies at +3.63 dBm at tt and -0.82 dBm at ss_cold, against the model's +2.56 and -2.28 dBm.

The two-tone sweep sets each tone from -26 to +2 dB about the nominal carrier, and each run settles for 32 ns and one tone period before the measured one. The worse third-order product grows with a slope of 2.96 at tt (from -18 to -10 dB) and 3.11 at ss_cold (from -22 to -14 dB), and the extrapolated OIP3 is +9.06 dBm at tt and +5.33 dBm at ss_cold, against the model's +9.97 and +6.18 dBm at the operating level. Below about -95 dBm the products lie at the runs' numerical floor. The two products are still uneven: the one below the lower tone lies up to 11.7 dB (tt, -10 dB) and 8.5 dB (ss_cold, -14 dB) above the other, and the better one grows with a slope of about 1.6 to 2.2. The main detector's conduction on the drain causes this (doc/failures.rst), and at about 31 uA per side it no longer sets the worse product's slope.

Typical curves
--------------

The figures are in doc/figures (made by ``make datasheet-plots`` from the records of the signoff run, script measure/datasheet_plots.py) and in doc/linearity (made by ``make sweep-linearity``).

.. figure:: figures/calibrated_power.png

   Calibrated output power at each corner: the transistors' calibration at 2.405 GHz (crosses) and at 2.480 GHz (plus signs), the model's prediction at 2.405 GHz (circles) and the model's calibrated power with the trip moved by a 3-sigma offset either way (bars). Solid lines mark the -7.5 to -4.5 dBm window, dotted lines the -6.9 to -5.1 dBm design target.

.. figure:: figures/spectrum.png

   Output spectrum of the typical bench at tt after calibration, 5 MHz quadrature tone, 200 ns window (extracted core).

.. figure:: figures/s22.png

   S22 at codes 0 and 31 at every corner, extracted core. The band is 2.40 to 2.48 GHz.

.. figure:: figures/gain_code.png

   Output power at the nominal carrier against code at every corner: the model (lines) and its fit runs (crosses).

.. figure:: linearity/compression.png

   Compression sweep at the calibrated code at tt and ss_cold, transistors on the extracted core, made on the high-pass match of the build before.

.. figure:: linearity/two_tone.png

   Two-tone sweep at the calibrated code at tt and ss_cold, transistors on the extracted core, made on the high-pass match of the build before.

Layout
------

The core measures 342.4 by 116.2 um. Its KLayout and Magic DRC are clean and LVS matches the schematic (159 devices, 14 ports), from ``signoff run signoff/bocage_core.toml``. layout/bocage_core.tcl draws it with the kit's device generators.

.. figure:: layout.png

   bocage_core, drawn by layout/bocage_core.tcl and rendered by layout/render.py.
