Output model
============

The model in model/ predicts the calibrated code and output power at one corner from short transistor runs made at that corner, and gives the figures that no CI-length transistor run can: compression, intermodulation, the calibrated power under a 3-sigma offset and a noise estimate. It runs as the ``model`` command bench of ``signoff/bocage_tx.toml`` (``python3 -m model.bench``), once at each corner, on the extracted core. ``make model`` runs it at the four corners.

Equations
---------

model/equations.py holds the equations. With e the differential baseband EMF and I the driver current at a code:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - equation
   * - conversion gain
     - G(I) = G0 (I/I0)^alpha, with I0 the current at the mid code 16
   * - AM-AM
     - v_out = G e / (1 + (G e / V_sat)^(2p))^(1/(2p)), a Rapp curve with V_sat(I) = V_sat0 I/I0, the class A bound
   * - output 1 dB compression
     - the output at which the Rapp curve sits 1 dB below G e
   * - intermodulation
     - y = a1 x + a3 x^3. With two tones of amplitude B, each tone leaves at a1 B + 9/4 a3 B^3 and each third-order product at 3/4 abs(a3) B^3. The output intercept is a1 (4 a1 / (3 abs(a3)))^(1/2). The cubic is fitted to the worse of the two products
   * - detector transfer
     - peak detection, linear in the drain amplitude A: V_diff = k A + c, with the slope factor k fitted. The slope in dB is k A ln(10)/20
   * - trip
     - the drain amplitude at which V_diff equals the comparator's own offset
   * - search
     - the logic's successive approximation: each trial sets the next lower bit and keeps it while the drain amplitude lies below the trip

Runs at each corner
-------------------

model/bench.py makes these runs, each its own ngspice deck in model/decks, through the corner's header and netlist:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - run
     - use
   * - currents
     - DC sweep of the code on the extracted core, drain current at every code
   * - nominal, three codes
     - whole path (mixers, extracted core, comparator, match) at the nominal DC carrier, 30 ns for code 16 so the detector settles, then 20 ns each for the code that a first guess puts at the trip and for the code that the first two runs put there, with the detector started from the first run's state. Each gives the output and drain amplitude and the detector difference with the real drain waveform.
   * - comparator offset
     - eight mismatch copies of the comparator at the detectors' common mode, each stepping its own input difference against its own decisions (2, 0.5, then 0.2 mV a step). Their mean is the comparator's offset and their spread its sigma.
   * - compression
     - a rising staircase of the DC carrier (-10 to +12 dB about nominal) at the model's first code
   * - two-tone
     - I driven with cos(2 pi fLO/48 t) at the nominal line EMF, so two tones 100 MHz apart, at the model's code
   * - detector offset
     - twenty mismatch copies of the detector pair at DC, whose spread of the difference is the pair's sigma
   * - noise
     - .noise of the driver and match at the model's code, from a 65 ohm source at the sum node
   * - calibrate
     - one transistor calibration of the whole circuit with the logic, started from its settled operating point with EN on the first falling CLK edge, 164 ns. It runs beside the others.

The fit weighs the three settled nominal runs three times a staircase step, because the search decides on them and a step reads up to 0.04 dB low while the detector recharges after it. The model then searches on its own output against the trip, and prints its code (code_model) beside the transistors' (code_transistor).

The 3-sigma calibrated power moves the trip by three times the combined sigma of the detector pair and the comparator, referred to dB through the detector slope, both ways, and repeats the search. The noise floor is an estimate, because ngspice has no periodic noise analysis. It holds the driver's and the source resistance's noise at a fixed operating point, and not the mixers' switching noise.

Agreement budget
----------------

The model must agree with the transistors within 0.5 dB on calibrated power (row model_agreement). The budget is one code at the calibrated code, plus the trip error and the fit error at the nominal level. The trip is interpolated between two runs that bracket it, which leaves its error at the comparator mean's own uncertainty (about 0.8 mV over eight copies, 0.04 dB at the low-pass network's 22 mV/dB). The fit error at the nominal runs is 0.02 to 0.07 dB. One code is 0.15 to 0.3 dB at tt, ss_cold and ss_hot, but ff_cold now calibrates to code 3, where one code is about 0.42 dB (2.98 to 3.23 mA with a gain exponent of 0.60). There the sum reaches about 0.5 dB. On this build the model lands one code above the transistors at ff_cold (+0.34 dB) and one code below at ss_cold (-0.33 dB) and ss_hot (-0.13 dB). When the model lands on the transistors' code, only the fit error remains.

