Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

Detector tail at the strobe
---------------------------

The first envelope detector (10 uA per side, 0.4 pF hold, 5 kohm bias resistor, one 20 kohm filter section) left 11.9 mV between the value at the strobe and the settled value after a 3 dB trial step (``signoff sim signoff/bocage_tx.toml envdet --corner tt``, schematic). Two causes were found. The narrow nfet_01v8 diode ran in strong inversion at its current peaks, so its incremental conductance was several times lower than the weak-inversion figure and the hold node settled with a time constant near 8 ns. The 5 kohm resistor that restores the diode's mean current formed a second slow loop with the input divider, which still left 1.6 mV at ss_hot after the diode was fixed.

The fix is a 16 um nfet_01v8_lvt diode, 40 uA per side into 128 fF, and a 2.6 kohm bias resistor. The ripple this leaves on the hold node is taken out by two 5 kohm RC sections ahead of the comparator. The residual is now 0.14 mV at tt and 0.56 mV at ss_hot.

Detector residual with the real comparator
------------------------------------------

Once the StrongARM replaced the bench's input-stage stand-in, the envdet bench read 1.4 mV at tt and 3.0 mV at ss_hot against the 1 mV row (``signoff sim signoff/bocage_tx.toml envdet --corner ss_hot``, schematic). The comparator's input, about 110 fF, sat in parallel with the 50 fF output capacitor of the second filter section and moved that pole from about 1 ns to about 4 ns. The fix drops the 50 fF MIM, lets the comparator input serve as that capacitor, and halves both filter resistors to 2.6 kohm. The residual is then 0.25 mV at tt and 0.70 mV at ss_hot.

Timestep failure at the last code edge
--------------------------------------

The corners bench at tt stopped at 227 ns with "Timestep too small" on the bit 4 driver of the DAC, in every ``signoff run`` but not in a plain ngspice run. The difference was the start-up file that signoff writes (``set ngbehavior=hsa``), which changes how the kit's fingered devices are built. The failure came when every code bit and DONE switched at the same instant with 100 ps bridge edges. The code bridge edges are now 150 ps, which a logic cell driving the DAC's inputs also gives, and all four corners and the typical bench run through.

LO gate bias settling
---------------------

The first LO gate bias divider drew 4 uA, so its Thevenin resistance against the four coupling caps settled the switch gate bias with a 140 to 240 ns time constant after the LO started. The mid-code power at 95 ns read 0.8 dB below the same code at 290 ns at tt, and the search ran on a rising gain. The divider now draws about 36 uA and the gate feeds are 19 kohm, so the bias settles within about 16 ns. The pin table requires the LO and carrier for 80 ns before EN.

Mismatch bench measuring its own start-up
-----------------------------------------

The first mismatch bench read 40.4 to 42.6 dBc of LO leakage over its 20 samples, and 41.3 dBc with no mismatch at all (``signoff sim signoff/bocage_tx.toml mismatch --corner tt --samples 0``), while the typical bench reads 104 dBc. The LO phases started from 0 V at 0 ns, so the four coupling caps charged one after another during the 20 to 60 ns window, and the unequal gate bias of the four phases put the LO on the sum node. Each LO source now starts at its mean voltage and steps onto its pulse, so the caps start charged. The same bench then reads 67.7 dBc without mismatch and 56.0 to 71.1 dBc over the 20 samples.
