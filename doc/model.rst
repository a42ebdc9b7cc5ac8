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

The model must agree with the transistors within 0.5 dB on calibrated power (row model_agreement). The budget is one code at the calibrated code, 0.31 dB at the lowest calibrated code (ff_cold, code 8) and 0.10 to 0.30 dB elsewhere, plus the trip error and the fit error at the nominal level. The trip is interpolated between two runs that bracket it, which leaves its error at the comparator mean's own uncertainty (about 0.8 mV over eight copies, 0.03 dB). The fit error at the nominal runs is 0.02 to 0.05 dB. The sum, 0.38 dB at ff_cold, leaves 0.12 dB. When the model lands on the transistors' code, only the fit error remains.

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
     - 0.587
     - 0.538
     - 0.470
     - 0.531
   * - gain span, code 0 to 31 (dB)
     - 8.06
     - 7.43
     - 6.51
     - 6.94
   * - Rapp smoothness p
     - 1.87
     - 1.56
     - 1.54
     - 2.43
   * - fit error, worst point / nominal runs (dB)
     - 0.121 / 0.020
     - 0.110 / 0.027
     - 0.069 / 0.024
     - 0.108 / 0.031
   * - detector slope (mV/dB)
     - 30.97
     - 31.25
     - 30.70
     - 32.11
   * - comparator offset, mean of 8 (mV)
     - 0.43
     - 0.55
     - 0.52
     - 0.37
   * - trip (dBm)
     - -5.51
     - -6.18
     - -5.62
     - -5.36
   * - calibrated code, model / transistors
     - 14 / 14
     - 11 / 11
     - 26 / 25
     - 8 / 8
   * - calibrated power, model / transistors (dBm)
     - -5.72 / -5.68
     - -6.28 / -6.27
     - -5.62 / -5.72
     - -5.54 / -5.49
   * - model minus transistors (dB)
     - -0.039
     - -0.003
     - +0.101
     - -0.057
   * - output 1 dB compression (dBm)
     - +2.53
     - -0.91
     - +1.31
     - +3.75
   * - OIP3, worse product (dBm)
     - +9.83
     - +6.70
     - +8.80
     - +10.84
   * - detector pair and comparator sigma (mV)
     - 3.46, 2.38
     - 3.72, 2.71
     - 3.63, 2.43
     - 3.23, 2.18
   * - offset sigma at the output (dB)
     - 0.136
     - 0.147
     - 0.142
     - 0.121
   * - calibrated power at a 3-sigma offset, low / high (dBm)
     - -5.96 / -5.28
     - -6.82 / -5.79
     - -6.14 / -5.26
     - -5.83 / -5.03
   * - output noise floor, estimate (dBm/Hz)
     - -156.1
     - -156.9
     - -153.7
     - -158.0

The trip here is the model's trip at the nominal carrier, fitted from the bench's own nominal runs. It differs from the trip bench's figure (-5.84, -6.48, -5.85, -5.76 dBm), which steps the drain level about the comparator's decisions with the detector and comparator schematics alone.

The OIP3 is the cubic fitted to one two-tone run at the operating level, with each tone 6 dB below the nominal carrier. The two products are uneven, the one below the lower tone being 21.7, 9.6, 10.7 and 6.2 dB above the one above the upper tone at tt, ss_cold, ss_hot and ff_cold, so the cubic takes the worse one. At the same level the transistor sweeps (``make sweep-linearity``) read the same products within 0.1 dB. They also find that below compression the products grow with a slope of 1.9 to 2.5, not 3, so an intercept extrapolated from lower levels lies 4 to 9 dB below the model's figure (see the datasheet).
