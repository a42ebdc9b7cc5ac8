Extracted core and merged fingers
=================================

Magic extracts the drawn core, bocage_core, into a flat netlist in which every generated finger is a device of its own. The driver, the DAC and the detector pair come out as 472 MOS instances, 82 of them shorted dummies, beside the wiring capacitors, the MIM capacitors and the poly resistors. ``layout/merge_fingers.py`` turns this netlist into one of 120 MOS instances that simulates three to four times faster. Every bench that holds the extracted core simulates the merged netlist, through the ``extracted`` key of the bocage_core cell in ``signoff/bocage_tx.toml``.

Merging
-------

``make extract`` draws the core, extracts it into ``build/extracted/bocage_core.spice`` and writes ``build/merged/bocage_core.spice`` with ``python3 layout/merge_fingers.py FLAT MERGED``. The script applies these rules:

- Fingers with the same gate, bulk, model, w and l whose drain and source sit on the same pair of nets become one instance with m=N and mult=N. The kit divides its threshold mismatch by sqrt(l w mult), so mult=N keeps the combined spread of the N fingers.
- The generators draw alternate fingers mirrored, so drain and source swap between neighbours. Each finger's junction areas and perimeters are turned to the first finger's orientation, and the instance gets their mean.
- A device with every terminal on one net (a dummy) is dropped.
- Resistors, MIM capacitors and every extracted wiring capacitor are kept unchanged.

The 390 fingers that remain after the dummies become 120 instances. The script exits with status 1 and writes nothing for a netlist it cannot read: a continuation line, a parameter that is not name=value, a MOS parameter other than w, l, ad, pd, as and ps, a line outside the subcircuit, or a file with no complete ``.subckt``. ``tests/test_merge_fingers.py`` checks these rules on small netlists in ``tests/cases``. To time a bench on the flat netlist instead, run it with ``-D netlist=extracted``, which points the cell's ``extracted`` key at ``build/extracted``.

Comparison with the flat netlist
--------------------------------

``make compare-extraction`` runs the merged netlist against the flat one at tt, ss_cold, ss_hot and ff_cold, outside CI. It calls ``signoff sim bench/extraction.toml compare --corner CORNER --out build/sim/compare_CORNER`` for each corner, and every corner runs even when one fails. The bench, ``model/compare_extraction.py``, gets the merged core in ``$SIGNOFF_NETLIST``. It builds the flat variant by putting the bocage_core subcircuit of ``build/extracted/bocage_core.spice`` in its place, and fails when the subcircuit is missing or found twice, when the ports differ, or when the bench's core is not that flat netlist as ``layout/merge_fingers.py`` merges it. It also fails when a deck under ``model/decks`` changes during the run.

Each corner runs open loop at a fixed code, because a calibration would flip a code wherever the trip sits within 0.01 dB of a code edge. The codes are in the ``CODES`` table at the top of the script. You should set them to the calibrated codes of the design being compared. Every run below is made on both netlists, one ngspice process at a time, on the KLU solver.

.. list-table:: Runs at each corner
   :header-rows: 1
   :widths: 20 80

   * - run
     - conditions and figure
   * - whole path
     - ``model/decks/compare_chain.sp``, the circuit of ``model/decks/drive.sp``: mixers, LO gate bias, core, bocage_match and the comparator held in reset, the nominal DC carrier on I, a 2.405 GHz LO, 30 ns from the settled LO bias. The output power is the line at fLO at rfout, by correlation over the last 24 LO periods, and the supply current is the mean of the vdd current over the same window.
   * - S22
     - ``model/decks/compare_sparam.sp``, the core and bocage_match as in ``bench/sparam.sp`` at the fixed code, 81 points from 2.40 to 2.48 GHz. The figure is the worst S22 of the band.
   * - detector
     - ``model/decks/compare_detector.sp``, the core alone with its sum node at 0.5 V and its drain driven by an ideal source at VDD plus 0.46 V at 2.405 GHz. The ideal source holds the drain amplitude exactly equal on both netlists. The figure is the mean of outp - outn over the last 24 LO periods of 40 ns.
   * - detector offset
     - ``model/decks/compare_offset.sp``, 200 copies of the core at DC with the kit's mismatch on, the drain at VDD, no RF and the fixed code. The copies run five to a deck, with seeds 1 to 40, and each copy draws its own mismatch. The figures are the mean and sigma of outp - outn.

