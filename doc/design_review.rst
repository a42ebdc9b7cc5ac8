Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below
gives the failing case, its severity, the fix and the test or run that covers it, with the state
of that run. Cases C1 to C3 came from a second reading of the plan and the specification.
Cases D1 to D7 came from a review of the first cut's netlists and waveforms, and E1 to E6 from a
reading of the changes that followed; they are in the second table. F1 to F5 came from a
reading of the third build's changes (low-pass output network, channel 26, merged extraction)
and are in the third table. G1 to G8 came from a review of the third build as built, and H1 to H5
from a reading of the plan for the LO buffer; they are in the last two tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - R1
     - Cascode gate at 0.65 VDD puts the input device in triode at 1.62 V, so the search rails at code 31 at both slow corners.
     - blocking
     - Cascode gate divider at 6/7 VDD with MIM bypass, input device (384 um) wide enough for its saturation voltage at ss_hot and code 31.
     - corners bench prints ``mid_node_v`` and the code at ss_cold and ss_hot (codes 12 and 28 on the extracted core, passing). The model's op1db at ss_cold is -2.28 dBm (row ``op1db_least_headroom``, at least -4 dBm, met), and the fault ``drain_loss_decade`` takes it to -8.84 dBm. The headroom run at the slow_cold crossing and code 31, outside CI, read 0.13 dB of compression at -4 dBm output on the build before (doc/crossings.rst) and has not been run again.
   * - R2
     - DAC span too small for ss_hot, so the search pins at code 31 and the output is open loop.
     - serious
     - I_LSB 0.25 mA, tt near the lower codes, search at least one code from each rail.
     - corners and channel26 rows ``code_low`` and ``code_high`` (1 to 30) at four corners, passing (codes 3 to 28 on both channels on the extracted core), and ``code_reserve`` and ``code_reserve_ch26`` at ss_hot (28 at most 28, met with no code to spare). The model prints ``gain_alpha`` (0.48 to 0.60) and ``gain_span_db`` from code 0 to 31 (6.6 dB at ss_hot to 8.3 dB at tt).
   * - R3
     - Detector tail at the strobe gives a false "above" after a large downward trial step.
     - serious
     - Strobe on the rising CLK edge, logic on clk_logic, about 21 ns a trial, detector settling checked at trial timing.
     - envdet bench row ``det_residual`` (at most 1 mV) at four corners with the comparator as load and an ideal drain step, passing (0.91 mV worst, ss_hot). With the DAC and driver in the loop the code step leaves 6.27 mV at the strobe at tt (doc/failures.rst), listed in ``signoff/pending`` (``strobe-settling``).
   * - R4
     - Match loss left out of the level plan, so the mid code lands 0.8 dB low.
     - serious
     - Level plan carries 280 ohm at the drain and 0.58 V peak for -6 dBm.
     - corners bench ``pout_mid`` (-4.62 dBm) and the code (12) at tt on the extracted core. The model's fit at tt misses its nominal-level runs by at most 0.02 dB.
   * - R5
     - Device voltages above 1.98 V at ff_cold with the old cascode ratio, and switch gates up to 2.02 V.
     - serious
     - Cascode gate at 6/7 VDD, LO gate bias at 0.39 VDD, rule restated as peak Vgs, Vgd and Vds within 1.98 V at the calibrated level with junctions excluded.
     - corners and channel26 rows ``peak_device`` and ``peak_device_ch26`` (at most 1.98 V) at four corners, covering the driver, DAC, switch and comparator devices, passing (1.96 V worst, ff_cold, a DAC bit driver).
   * - R6
     - Power error budget exceeded on the low side.
     - serious
     - About 0.4 V peak on the diode, tt trip near -5.7 dBm, summed budget in the plan.
     - ``pout_cal`` and ``pout_cal_ch26`` at four corners, passing (-6.38 to -5.49 dBm, extracted). The model prints the calibrated power at a 3-sigma offset both ways, -6.57 to -5.45 dBm over the corners (rows ``pout_3sigma_low`` and ``pout_3sigma_high``, met), from a sigma that reads about half the trip bench's (see E2).
   * - R7
     - cal_time as the start of the final band alone passes a search that is slow or never moves.
     - serious
     - cal_time is the later of DONE rising and the start of the final 0.25 dB band, and a record with no DONE edge gives no figure.
     - corners and channel26 ``cal_time`` at four corners, and the tests ``test_settles_before_done_takes_done``, ``test_done_before_settling_takes_settling`` and ``test_record_without_done_edge_fails``, passing.
   * - R8
     - S22 bench without the detector divider on the drain reads 3 dB better than the product.
     - serious
     - sparam bench on bocage_core with biased detectors plus bocage_match.
     - sparam bench at four corners on the extracted core, passing (-15.9 dB worst, ff_cold).
   * - R9
     - A bin-based tone power over 48.1 LO periods reads 0.14 dB low.
     - minor
     - Power by correlation at exactly fLO over the last 48 whole periods.
     - tests ``test_whole_periods_reject_off_bin_tone``, ``test_spur_forty_megahertz_away_does_not_enter`` and ``test_garbled_spectrum_record_fails``, passing.
   * - R10
     - LO harmonics of the quad's staircase move the detected peak with the baseband phase, so the tone run can calibrate one code away from the DC carrier.
     - minor
     - Typical bench prints its code beside the corners bench's tt code, and the detector tap is low-passed if they differ by more than one code.
     - typical ``code_cal`` against corners ``code_cal`` at tt (11 and 12 on the extracted core, one code apart, so no extra low-pass was needed), and the envdet bench with 2.3 percent third and 0.6 percent fifth harmonic.
   * - C1
     - The binding rows can all pass on the schematic core while the drawn core, with more drain capacitance, misses S22 and output power.
     - serious
     - Once the core is drawn, the typical, corners and sparam benches and the model fit load the extracted bocage_core and fail without it, and the core gets a configuration of kind analog.
     - Built. The typical, corners, mismatch and sparam benches include bocage_core, which signoff replaces by the extracted layout, and ``signoff/bocage_core.toml`` (kind analog) holds DRC, LVS and S22 on the extracted core.
   * - C2
     - Calibrating before the LO and carrier are present ends at code 31 with DONE high, and the output then runs about 3 dB high.
     - serious
     - The LO and a constant-envelope baseband at nominal level must run for at least 80 ns before EN rises and stay until DONE (see the pin table in the README).
     - corners bench starts the LO at 10 ns and raises EN at 100 ns. A copy of the corners bench at tt with the baseband EMF set to 0, run once outside CI, ended at code 31 with DONE 140 ns after EN, which shows the case. No bench in CI enables without a carrier.
   * - C3
     - EN arrives with no defined timing to the delayed logic clock, so flops can disagree on it.
     - serious
     - EN and the release of RST_N are launched on the falling CLK edge, half a period from the clk_logic edges that sample them. The flow constraints must state this with the 1.5 to 4 ns clock delay.
     - benches launch EN and RST_N on falling CLK edges. ``flow/bocage_cal.sdc`` launches EN and RST_N from the falling edge of a virtual CLK with the 1.5 to 4 ns clk_logic delay as input delay, and the flow meets setup by 0.119 ns and hold by 0.328 ns (rows ``flow_setup`` and ``flow_hold``).

