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

RESULTS_TABLE

## Set-up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with Verilator, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make all      # Python environment and the co-simulation library
make check    # measurement tests, signoff run on signoff/bocage_tx.toml, and the pending list
```

`make typical`, `make corners`, `make mismatch`, `make envdet` and `make sparam` run single benches and print their figures.
