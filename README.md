# bocage-tx

bocage-tx is a 2.4 GHz IEEE 802.15.4 transmit front end for SKY130. Two passive NMOS switch quads upconvert the I and Q baseband and sum at the gate of a cascode driver, whose bias comes from a 5-bit current DAC. At start-up a successive-approximation search sets the DAC code so that the drain swing, seen by a diode-connected envelope detector, equals a reference translated by a matched replica detector. The output then sits at -6 dBm into 50 ohm from 1.62 to 1.98 V and from -40 to 105 C, because the loop measures what it controls.

```
 BBIP/BBIN ──► I quad ──┐            VDD
 BBQP/BBQN ──► Q quad ──┤ sum          │ Ld (Q 8, lumped)
 LO0..LO270 ► LO bias ──┘   │          │
                            ├─ Cc ──► driver ──● drain ── low-pass L-C (Q 40) ► RFOUT 50 ohm
                            │          ▲       │
                          Cac (out- to AC gnd) │ mirror     ├─► envelope detector ─┐
                                   DAC (5 b) ──┘            │   replica detector ──┤ (DET_BIAS, DET_REF)
                                       ▲                    │                      ▼
                               CODE[4:0]          CLK ──► clock buffer ──► StrongARM + SR latch ─► CMP
                                       │                     └──► CLK_LOGIC (delayed)        │
                                       └──────── bocage_cal (SystemVerilog, d_cosim) ◄───────┘ EN, RST_N, DONE
```

## Results

The driver, the DAC and both detectors form the drawn core, bocage_core, which `layout/bocage_core.tcl` draws from the kit's device generators (picture in `doc/layout.png`, made by `layout/render.py`). Its KLayout and Magic DRC are clean, LVS matches (159 devices, 14 ports) and it measures 325.0 by 103.1 um. The whole-circuit, mismatch, sparam and model benches simulate the extracted core, and fail without it. The envdet and trip benches use the detector and comparator schematics, because the extracted core would make them about nine times slower. The datasheet, `doc/datasheet.rst`, lists every figure with its conditions.

The figures below come from the `signoff run` of both configurations in one clean-clone `.ci/run` of this tree, and the source of each row is given. signoff's own table labels the bocage_tx rows "schematic" because that configuration is of kind models, while every run of the typical, corners, mismatch, sparam and model benches holds the extracted core. Model rows come from the model fitted at that corner (`doc/model.rst`).

| row | limit | source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| output power after calibration (dBm) | -7.5 to -4.5 | extracted | -5.70 | -6.28 | -5.73 | -5.50 |
| design target on calibrated power (dBm) | -6.9 to -5.1 | extracted | -5.70 | -6.28 | -5.73 | -5.50 |
| output power at mid code before calibration (dBm) | reported | extracted | -5.30 | -5.33 | -7.27 | -3.78 |
| calibrated code | 1 to 30 | extracted | 14 | 11 | 25 | 8 |
| calibration time (ns) | at most 200 | extracted | 140.3 | 141.5 | 141.3 | 139.7 |
| S22, 2.40 to 2.48 GHz, codes 0 and 31 (dB) | at most -8 | extracted | -18.8 | -17.2 | -17.7 | -14.9 |
| S22 with 50 fF more / less on the drain (dB) | reported | extracted | -13.4 / -12.9 | -11.6 / -15.2 | -11.4 / -14.4 | -13.9 / -11.7 |
| stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.00003 | 1.00003 | 1.00003 | 1.00003 |
| peak device voltage over the whole run (V) | at most 1.98 | extracted | 1.81 | 1.69 | 1.61 | 1.96 |
| supply current at power-up, peak / settled (mA) | reported | extracted | 11.1 / 6.6 | 8.0 / 6.4 | 9.7 / 6.4 | 12.8 / 7.0 |
| detector residual at the strobe (mV) | at most 1 | schematic | 0.33 | 0.60 | 0.91 | 0.11 |
| LO ripple at the comparator input (dB) | at most 0.1 | schematic | 0.051 | 0.030 | 0.029 | 0.091 |
| trip at rfout from the comparator's decisions (dBm) | reported | schematic | -5.84 | -6.48 | -5.85 | -5.76 |
| trip spread over 20 samples, sigma (dB) | at most 0.1 | schematic | 0.102 | 0.112 | | |
| output 1 dB compression at the calibrated code (dBm) | at least -4 | model | +2.53 | -0.91 | +1.31 | +3.75 |
| OIP3 at the calibrated code, worse product (dBm) | at least +4 (+7 stretch) | model | +9.83 | +6.70 | +8.80 | +10.84 |
| model minus transistors, calibrated power (dB) | -0.5 to 0.5 | model, extracted | -0.039 | -0.003 | +0.101 | -0.057 |
| calibrated code, model / transistors | reported | model, extracted | 14 / 14 | 11 / 11 | 26 / 25 | 8 / 8 |
| calibrated power at a 3-sigma offset, low / high (dBm) | -7.5 to -4.5 | model | -5.96 / -5.28 | -6.82 / -5.79 | -6.14 / -5.26 | -5.83 / -5.03 |
| offset sigma at the output (dB) | reported | model | 0.136 | 0.147 | 0.142 | 0.121 |
| output noise floor, an estimate from .noise (dBm/Hz) | reported | model | -156.1 | -156.9 | -153.7 | -158.0 |
| wanted tone after calibration, typical bench (dBm) | -7.5 to -4.5 | extracted | -5.66 | | | |
| supply power at the calibrated code (mW) | at most 16 | extracted | 10.9 | | | |
| LO leakage, worst of 20 mismatch samples, mixers and driver at code 13 (dBc) | at least 25 (30 stretch) | extracted | 56.0 | | | |
| calibration logic, failed checks of 8538 / unknown output bits after reset | 0 / 0 | RTL | 0 / 0 | | | |
| bocage_cal routed, violations / setup slack / hold slack (ns) | 0 / at least 0 / at least 0 | sky130hd | 0 / 0.119 / 0.328 | | | |

