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

All figures below come from the schematic (transistors with junction areas and estimated wire loads, logic in the loop through d_cosim) in one `signoff run signoff/bocage_tx.toml`. Nothing is drawn or extracted yet, and the model is not built, so the model rows have no figure.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| output power after calibration (dBm) | -7.5 to -4.5 | -5.14 | -6.58 | -4.92 | -5.23 |
| output power at mid code before calibration (dBm) | reported | -4.49 | -4.50 | -6.51 | -3.23 |
| calibrated code | 1 to 30 | 13 | 7 | 24 | 7 |
| calibration time (ns) | at most 200 | 140.2 | 141.3 | 141.3 | 139.5 |
| S22, 2.40 to 2.48 GHz, codes 0 and 31 (dB) | at most -8 | -19.9 | -16.8 | -17.1 | -16.5 |
| stability factor mu, 0.1 to 10 GHz | at least 1 | 1.00003 | 1.00003 | 1.00003 | 1.00003 |
| peak device voltage at the calibrated level (V) | at most 1.98 | 1.60 | 1.52 | 1.63 | 1.62 |
| detector residual at the strobe (mV) | at most 1 | 0.25 | 0.49 | 0.70 | 0.09 |
| wanted tone after calibration, typical bench (dBm) | -7.5 to -4.5 | -5.12 | | | |
| supply power at the calibrated code (mW) | at most 16 | 10.4 | | | |
| LO leakage, worst of 20 mismatch samples (dBc) | at least 25 (30 stretch) | 56.0 | | | |

The typical bench calibrates on the 5 MHz tone to code 13, the same code as the corners bench on the DC carrier at tt. Its spectrum lines at tt are -5.12 dBm wanted, -108.5 dBm image, -109.1 dBm LO, -57.6 dBm at fLO - 3 fBB, and -35.6 dBm and -54.6 dBm at the second and third harmonics of the wanted line. mu is 1.00003 at 0.1 GHz, where the output network is nearly open, and at least 1.031 from 1.5 GHz up (codes 0 and 31 at tt, from the records of `signoff sim signoff/bocage_tx.toml sparam --corner tt`). The 20 mismatch samples spread from 56.0 to 71.1 dBc of LO leakage, against 67.7 dBc without mismatch (`--samples 0`).

Output 1 dB compression, OIP3 and the model's agreement with the transistors are open, as are the logic bench, the reset test and the flow. `signoff/pending` lists them with every other part not built yet.

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make all      # Python environment and the co-simulation library
make check    # measurement tests, signoff run on signoff/bocage_tx.toml, and the pending list
```

`make typical`, `make corners`, `make mismatch`, `make envdet` and `make sparam` run single benches and print their figures.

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
| det_bias det_ref | in | detector reference pair, DC through 1 kohm each (1.30 V and 1.475 V in every bench) |
| vdd vss | supply | 1.62 to 1.98 V |

## Calibration

bocage_cal runs on clk_logic. RST_N low sets the mid code 16 and clears DONE. When EN is sampled high, the first trial is code 16, and each following clk_logic edge reads CMP for the current trial bit (CMP high clears it) and sets the next lower bit. DONE rises with the final code five clk_logic edges after EN was sampled, about 140 ns after EN at every corner. EN falling aborts a search and restores code 16.

Two conditions must hold for a valid search:

- The LO and a constant-envelope baseband at nominal level must run for at least 80 ns before EN rises and stay until DONE. A search without a carrier sees no drain swing, keeps every bit and ends at code 31.
- EN and the release of RST_N must be launched on the falling CLK edge, half a period away from the clk_logic edges that sample them. bocage_cal has no synchroniser.
