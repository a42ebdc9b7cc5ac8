# bocage-tx

bocage-tx is a 2.4 GHz IEEE 802.15.4 transmit front end for SKY130. Two passive NMOS switch quads upconvert the I and Q baseband and sum at the gate of a cascode driver, whose bias comes from a 5-bit current DAC. At start-up a successive-approximation search sets the DAC code so that the drain swing, seen by a diode-connected envelope detector, equals a reference translated by a matched replica detector. The output then sits at -6 dBm into 50 ohm from 1.62 to 1.98 V and from -40 to 105 C, because the loop measures what it controls.

```
 BBIP/BBIN ──► I quad ──┐            VDD
 BBQP/BBQN ──► Q quad ──┤ sum          │ Ld (Q 8, lumped)
 LO0..LO270 ► LO bias ──┘   │          │
                            ├─ Cc ──► driver ──● drain ── L-C match (Q 40) ──► RFOUT 50 ohm
                            │          ▲       │
                          Cac (out- to AC gnd) │ mirror     ├─► envelope detector ─┐
                                   DAC (5 b) ──┘            │   replica detector ──┤ (DET_BIAS, DET_REF)
                                       ▲                    │                      ▼
                               CODE[4:0]          CLK ──► clock buffer ──► StrongARM + SR latch ─► CMP
                                       │                     └──► CLK_LOGIC (delayed)        │
                                       └──────── bocage_cal (SystemVerilog, d_cosim) ◄───────┘ EN, RST_N, DONE
```

## Results

The driver, the DAC and both detectors form the drawn core, bocage_core, which `layout/bocage_core.tcl` draws from the kit's device generators (picture in `doc/layout.png`, made by `layout/render.py`). Its KLayout and Magic DRC are clean, LVS matches (159 devices, 14 ports) and it measures 325.0 by 103.1 um. The whole-circuit, mismatch and sparam benches simulate the extracted core, and fail without it. The envdet and trip benches use the detector and comparator schematics, because the extracted core would make them about nine times slower. The figures below come from the `signoff run` of both configurations in one clean-clone `.ci/run` of this tree (16.5 minutes on 8 cores, 107 CPU minutes), and the source of each row is given. signoff's own table labels the bocage_tx rows "schematic" because that configuration is of kind models, while every run of the typical, corners, mismatch and sparam benches holds the extracted core.

| row | limit | source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| output power after calibration (dBm) | -7.5 to -4.5 | extracted | -5.69 | -6.28 | -5.73 | -5.50 |
| design target on calibrated power (dBm) | -6.9 to -5.1 | extracted | -5.69 | -6.28 | -5.73 | -5.50 |
| output power at mid code before calibration (dBm) | reported | extracted | -5.30 | -5.33 | -7.27 | -3.78 |
| calibrated code | 1 to 30 | extracted | 14 | 11 | 25 | 8 |
| calibration time (ns) | at most 200 | extracted | 140.3 | 141.5 | 141.3 | 139.7 |
| S22, 2.40 to 2.48 GHz, codes 0 and 31 (dB) | at most -8 | extracted | -18.8 | -17.2 | -17.7 | -14.9 |
| S22 with 50 fF more / less on the drain (dB) | reported | extracted | -13.4 / -12.9 | -11.6 / -15.2 | -11.4 / -14.4 | -13.9 / -11.7 |
| stability factor mu, 0.1 to 10 GHz | at least 1 | extracted | 1.00003 | 1.00003 | 1.00003 | 1.00003 |
| peak device voltage over the whole run (V) | at most 1.98 | extracted | 1.81 | 1.69 | 1.61 | 1.96 |
| supply current at power-up, peak / settled (mA) | reported | extracted | 11.1 / 6.6 | 8.1 / 6.3 | 9.7 / 6.4 | 12.8 / 7.0 |
| detector residual at the strobe (mV) | at most 1 | schematic | 0.33 | 0.60 | 0.91 | 0.11 |
| LO ripple at the comparator input (dB) | at most 0.1 | schematic | 0.051 | 0.030 | 0.029 | 0.091 |
| trip at rfout from the comparator's decisions (dBm) | reported | schematic | -5.84 | -6.48 | -5.85 | -5.76 |
| trip spread over 20 samples, sigma (dB) | at most 0.1 | schematic | 0.102 | 0.112 | | |
| wanted tone after calibration, typical bench (dBm) | -7.5 to -4.5 | extracted | -5.67 | | | |
| supply power at the calibrated code (mW) | at most 16 | extracted | 10.9 | | | |
| LO leakage, worst of 20 mismatch samples, mixers and driver at code 13 (dBc) | at least 25 (30 stretch) | extracted | 56.0 | | | |

