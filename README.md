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

The driver, the DAC and both detectors form the drawn core, bocage_core, which `layout/bocage_core.tcl` draws from the kit's device generators (picture in `doc/layout.png`, made by `layout/render.py`). Its KLayout and Magic DRC are clean, LVS matches (159 devices, 14 ports) and it measures 342.4 by 116.2 um. `make extract` merges the parallel fingers of Magic's flat netlist (472 MOS instances, 82 of them shorted dummies) into 120 instances with `layout/merge_fingers.py`, and every bench that holds the core simulates that netlist, which signoff's LVS and capacitance checks judge. The whole-circuit, mismatch, sparam and model benches simulate the extracted core, and fail without it. The envdet and trip benches use the detector and comparator schematics. The datasheet, `doc/datasheet.rst`, lists every figure with its conditions.

The output network is lumped: Ld (4 nH, Q 8) feeds the drain, a low-pass L section (1.32 pF at the drain, 8.5 nH in series, Q 40) and a 3 pF DC block match it to 50 ohm, and a series L-C trap at rfout (3 nH and 354 fF, resonant at 4.885 GHz) takes the second harmonic down. The corners deck runs on channel 11 (2.405 GHz, bench `corners`) and on channel 26 (2.480 GHz, bench `channel26`).

The figures below come from the `signoff run` of both configurations in the last clean-clone `.ci/run` of this tree, and the source of each row is given. signoff's own table labels the bocage_tx rows "schematic" because that configuration is of kind models, while every run of the typical, corners, channel26, mismatch, sparam and model benches holds the extracted core. Model rows come from the model fitted at that corner (`doc/model.rst`).

| row | limit | source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| output power after calibration, 2.405 GHz (dBm) | -7.5 to -4.5 | extracted | -5.52 | -6.00 | -5.49 | -5.80 |
| output power after calibration, 2.480 GHz (dBm) | -7.5 to -4.5 | extracted | -5.82 | -6.38 | -5.90 | -6.00 |
| design target on calibrated power, both channels (dBm) | -6.9 to -5.1 | extracted | met | met | met | met |
| output power at mid code before calibration, 2.405 GHz (dBm) | reported | extracted | -4.62 | -5.30 | -7.46 | -2.09 |
| calibrated code, 2.405 / 2.480 GHz | 1 to 30 (ss_hot 28 at most) | extracted | 12 / 12 | 12 / 12 | 28 / 28 | 3 / 3 |
| calibration time, 2.405 GHz (ns) | at most 200 | extracted | 140.2 | 141.5 | 141.2 | 139.5 |
| second harmonic, 2.405 / 2.480 GHz (dBm) | at most -45 | extracted | -70.1 / -69.4 | -74.5 / -73.5 | -87.4 / -85.5 | -64.1 / -63.2 |
| third harmonic with the 3 fLO product, 2.405 / 2.480 GHz (dBm) | at most -45 | extracted | -53.9 / -54.5 | -54.1 / -54.6 | -53.3 / -53.8 | -54.0 / -54.7 |
| S22, 2.40 to 2.48 GHz, codes 0 and 31 (dB) | at most -8 | extracted | -17.0 | -16.4 | -16.1 | -16.7 |
| S22 with 50 fF more / less on the drain (dB) | at most -12 | extracted | -13.7 / -13.5 | -12.5 / -14.9 | -12.4 / -14.1 | -14.9 / -13.0 |
| stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.0014 | 1.0014 | 1.0014 | 1.0014 |
| peak device voltage over the whole run (V) | at most 1.98 | extracted | 1.81 | 1.70 | 1.64 | 1.96 |
| supply current at power-up, peak / settled (mA) | reported | extracted | 11.2 / 6.7 | 7.9 / 6.4 | 9.6 / 6.5 | 13.0 / 7.2 |
| detector residual at the strobe, detector and comparator alone on an ideal drain-amplitude step the size of the 16 to 8 code step (mV) | at most 1 | schematic | 0.40 | 0.57 | 0.91 | 0.18 |
| LO ripple at the comparator input (dB) | at most 0.1 | schematic | 0.043 | 0.025 | 0.024 | 0.078 |
| trip at rfout from the comparator's decisions (dBm) | reported | schematic | -6.05 | -6.66 | -6.00 | -6.00 |
| preamplifier output common mode at the trip (V) | 0.35 to 0.55 | schematic | 0.444 | 0.500 | 0.532 | 0.360 |
| preamplifier tail Vsd at the trip (V) | reported | schematic | 0.62 | 0.34 | 0.50 | 0.76 |
| trip spread over 20 samples, sigma (dB) | at most 0.1 | schematic | 0.106 | 0.113 | | |
| output 1 dB compression at the calibrated code (dBm) | at least -4 | model | +2.56 | -2.28 | +0.53 | +5.98 |
| OIP3 at the calibrated code, worse product (dBm) | at least +4 (+7 stretch) | model | +9.97 | +6.18 | +8.74 | +13.04 |
| model minus transistors, calibrated power (dB) | -0.5 to 0.5 | model, extracted | -0.067 | -0.330 | -0.134 | +0.341 |
| calibrated code, model / transistors | reported | model, extracted | 12 / 12 | 11 / 12 | 27 / 28 | 4 / 3 |
| calibrated power at a 3-sigma offset, low / high (dBm) | -7.5 to -4.5 | model | -5.83 / -5.56 | -6.57 / -6.29 | -5.87 / -5.49 | -5.88 / -5.45 |
| offset sigma at the output (dB) | reported | model | 0.057 | 0.055 | 0.061 | 0.057 |
| output noise floor, an estimate from .noise (dBm/Hz) | reported | model | -156.4 | -157.0 | -153.7 | -158.8 |
| wanted tone after calibration, typical bench (dBm) | -7.5 to -4.5 | extracted | -5.51 | | | |
| products of the tone at 2(fLO + fBB) / 3(fLO + fBB) / 3 fLO - fBB / 5 fLO + fBB (dBm) | at most -45 | extracted | -73.0 / -80.4 / -53.6 / -93.8 | | | |
| supply power at the calibrated code (mW) | at most 16 | extracted | 10.2 | | | |
| LO leakage, worst of 20 mismatch samples, mixers and driver at code 12 (dBc) | at least 25 (30 stretch) | extracted | 48.7 | | | |
| calibration logic, failed checks of 8538 / unknown output bits after reset | 0 / 0 | RTL | 0 / 0 | | | |
| bocage_cal routed, violations / setup slack / hold slack (ns) | 0 / at least 0 / at least 0 | sky130hd | 0 / 0.117 / 0.331 | | | |