Changes from the plan found in simulation
-----------------------------------------

The block benches moved four numbers of the level plan. The review above still applies, but you should read its figures with these changes in mind.

- The input device is 384 um wide and runs in moderate inversion, because a device sized for 23 mS at 4.25 mA runs near 1.0 V of Vgs and its gain span above the tt code is then only about 1 dB at ss_hot. The excess gain is taken out by a 0.57 pF coupling capacitor against the 0.6 pF gate, so the gate sees about 0.04 V peak.
- The cascode has the input device's width, not four times it, to keep the drain capacitance and output conductance inside the tank budget. Its gate sits at 6/7 VDD.
- The match presents about 370 ohm to the drain, not 560 ohm, because 560 ohm left S22 near -10 dB with 40 fF more drain capacitance. The drain swing at the trip point is then about 0.46 V peak and the detector diode sees about 0.32 V peak, so the detector slope is about 31 mV/dB.
- The LO gate bias divider draws about 36 uA so that the gate bias settles within about 16 ns after the LO starts.
- The envelope detector runs 40 uA per side into 128 fF with a wide nfet_01v8_lvt diode, and two 2.6 kohm filter sections (the second one loaded by the comparator input) take out the hold ripple.
- Since the third build the match is a low-pass L section with a second-harmonic trap at rfout, Ld is 4 nH and Cc is 1.8 pF. The drain swing at the trip is 0.32 to 0.36 V, the detector slope about 22 mV/dB, and the filter resistors are 6.2 um long in place of 5 um.