Shortening
----------

Both the nominal runs and the calibration start settled. The operating point sees every LO phase low, so the LO coupling caps are started at the charge that the LO's own mean holds (switch gates at 0.19 VDD), and the sum node, which floats with every switch off, at the 0.5 V baseband common mode. Without that start the driver gate is lifted for about 20 ns with the 1.8 pF Cc (see doc/failures.rst). The calibration runs with 6 ps steps, which moved its power 0.01 dB against 4 ps at tt with the same code.
8 ps steps kept the code at all four corners and moved the power by at most 0.015 dB, but cut the time points by only 4%, because the truncation error, not the step limit, sets most steps. The calibration therefore stays at 6 ps.

Results
-------

Figures from the model bench in one clean-clone ``.ci/run``, fitted on the extracted core. Transistor figures come from the bench's own calibration run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - drain current at codes 0 and 31 (mA)
     - 2.01, 9.73
     - 1.92, 9.43
     - 1.96, 9.64
     - 2.23, 10.05
   * - gain exponent alpha
     - 0.603
     - 0.559
     - 0.476
     - 0.597
   * - gain span, code 0 to 31 (dB)
     - 8.27
     - 7.73
     - 6.59
     - 7.80
   * - Rapp smoothness p
     - 1.36
     - 1.28
     - 1.25
     - 7.50
   * - fit error, worst point / nominal runs (dB)
     - 0.067 / 0.015
     - 0.103 / 0.025
     - 0.045 / 0.023
     - 0.098 / 0.063
   * - detector slope (mV/dB)
     - 22.63
     - 22.24
     - 21.51
     - 23.42
   * - comparator offset, mean of 8 (mV)
     - -0.36
     - -0.45
     - -0.43
     - -0.41
   * - trip (dBm)
     - -5.53
     - -6.20
     - -5.57
     - -5.45
   * - calibrated code, model / transistors
     - 12 / 12
     - 11 / 12
     - 27 / 28
     - 4 / 3
   * - calibrated power, model / transistors (dBm)
     - -5.56 / -5.49
     - -6.29 / -5.96
     - -5.61 / -5.48
     - -5.45 / -5.80
   * - model minus transistors (dB)
     - -0.067
     - -0.330
     - -0.134
     - +0.341
   * - output 1 dB compression (dBm)
     - +2.56
     - -2.28
     - +0.53
     - +5.98
   * - OIP3, worse product (dBm)
     - +9.97
     - +6.18
     - +8.74
     - +13.04
   * - detector pair and comparator sigma (mV)
     - 0.79, 1.02
     - 0.79, 0.95
     - 0.78, 1.04
     - 0.79, 1.07
   * - offset sigma at the output (dB)
     - 0.057
     - 0.055
     - 0.061
     - 0.057
   * - calibrated power at a 3-sigma offset, low / high (dBm)
     - -5.83 / -5.56
     - -6.57 / -6.29
     - -5.87 / -5.49
     - -5.88 / -5.45
   * - output noise floor, estimate (dBm/Hz)
     - -156.4
     - -157.0
     - -153.7
     - -158.8

The trip here is the model's trip at the nominal carrier, fitted from the bench's own nominal runs. It differs from the trip bench's figure (-6.05, -6.66, -6.00, -6.00 dBm), which steps the drain level about the comparator's decisions with the detector and comparator schematics alone.

The OIP3 is the cubic fitted to one two-tone run at the operating level, with each tone 6 dB below the nominal carrier, on the worse of the two third-order products, because the one below the lower tone lies above the other. The transistor sweeps of this build (``make sweep-linearity``) find the worse product growing with a slope of 2.96 at tt and 3.11 at ss_cold and extrapolate +9.06 and +5.33 dBm (see the datasheet), against the model's +9.97 and +6.18 dBm at the operating level.

The offset sigma here (0.055 to 0.061 dB) comes from 20 DC copies of the detector pair and 8 servo copies of the comparator. The trip bench's 20 samples read 0.106 dB at tt and 0.113 dB at ss_cold, about twice as much, so the 3-sigma calibrated power above is optimistic by that ratio. The detector pair under RF at the trip read 1.30 mV over 20 samples at tt against 0.79 mV here at DC, and the comparator's servo copies read 1.22 to 1.56 mV with a longer schedule, so both parts of the model's sigma read low.