The typical bench calibrates on the 5 MHz tone to code 12, the corners bench's code at tt. Its spectrum lines at tt are -5.51 dBm wanted, -80.3 dBm image, -79.4 dBm LO and -58.1 dBm at fLO - 3 fBB. The image and LO lines read about 25 dB higher than in the build before (-105.4 and -108.3 dBm, which lay at the run's numerical floor), and the cause was not isolated. The quad's third LO-harmonic product at 3 fLO - fBB is the largest spur at -53.6 dBm. Over the 20 fixed-seed mismatch samples of the mismatch bench, LO leakage spreads from 48.7 to 54.3 dBc at code 12. That window still holds the wanted tone's settling (design review G1).

The detector residual row holds for the detector and comparator alone on an ideal drain-amplitude step. In the whole circuit the DAC and driver have not settled at the strobe, and the residual there exceeds 1 mV.

The low-pass section holds S22 with 50 fF either way only with a tank of about twice the capacitance, and it costs 1.2 dB of output per drain current against the high-pass match. Cc was grown from 0.57 to 1.8 pF to restore it (`doc/failures.rst`). ff_cold calibrates to code 3, where a code is about 0.4 dB. Every corner's calibrated power lies between -6.38 and -5.49 dBm on both channels, inside the -6.9 to -5.1 dBm design target. The detector's standard nfet diodes put the trip at ss_hot about 0.3 dB higher against tt than the lvt diodes did, so ss_hot now calibrates to code 28 on both channels, the most that rows `code_reserve` and `code_reserve_ch26` allow. With the reference 6 mV lower, ss_cold fell below -6.9 dBm on channel 26 while ss_hot stayed at code 28, so the reference is 1.396 V.

The comparator's preamplifier now takes its 10 uA tail from the chip's reference, and its outputs sit at 0.36 to 0.53 V over the corners (row `preamp_cm`, 0.35 to 0.55 V). The detectors use standard nfet diodes behind 250 ohm feeds at about 31 uA per side, which brings the pair's offset to 1.01 mV at DC over 200 copies and 1.30 mV at the trip over 20 samples at tt. The trip spread fell from 0.133 and 0.150 dB to 0.106 and 0.113 dB sigma at tt and ss_cold, and is still unmet against 0.1 dB (`signoff/pending`). The residual row bounds the preamplifier pair, whose inversion charge drags the replica's output at every trial step, so the comparator stays at about 1.2 to 1.5 mV, and three attempts are recorded in `doc/failures.rst`. The model's own offset runs read about half the trip bench's spread (0.055 to 0.061 dB) and put the calibrated power at a 3-sigma offset between -6.57 and -5.45 dBm. That figure is optimistic by the same ratio and is listed in `signoff/pending`. The range crossings in `doc/crossings.rst` were run on the high-pass build and have not been run again on this one.

The model bench fits the model at each corner from short runs on the extracted core and runs the same search as the logic. It calibrates once on transistors to compare, and its transistor run now lands on the corners bench's code at every corner. The model agrees within 0.34 dB, one code away at ss_cold, ss_hot and ff_cold (`doc/model.rst`). Its compression staircase reaches +12 dB above the nominal carrier, because at ff_cold the gain still rises at +9 dB. Its OIP3 is the cubic of one two-tone run at the operating level, fitted to the worse of the two third-order products. The OIP3 stretch row (+7 dBm) is missed at ss_cold (+6.18 dBm) and listed in `signoff/pending`.