The typical bench calibrates on the 5 MHz tone to code 14, the same code as the corners bench on the DC carrier at tt. Its spectrum lines at tt are -5.66 dBm wanted, -95.6 dBm image, -98.5 dBm LO and -58.1 dBm at fLO - 3 fBB. The image and LO lines lie near the run's numerical floor: changing only the matrix solver, from ngspice's sparse solver to KLU, moved them from -98.1 and -99.2 dBm, while every other line moved by at most 0.03 dB. The four-phase mixer's LO-harmonic products are the largest spurs: -28.7 dBm at 3 fLO - fBB and -41.3 dBm at 5 fLO + fBB, against -36.9 dBm and -52.2 dBm at the second and third harmonics of the wanted line. Over the 20 fixed-seed mismatch samples of the mismatch bench, LO leakage spreads from 56.0 to 71.7 dBc.

The trip spread is unmet at tt and ss_cold (0.30 and 0.34 dB 3-sigma, sigma 0.102 and 0.112 dB against 0.1 dB) after three recorded attempts (`doc/failures.rst`), and stands in `signoff/pending`. The model's own offset runs at each corner, on the extracted core, put the calibrated power at a 3-sigma offset between -6.82 and -5.03 dBm, inside the -7.5 to -4.5 dBm window. The trip at ss_cold sits about 0.6 dB below the other corners, which comes from the detector's transfer at -40 C and 1.62 V, not from the comparator. The range crossings are in `doc/crossings.rst`.

The model bench fits the model at each corner from short runs on the extracted core and runs the same search as the logic. It calibrates once on transistors to compare. One code at the calibrated code, the trip and the fit add up to at most 0.38 dB against the 0.5 dB agreement row (`doc/model.rst`). Its OIP3 is the cubic of one two-tone run at the operating level, fitted to the worse of the two third-order products, because the lower product lies 6 to 22 dB above the upper one. The OIP3 stretch row (+7 dBm) is missed at ss_cold (+6.70 dBm) and listed in `signoff/pending`. The transistor sweeps below show that the third-order products do not grow with a slope of 3 below compression, so an intercept extrapolated from low levels differs from it.

The calibration logic's bench (Verilator 5.046) runs every target code over a range of detector offsets, CMP stuck low and high, EN dropped and RST_N asserted in mid-search, in 318 searches and 8538 checks. The reset test (Icarus Verilog 13.0) checks for unknown outputs after reset in 34 checks. The stock OpenROAD flow places and routes bocage_cal for sky130hd at 40 MHz with the clk_logic delay and the comparator's decision delay in its constraints (`flow/bocage_cal.sdc`).

`make sweep-linearity` records transistor compression and two-tone sweeps at the calibrated code at tt and at ss_cold, the corner with the least headroom, on the extracted core. It runs outside CI, and its records are in `doc/linearity` (made by `model/sweep.py` and `model/plot_sweeps.py`).

| sweep figure (transistors, extracted core) | tt, code 14 | ss_cold, code 11 | model, tt / ss_cold |
|---|---|---|---|
| output 1 dB compression (dBm) | +3.05 | -0.28 | +2.53 / -0.91 |
| third-order slope between neighbouring levels, -26 to +2 dB | 1.9 to 2.5 | 2.2 to 2.4 | 3 by its cubic |
| intercept at the model's two-tone level, each tone -6 dB (dBm) | +9.57 | +6.11 | +9.83 / +6.70 |
| intercept at the lowest level, each tone -26 dB (dBm) | +1.04 | -1.57 | |

