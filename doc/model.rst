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
     - y = a1 x + a3 x^3. With two tones of amplitude B, each tone leaves at a1 B + 9/4 a3 B^3 and each third-order product at 3/4 abs(a3) B^3. The output intercept is a1 (4 a1 / (3 abs(a3)))^(1/2)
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
     - a rising staircase of the DC carrier (-10 to +9 dB about nominal) at the model's first code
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