The calibration logic's bench (Verilator 5.046) runs every target code over a range of detector offsets, CMP stuck low and high, EN dropped and RST_N asserted in mid-search, in 318 searches and 8538 checks. The reset test (Icarus Verilog 13.0) checks for unknown outputs after reset in 34 checks. The stock OpenROAD flow places and routes bocage_cal for sky130hd at 40 MHz with the clk_logic delay and the comparator's decision delay in its constraints (`flow/bocage_cal.sdc`).

`make sweep-linearity` records transistor compression and two-tone sweeps at the calibrated code at tt and at ss_cold on the extracted core, outside CI, in `doc/linearity`. The uneven, slope-2 third-order products of the build before came from the main detector's conduction on the drain, not from settling (`doc/failures.rst`). With the detector at about 31 uA per side and a 32 ns settle, the sweeps of this build find the worse product growing with a slope of 2.96 at tt and 3.11 at ss_cold over three levels, and extrapolated intercepts of +9.06 and +5.33 dBm. The better product still lies 6 to 12 dB below the worse one and grows more slowly, so the detector still shapes it.

### Run time

The clean-clone `.ci/run` that gave the figures above took 10.8 minutes on 8 cores and 59.9 CPU minutes, and a second one on the final tree, with the same figures, 10.2 minutes and 58.5 CPU minutes (user and system time of the whole run, package installation, pytest, layout, flow and both configurations with their planted faults included), within the 30-minute and 100 CPU-minute aims. The build before took 16.3 to 17.5 minutes and 93.1 to 94.5 CPU minutes in its two clean-clone runs. The machine's speed varies by up to 70% from hour to hour, so the same run can take more.

Each bench was also run once at tt with `signoff sim` (CPU time of the command and its ngspice runs), on the merged netlist and, with `-D netlist=extracted`, on Magic's flat one, with the same figures. `doc/extraction.rst` holds the open-loop comparison of the two netlists at every corner.

| bench at tt | flat netlist (CPU s) | merged netlist (CPU s) | ratio |
|---|---|---|---|
| typical | 857 | 224 | 3.8 |
| corners, one channel | 720 | 196 | 3.7 |
| model | 658 | 212 | 3.1 |
| mismatch, 2 samples | 196 | 54 | 3.6 |
| sparam | 8.7 | 4.8 | 1.8 |

The trip and envdet benches hold the detector and comparator schematics, so the merge leaves them as they were: a trip run takes about 32 CPU seconds and the bench runs 44 of them, and an envdet run about a minute.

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
| bbip bbin bbqp bbqn | in | baseband, 0.50 V common mode, each line driven through 50 ohm. With lo90 a quarter LO period after lo0, I = cos and Q = -sin (bbqp - bbqn) put the wanted line at fLO + fBB |
| lo0 lo90 lo180 lo270 | in | four-phase 25% duty LO, 0 to VDD, 25 ps edges, each through 50 ohm |
| rfout | out | 50 ohm RF output |
| clk | in | 40 MHz, 0 to VDD, 100 ps edges, through 50 ohm |
| d0 to d4 | in | bias code from bocage_cal, CMOS levels |
| cmp | out | comparator decision, high when the drain swing is above the reference |
| clk_logic | out | clk delayed 1.5 to 4 ns by the clock buffer, clocks bocage_cal |
| iref | in | 10 uA sunk by the chip's reference |
| det_bias det_ref | in | detector reference pair, DC through 1 kohm each (1.25 V and 1.396 V in every bench) |
| vdd vss | supply | 1.62 to 1.98 V |

## Calibration

bocage_cal runs on clk_logic. RST_N low sets the mid code 16 and clears DONE. When EN is sampled high, the first trial is code 16, and each following clk_logic edge reads CMP for the current trial bit (CMP high clears it) and sets the next lower bit. DONE rises with the final code five clk_logic edges after EN was sampled, about 140 ns after EN at every corner. EN falling aborts a search and restores code 16.

Two conditions must hold for a valid search:

- The LO and a constant-envelope baseband at nominal level must run for at least 80 ns before EN rises and stay until DONE. A search without a carrier sees no drain swing, keeps every bit and ends at code 31.
- EN and the release of RST_N must be launched on the falling CLK edge, half a period away from the clk_logic edges that sample them. bocage_cal has no synchroniser.

The held code keeps the level only near the temperature and supply of the last calibration. Calibrate again (drop EN and raise it) whenever either has moved: with the code held, a move across the temperature range takes the output out of the -7.5 to -4.5 dBm window. Because the drain swing has not fully settled at each strobe, the search can end a code above or below the highest code whose output lies below the trip.

The typical bench and the model's shortened calibration start the LO gate bias and the summing node at their settled voltages, so they raise EN at 1 ns. This shortens the runs and is not a way to operate the product. The corners bench follows the full sequence from the supply ramp.