The detector runs use reltol = 1e-5. At the default of 1e-3 the detector difference read 0.9 mV from its value at 1e-5 and the two netlists 0.04 mV apart at tt, which is numerical error, not a difference between the netlists. The other runs use the default tolerances, as the benches do.

Results
-------

The figures below come from one run of the comparison bench at each corner (``signoff sim bench/extraction.toml compare --corner CORNER``, the command that ``make compare-extraction`` runs) on the extracted layout of this build, at the calibrated codes of the corners bench on channel 11: 12 (tt), 10 (ss_cold), 25 (ss_hot) and 3 (ff_cold). The limits apply to merged against flat, and signoff judges each difference row of ``bench/extraction.toml`` against them. Every difference is inside its limit at every corner.

.. list-table:: Merged and flat core at each corner's fixed code
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - code
     -
     - 12
     - 10
     - 25
     - 3
   * - output power, merged (dBm)
     -
     - -5.3746
     - -6.3575
     - -5.6472
     - -5.6766
   * - output power, flat (dBm)
     -
     - -5.3748
     - -6.3575
     - -5.6472
     - -5.6767
   * - output power, merged - flat (dB)
     - within 0.02
     - +2.2e-04
     - -4.0e-05
     - +2.2e-05
     - +6.0e-05
   * - supply current, merged (mA)
     -
     - 5.6746
     - 4.9531
     - 8.6362
     - 3.8952
   * - supply current, flat (mA)
     -
     - 5.6744
     - 4.9518
     - 8.6362
     - 3.8951
   * - supply current, merged against flat (%)
     - within 0.5
     - +3.7e-03
     - +2.7e-02
     - +1.2e-04
     - +9.9e-04
   * - worst S22, merged (dB)
     -
     - -17.9266
     - -17.1461
     - -17.2469
     - -16.4852
   * - worst S22, flat (dB)
     -
     - -17.9266
     - -17.1461
     - -17.2469
     - -16.4852
   * - worst S22, merged - flat (dB)
     - within 0.1
     - +6.1e-06
     - +1.5e-05
     - +1.3e-05
     - +3.3e-06
   * - detector difference, merged (mV)
     -
     - 50.4381
     - 70.2562
     - 50.4262
     - 47.9148
   * - detector difference, flat (mV)
     -
     - 50.4381
     - 70.2562
     - 50.4262
     - 47.9148
   * - detector difference, merged - flat (mV)
     - within 0.1
     - +4.7e-05
     - +6.8e-05
     - +6.0e-05
     - +2.8e-05
   * - offset mean, merged / flat (mV)
     -
     - -118.47 / -118.04
     - -118.33 / -117.86
     - -115.04 / -114.62
     - -119.84 / -119.44
   * - offset sigma, merged (mV)
     -
     - 2.332
     - 2.517
     - 2.446
     - 2.162
   * - offset sigma, flat (mV)
     -
     - 2.559
     - 2.756
     - 2.700
     - 2.367
   * - offset sigma, merged against flat (%)
     - within 20
     - -8.9
     - -8.7
     - -9.4
     - -8.7

The output power, supply current, S22 and detector difference agree to within numerical noise. The offset sigma of 200 samples carries about 5% statistical error on each netlist, so the difference between two independent sets of draws spreads by about 7%. The four corners reuse the same seeds, so their differences are not independent of each other. A second set of draws at tt, the same bench with seeds 41 to 80, put the merged sigma 8.9% above the flat one (2.376 against 2.182 mV) where seeds 1 to 40 put it 8.9% below, so no systematic difference shows at this sample count. The offset means differ by 0.4 mV with seeds 1 to 40 and by 0.07 mV with seeds 41 to 80, against a standard error of 0.24 mV for the difference of two means.

CPU time
--------

The script takes the CPU time of each ngspice run (user and system) from the children's resource usage. The machine was shared with other simulations, so the times vary from run to run. Five runs of the tt bench, on this layout and on earlier ones, took 14 to 19 CPU s merged and 52 to 73 CPU s flat for the whole path, a ratio of 3.0 to 4.2. A whole corner takes about 9 CPU minutes, most of it in the flat offset decks.

.. list-table:: CPU time of the whole-path runs, user and system (s)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - whole path, flat / merged
     - 68.1 / 17.0
     - 63.5 / 17.4
     - 57.9 / 16.4
     - 61.5 / 19.2
   * - whole path, flat over merged
     - 4.00
     - 3.66
     - 3.54
     - 3.21

The cost of a deck of flat cores grows much faster than its number of copies. At tt, 25 flat copies in one deck took 172 s against 6.5 s for five, so the offset decks hold five copies each.
