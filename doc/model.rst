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

The model must agree with the transistors within 0.5 dB on calibrated power (row model_agreement). The budget is one code at the calibrated code, plus the trip error and the fit error at the nominal level. The trip is interpolated between two runs that bracket it, which leaves its error at the comparator mean's own uncertainty (about 0.8 mV over eight copies, 0.04 dB at the low-pass network's 22 mV/dB). The fit error at the nominal runs is 0.02 to 0.07 dB. One code is 0.15 to 0.3 dB at tt, ss_cold and ss_hot, but ff_cold now calibrates to code 3, where one code is about 0.42 dB (2.98 to 3.23 mA with a gain exponent of 0.60). There the sum reaches about 0.52 dB, over the row, and the row holds only because the model lands on the transistors' code. At ss_cold it lands one code above them and reads 0.27 dB high. When the model lands on the transistors' code, only the fit error remains.

Shortening
----------

Both the nominal runs and the calibration start settled. The operating point sees every LO phase low, so the LO coupling caps are started at the charge that the LO's own mean holds (switch gates at 0.19 VDD), and the sum node, which floats with every switch off, at the 0.5 V baseband common mode. Without that start the driver gate is lifted for about 10 ns (see doc/failures.rst). The calibration runs with 6 ps steps, which moved its power 0.01 dB against 4 ps at tt with the same code.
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
     - 0.609
     - 0.571
     - 0.490
     - 0.598
   * - gain span, code 0 to 31 (dB)
     - 8.35
     - 7.90
     - 6.78
     - 7.82
   * - Rapp smoothness p
     - 1.45
     - 1.33
     - 1.30
     - 10.00
   * - fit error, worst point / nominal runs (dB)
     - 0.104 / 0.016
     - 0.132 / 0.032
     - 0.059 / 0.023
     - 0.148 / 0.065
   * - detector slope (mV/dB)
     - 22.12
     - 21.82
     - 20.63
     - 23.54
   * - comparator offset, mean of 8 (mV)
     - 0.39
     - 0.57
     - 0.54
     - 0.36
   * - trip (dBm)
     - -5.53
     - -6.23
     - -5.61
     - -5.41
   * - calibrated code, model / transistors
     - 11 / 11
     - 10 / 9
     - 25 / 24
     - 3 / 3
   * - calibrated power, model / transistors (dBm)
     - -5.68 / -5.65
     - -6.42 / -6.69
     - -5.68 / -5.78
     - -5.75 / -5.66
   * - model minus transistors (dB)
     - -0.037
     - +0.270
     - +0.095
     - -0.082
   * - output 1 dB compression (dBm)
     - +2.74
     - -2.21
     - +0.61
     - +5.90
   * - OIP3, worse product (dBm)
     - +10.55
     - +6.39
     - +9.06
     - +12.24
   * - detector pair and comparator sigma (mV)
     - 3.43, 2.41
     - 3.69, 2.70
     - 3.58, 2.47
     - 3.21, 2.28
   * - offset sigma at the output (dB)
     - 0.190
     - 0.210
     - 0.211
     - 0.167
   * - calibrated power at a 3-sigma offset, low / high (dBm)
     - -6.28 / -5.15
     - -7.04 / -5.61
     - -6.26 / -5.06
     - -6.21 / -4.93
   * - output noise floor, estimate (dBm/Hz)
     - -156.5
     - -157.2
     - -153.7
     - -159.1

The trip here is the model's trip at the nominal carrier, fitted from the bench's own nominal runs. It differs from the trip bench's figure (-5.95, -6.64, -5.98, -5.85 dBm), which steps the drain level about the comparator's decisions with the detector and comparator schematics alone.

The OIP3 is the cubic fitted to one two-tone run at the operating level, with each tone 6 dB below the nominal carrier. In the build before, on the high-pass match, the product below the lower tone lay 6 to 22 dB above the one above the upper tone, so the cubic takes the worse one. The transistor sweeps (``make sweep-linearity``), made on that match, read the same products within 0.1 dB at that level and found that below compression the products grow with a slope of 1.9 to 2.5, not 3 (see the datasheet). They have not been made again on the low-pass network.