The compression figures lie 0.5 and 0.6 dB above the model's, so the model's compression row is the more cautious. The sweeps find no three levels with a slope of 3, so they record a failure and give no extrapolated intercept (`doc/linearity/failed_tt.txt` and `failed_ss_cold.txt`, listed in `signoff/pending`). At the model's two-tone level the sweeps read the same products as the model's run within 0.1 dB.

### Run time

Three clean-clone `.ci/run`s of these benches, with every bocage_tx simulation on the KLU solver, took 24.3 minutes on 8 cores and 159 CPU minutes, 30.9 minutes and 202 CPU minutes an hour later, and 41.1 minutes and 270 CPU minutes an hour after that, each with the same figures (the model's .noise run, which KLU cannot do, on the sparse solver). The bocage_tx benches took 19.2 minutes and its three planted faults 4.1 minutes, because the compression fault reruns the model bench at ss_cold. Inside the first, with every core busy, the typical run took 16 minutes, a corners run 11.6 to 14.5 minutes, a mismatch sample 1.4 to 1.9 minutes, the model bench 6.6 to 7.6 minutes a corner (two ngspice processes, the shortened transistor calibration being the longest), a trip run 23 to 37 seconds, an envdet run about 1 minute, the flow 1.8 minutes, the logic benches 11 seconds and a sparam run 3 to 4 seconds. The machine's speed varies: the same benches on the default solver took 28.5 minutes in one clean-clone run and 37.2 minutes in the next, In the slowest of the KLU runs the typical run took 29 minutes and a corners run up to 24 minutes, so the typical run has a 60-minute limit and the corners and model benches 45 minutes, above signoff's default of 30 for one run. The 30-minute aim for the whole of CI is met only in this machine's faster hours.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make all      # Python environment and the co-simulation library
make check    # measurement tests, layout, signoff run on every configuration in signoff/, and the pending list
```

`make typical`, `make corners` (both channels), `make mismatch`, `make envdet` and `make sparam` run single benches and print their figures. `make model` fits the model at every corner and prints it beside the transistors. `make logic` runs the calibration logic's bench and reset test, and `make flow` places and routes bocage_cal with the stock OpenROAD flow. `make layout` draws the core into build/layout, `make extract` extracts it and merges its parallel fingers (`layout/merge_fingers.py`, into build/merged, the netlist every bench simulates), `make compare-extraction` runs the merged netlist against Magic's flat one outside CI (`doc/extraction.rst`), `make layout-png` renders doc/layout.png and `make crossings` runs the range crossings. `make sweep-linearity` runs the transistor linearity sweeps (about 30 CPU minutes a corner) and `make datasheet-plots` draws the datasheet's curves from the last signoff run.

You also need Magic, Netgen and KLayout for the layout and its checks, Icarus Verilog for the reset test, and the OpenROAD flow scripts under `$FLOW_HOME` with Yosys (slang front end) for the flow.

## Pins

| pin | direction | level |
|---|---|---|
| bbip bbin bbqp bbqn | in | baseband, 0.50 V common mode, each line driven through 50 ohm |
| lo0 lo90 lo180 lo270 | in | four-phase 25% duty LO, 0 to VDD, 25 ps edges, each through 50 ohm |
| rfout | out | 50 ohm RF output |
| clk | in | 40 MHz, 0 to VDD, 100 ps edges, through 50 ohm |
| d0 to d4 | in | bias code from bocage_cal, CMOS levels |
| cmp | out | comparator decision, high when the drain swing is above the reference |
| clk_logic | out | clk delayed 1.5 to 4 ns by the clock buffer, clocks bocage_cal |
| iref | in | 10 uA sunk by the chip's reference |
| det_bias det_ref | in | detector reference pair, DC through 1 kohm each (1.1 V and 1.237 V in every bench) |
| vdd vss | supply | 1.62 to 1.98 V |

## Calibration

bocage_cal runs on clk_logic. RST_N low sets the mid code 16 and clears DONE. When EN is sampled high, the first trial is code 16, and each following clk_logic edge reads CMP for the current trial bit (CMP high clears it) and sets the next lower bit. DONE rises with the final code five clk_logic edges after EN was sampled, about 140 ns after EN at every corner. EN falling aborts a search and restores code 16.

Two conditions must hold for a valid search:

- The LO and a constant-envelope baseband at nominal level must run for at least 80 ns before EN rises and stay until DONE. A search without a carrier sees no drain swing, keeps every bit and ends at code 31.
- EN and the release of RST_N must be launched on the falling CLK edge, half a period away from the clk_logic edges that sample them. bocage_cal has no synchroniser.

The typical bench and the model's shortened calibration start the LO gate bias and the summing node at their settled voltages, so they raise EN at 1 ns. This shortens the runs and is not a way to operate the product. The corners bench follows the full sequence from the supply ramp.