Review of the first cut and its changes
---------------------------------------

Figures below come from the ``signoff run`` of both configurations in CI, and from ``signoff sim signoff/bocage_tx.toml BENCH --corner C`` runs for the power-up current, on the extracted core where the bench includes it, and on the detector and comparator schematics in the envdet and trip benches. Corners are given as tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - D1
     - Detector trips in the top 1.3 dB of the window, and 16 mV of untrimmed offset calibrates ss_hot to -4.39 dBm and ss_cold to -8.38 dBm.
     - blocking
     - Trip set with the reference pair (1.1 V and 1.304 V) at about 0.458 V of drain amplitude, lvt pfet comparator with a preamplifier at the detector's common mode, larger diodes and one mirror for both sinks.
     - Trip bench (trip_dbm -6.05, -6.66, -6.00, -6.00 dBm, schematic) and the spread rows at tt and ss_cold, missed (0.32 and 0.34 dB 3-sigma, sigma 0.106 and 0.113 dB against 0.1 dB, pending, see F1 and F4). Rows ``pout_cal_margin`` and ``pout_cal_margin_ch26`` (-6.9 to -5.1 dBm) met on the extracted core (-5.52, -6.00, -5.49, -5.80 dBm at 2.405 GHz and -5.82, -6.38, -5.90, -6.00 dBm at 2.480 GHz). The model's calibrated power at a 3-sigma offset, low and high, is -5.83 and -5.56, -6.57 and -6.29, -5.87 and -5.49, -5.88 and -5.45 dBm (model, met).
   * - D2
     - The cascode gate comes up about 30 ns after the supply ramp, so the DAC lifts the bias node to VDD and the cascode sees 2.39 V at ff_cold.
     - serious
     - Cascode gate bypass split six to one between vdd and vss, the divider's own ratio, so the gate follows the ramp.
     - Corners bench ``peak_device`` from the start of the ramp, met at four corners. ``powerup_peak_ma`` printed (11.1, 7.9, 9.6, 12.8 mA against 6.4 to 7.2 mA settled).
   * - D3
     - About 95 fF more on the drain breaks S22.
     - serious
     - Tank trim re-centred on the extracted drain (75 fF).
     - Row s22 on the extracted core in ``signoff/bocage_core.toml``, met (-16.1, -16.6, -16.2, -15.9 dB). Rows ``s22_drain_plus50`` and ``s22_drain_minus50`` hold S22 at -12 dB or less with 50 fF more and less on the drain (at worst -12.5 dB).
   * - D4
     - Comparator, clock buffer and DAC bit-driver devices above 1.98 V at ff_cold.
     - minor
     - Comparator latch and inverters and the DAC bit drivers on local rails inside the supplies, an nfet equaliser in place of the clamps.
     - Corners bench ``peak_device`` covers every comparator and bit-driver device, met at four corners on the extracted core (1.81, 1.70, 1.61, 1.96 V).
   * - D5
     - The envdet trip left the comparator's offset, kickback and common mode out of every figure.
     - serious
     - Trip bench in which each comparator decision steps the drain level down or up, so the level dithers about the comparator's own trip. The trip is the mean level over the last 16 decisions, two turns of the strobe's phase against the LO. It runs at every corner and with 20 samples at tt and ss_cold.
     - Trip bench at four corners and the spread rows (see D1).
   * - D6
     - res_high_po of w=1 and w=24 and a 45 um MIM cannot be drawn.
     - serious
     - Drawable widths and repeated 16.9 um MIM units.
     - LVS of the drawn core, matching (159 devices, 14 ports).
   * - D7
     - The third LO-harmonic product at 3fLO - fBB (-28.5 dBm) was not printed.
     - serious
     - The typical bench prints ``lo3_product`` and ``lo5_product`` beside the harmonics.
     - Typical bench at tt, and the test ``test_lo_harmonic_products_take_the_right_sideband``. Since the third build the products are rows (``tone_lo3_product`` and ``tone_lo5_product``, at most -45 dBm): -53.9 and -99.9 dBm.
   * - E1
     - CPU after extraction reaches 290 to 430 CPU minutes.
     - blocking
     - Trip and envdet benches on the schematic detector and comparator, faults aimed at the sparam bench and LVS.
     - Run times per bench in the README. Three clean-clone CI runs of the second build took 24.3, 30.9 and 41.1 minutes on 8 cores (159, 202 and 270 CPU minutes, the machine's speed varying), with the KLU solver. With the merged netlist and channel 26 added, two clean-clone runs took 17.5 and 16.3 minutes and 93.1 and 94.5 CPU minutes (F5).
   * - E2
     - The model bench could not read the trip bench's samples.
     - serious
     - Offset computed inside the model bench at its own corner.
     - The model bench runs 20 seeded detector pairs and 8 comparator copies at its own corner. Its offset sigma at the output is 0.057, 0.055, 0.061 and 0.057 dB, against 0.106 (tt) and 0.113 dB (ss_cold) from the trip bench's samples, which hold both sources in one run. The model's figure is now the smaller, so its 3-sigma calibrated power is optimistic. Listed in ``signoff/pending`` (``model-offset-sigma``).
   * - E3
     - LO ripple at the comparator input of 0.19 to 0.24 dB.
     - serious
     - Larger hold and filter capacitors and a quiet comparator input.
     - Row ``det_ripple`` (at most 0.1 dB), met (0.043, 0.025, 0.024, 0.078 dB), with the detector's filter and feed resized with its current (F4).
   * - E4
     - One code can eat the model agreement row.
     - serious
     - Calibrated codes where a code is at most about 0.3 dB, the model's trip from a transistor trip run.
     - Row ``model_agreement`` met (-0.067, -0.330, -0.134, +0.341 dB), with model and transistor codes 12 and 12, 11 and 12, 27 and 28, 4 and 3. Since the third build ff_cold calibrates to code 3, where one code is about 0.4 dB, so the budget of one code, trip and fit reaches about 0.5 dB there (doc/model.rst). The row holds with the model one code above the transistors at ff_cold. This is open and listed in ``signoff/pending`` (``review-e4``).
   * - E5
     - Offset checked at tt only, while ss_cold is three times more sensitive.
     - serious
     - Spread rows at tt and at ss_cold.
     - Both rows run, both missed and pending (see D1).
   * - E6
     - The 4 pF bypass as one 45 um MIM.
     - minor
     - Seven 16.9 um units.
     - LVS of the drawn core, matching.

Review of the third build
-------------------------

The third build merges the extracted core's parallel fingers, replaces the high-pass match by a low-pass section with a second-harmonic trap, and calibrates channel 26 as well. Figures below come from the same ``signoff run`` of both configurations in CI as the tables above, unless a row names another run. F1, F2 and F4 concern the detector and comparator, which were resized on this network afterwards, with the state given below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - F1
     - The preamplifier's tail is set by a resistor from the rail minus a Vsg, so its outputs sit at 0.10 to 0.18 V against the 0.45 V planned and its gain collapses, most at ss_cold.
     - serious
     - The tail is two fingers of the DAC reference's own form, mirrored from the chip's 10 uA reference on vdd, and 100 kohm loads set the outputs near 0.45 V. The pair is an lvt 96 by 1 um device with its well on vdd, sized against the trial-step residual (doc/failures.rst).
     - Row ``preamp_cm`` (0.35 to 0.55 V) on the trip bench at four corners, met (0.444, 0.500, 0.532, 0.360 V), with the tail's Vsd printed beside it (``preamp_tail_vsd``: 0.62, 0.34, 0.50, 0.76 V). At the fast_hot_low crossing the trip bench read 0.483 V and 0.61 V (``signoff sim bench/crossings.toml trip --corner fast_hot_low``, schematic). The spread rows fell to 0.106 and 0.113 dB and stay missed (D1, F4).
   * - F2
     - Switching the detector off after calibration opens the loop and moves the output 0.15 to 0.5 dB.
     - serious
     - The detector stays on the drain in every bench. Its current went from about 45 to 31 uA per side. Its hold capacitor grew from 0.18 to 0.22 pF instead of shrinking, because a smaller one took more LO ripple through the diode's own capacitance (doc/failures.rst).
     - Copies of the sweep's drive deck, one change a run, showed the detector's conduction as the cause of the uneven, slope-2 products (doc/failures.rst). The sweeps of this build read slopes of 2.96 (tt) and 3.11 (ss_cold) on the worse product (doc/linearity). The corners and channel26 benches measure the output with the detector on, after DONE.
   * - F3
     - The low-pass network takes gain that ss_hot does not have, so channel 26 rails the search.
     - serious
     - The network was sized for S22 at -12 dB or less with 50 fF either way at every corner, which cost 1.2 dB of output per drain current, more than the 0.5 dB planned (doc/failures.rst). Cc went from 16.8 to 30 um (0.57 to 1.8 pF) to restore it.
     - Rows ``code_reserve`` and ``code_reserve_ch26`` (ss_hot at code 28 or lower) and ``code_high_ch26``, ``s22_drain_plus50`` and ``s22_drain_minus50`` (at most -12 dB, bocage_core) and ``op1db_least_headroom`` at ss_cold. State in the README's results table.
   * - F4
     - At the new network's lower drain swing the detector slope falls, so the pair's and comparator's offsets read larger in dB, and det_ripple and det_residual lose their margin.
     - serious
     - The slope is 21 to 23 mV/dB. The diodes are standard nfets, whose matching constant is 0.6 of the lvt device's, behind 250 ohm feeds, with the references 0.15 V higher. The pair reads 1.01 mV at DC over 200 copies and 1.30 mV at the trip over 20 samples (0.045 to 0.062 dB). The comparator reads 1.22 to 1.56 mV, not 1.1 mV, because a larger preamplifier pair fails the residual row.
     - Rows ``det_ripple`` (0.078 dB worst, 22% margin) and ``det_residual`` (0.91 mV worst, 9% margin) on the envdet bench at four corners, and the trip bench's spread rows with 20 samples at tt and ss_cold, missed (0.106 and 0.113 dB). Listed in ``signoff/pending`` (``review-f4`` and the spread rows).
   * - F5
     - A closed-loop comparison of the merged and flat netlists flips a code whenever a trip lies near a code edge, and the CPU budget for one CI run must hold channel 26 too.
     - minor
     - The two netlists are compared open loop at each corner's code, once, by ``make compare-extraction`` outside CI (doc/extraction.rst). CI is budgeted at 100 CPU minutes.
     - doc/extraction.rst holds the recorded comparison at codes 12, 10, 25 and 3: output power within 2.2e-4 dB, supply current within 0.027%, S22 within 1.5e-5 dB and the detector difference within 7e-5 mV of the flat netlist, and the pair's offset sigma 8.7 to 9.4% below it over 200 seeded samples (a second set of seeds at tt put it 8.9% above), all inside their limits. The README gives each bench's CPU time on both netlists at tt, and two clean-clone CI runs took 17.5 and 16.3 minutes and 93.1 and 94.5 CPU minutes.

Review of the third build as built
----------------------------------

G1 to G8 came from a reading of the third build's netlists and waveforms and its clean-clone CI. G7 and G8 touch the files of the trip-spread repair and are built with it. G1 to G5 belong to the LO buffer's build and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - G1
     - The mismatch bench's LO line is the wanted tone still settling, not LO leakage (50.4 dBc over 20 to 60 ns without mismatch, 93.0 dBc over 100 to 140 ns).
     - serious
     - Not built yet. The window is to start where the run without mismatch puts the settling at least 10 dB below the leakage of the samples, with the LO buffer in place.
     - Listed in ``signoff/pending`` (``review-g1``). The mismatch bench still measures over 20 to 60 ns.
   * - G2
     - The range crossings and the linearity sweeps were last run on the high-pass network.
     - serious
     - The linearity sweeps were run again on this build (``doc/linearity``). The crossings are to be run again with the LO buffer's bench.
     - ``make sweep-linearity`` at tt and ss_cold, recorded. The crossings are listed in ``signoff/pending`` (``review-g2``).
   * - G3
     - Channel 26 carries no offset figure, while ss_cold sits lowest on it.
     - serious
     - Not built yet. The model bench is to print the 3-sigma calibrated power on channel 26 as well.
     - Listed in ``signoff/pending`` (``review-g3``).
   * - G4
     - The stability row's minimum sits at 0.1 GHz, where the driver plays no part.
     - minor
     - Not built yet. The sparam bench is to print the frequency of the minimum and the minimum where S21 is above -10 dB.
     - Listed in ``signoff/pending`` (``review-g4``).
   * - G5
     - detector-reltol is open, and the mixer's balance capacitor comment names an input that is no longer there.
     - minor
     - Not built yet. The envdet bench at reltol 1e-5 is to be recorded beside the default.
     - Listed in ``signoff/pending`` (``detector-reltol``).
   * - G6
     - The model bench's transistor calibration lands one code below the corners bench at three corners.
     - minor
     - The model's transistor run now calibrates to the corners bench's code at every corner. Which shortening moved the code before was not isolated.
     - The model bench prints both codes: 12, 12, 28 and 3, equal to the corners bench's, in the clean-clone run of this tree.
   * - G7
     - The envdet, trip and detector-offset benches bias the detectors through one nf=2 device in place of the DAC's two nf=1 reference fingers, and the model's comparator-offset deck feeds the comparator through a fixed 5.2 kohm.
     - minor
     - Every bench that stands in for the reference uses the DAC's two fingers, and tests/test_bench_reference.py fails if they differ. The comparator-offset deck reads the detector's output filter out of spice/bocage_envdet.spice and places the same devices in each copy (tests/test_comparator_feed.py).
     - The envdet bench at tt read the same figures with either reference to five digits (``signoff sim signoff/bocage_tx.toml envdet --corner tt``, schematic, before and after). The review's own run moved the detector difference by at most 0.16 mV at the other corners.
   * - G8
     - Comments that no longer say what the circuit does.
     - minor
     - Corrected in the files this build touched: the comparator's loads, gain and bias, the trip bench's design trip and servo step, and the sum-node step in the model's decks. The driver's gain reserve, the match's rejection figure and the mixer's balance capacitor stay as they are until their files are next changed.
     - Reading, at the next review. Listed in ``signoff/pending`` (``review-g8``) for the three comments left.
   * - G9
     - Datasheet and README overstated held-code level over temperature, the search's end code, the residual row's scope; no quadrature sign.
     - serious
     - Both corrected; the driver's settling comment waits for its file's next change (review-g8).
     - Reading of both documents.

Review of the changes for the fourth build
------------------------------------------

H1 to H5 came from a reading of the plan for the on-chip LO buffer with short decks of stand-in buffers. None is built yet, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covered by, and state
   * - H1
     - Slower gate edges take gain that ss_hot does not have (-5.07 dBm at 21 ps, -8.66 dBm at 71 ps, ss_hot, code 25, channel 26).
     - serious
     - The edge is to be set from measured gain-against-edge curves at ss_hot on both channels, keeping ss_hot at code 28 or lower.
     - Listed in ``signoff/pending`` (``review-h1``).
   * - H2
     - A plain buffer fast enough draws 5 to 9 mW against the 6.2 mW left under the 16 mW row at tt.
     - serious
     - Switches, coupling capacitors, gate bias, buffer and driver gain are to be sized together from measured power and gain curves.
     - Listed in ``signoff/pending`` (``review-h2``).
   * - H3
     - Each phase is wider than 25% by its path's rise-to-fall skew, which spreads 3.6 to 26.7 ps over the corners.
     - serious
     - The gap or overlap of adjacent phases at the switch's turn-on level is to be a design value held within 4 ps at every corner.
     - Listed in ``signoff/pending`` (``review-h3``).
   * - H4
     - Duty at the AC-coupled gate's mean level reads wider by about half the edge over the period.
     - serious
     - Duty is to be judged at the switch's turn-on level and at mid-swing, the four phases equal within 0.5%.
     - Listed in ``signoff/pending`` (``review-h4``).
   * - H5
     - When the LO starts after a static spell, the first pulses lift the gates to 2.26 V against ground at ff_cold.
     - minor
     - The corners bench is to start the LO from a settled static state, so that its peak device figures cover the restart.
     - Listed in ``signoff/pending`` (``review-h5``).