The typical bench calibrates on the 5 MHz tone to code 14 (spectrum lines from `signoff sim signoff/bocage_tx.toml typical --corner tt` on the same extracted core, before 36 fF were added at each comparator input), the same code as the corners bench on the DC carrier at tt. Its spectrum lines at tt on the extracted core are -5.67 dBm wanted, -92.7 dBm image, -91.9 dBm LO and -58.0 dBm at fLO - 3 fBB. The four-phase mixer's LO-harmonic products are the largest spurs: -28.7 dBm at 3 fLO - fBB and -41.1 dBm at 5 fLO + fBB, against -36.9 dBm and -52.2 dBm at the second and third harmonics of the wanted line. Over the 20 fixed-seed mismatch samples of the mismatch bench on the extracted core, LO leakage spreads from 56.0 to 71.7 dBc .
The trip spread is unmet at tt and ss_cold (0.30 and 0.34 dB 3-sigma, sigma 0.102 and 0.112 dB against 0.1 dB) after three recorded attempts (`doc/failures.rst`), and stands in `signoff/pending`. The trip at ss_cold sits about 0.6 dB below the other corners, which comes from the detector's transfer at -40 C and 1.62 V, not from the comparator. The range crossings are in `doc/crossings.rst`.

The output model (compression, OIP3, the model's agreement with the transistors), the logic bench, the reset test, the flow, the linearity sweeps and the datasheet are not built yet. `signoff/pending` lists them with every other open item.

### Run time

CPU time of one run on the extracted core, from the runs above: corners about 10 minutes at each corner, typical 19 minutes, mismatch about 1.3 minutes a sample (20 samples), sparam 6 seconds. The schematic benches take about 25 seconds a trip run (4 corners and 40 samples) and 36 seconds an envdet run. One CI run took 107 CPU minutes and 16.5 minutes on 8 cores, dominated by the corners and typical benches on the extracted core.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make all      # Python environment and the co-simulation library
make check    # measurement tests, layout, signoff run on every configuration in signoff/, and the pending list
```

`make typical`, `make corners`, `make mismatch`, `make envdet` and `make sparam` run single benches and print their figures. `make layout` draws the core into build/layout, `make extract` extracts it alone, `make layout-png` renders doc/layout.png and `make crossings` runs the range crossings.

You also need Magic, Netgen and KLayout for the layout and its checks.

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
| det_bias det_ref | in | detector reference pair, DC through 1 kohm each (1.1 V and 1.304 V in every bench) |
| vdd vss | supply | 1.62 to 1.98 V |

## Calibration

bocage_cal runs on clk_logic. RST_N low sets the mid code 16 and clears DONE. When EN is sampled high, the first trial is code 16, and each following clk_logic edge reads CMP for the current trial bit (CMP high clears it) and sets the next lower bit. DONE rises with the final code five clk_logic edges after EN was sampled, about 140 ns after EN at every corner. EN falling aborts a search and restores code 16.

Two conditions must hold for a valid search:

- The LO and a constant-envelope baseband at nominal level must run for at least 80 ns before EN rises and stay until DONE. A search without a carrier sees no drain swing, keeps every bit and ends at code 31.
- EN and the release of RST_N must be launched on the falling CLK edge, half a period away from the clk_logic edges that sample them. bocage_cal has no synchroniser.
