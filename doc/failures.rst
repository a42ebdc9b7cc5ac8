Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

Detector tail at the strobe
---------------------------

The first envelope detector (10 uA per side, 0.4 pF hold, 5 kohm bias resistor, one 20 kohm filter section) left 11.9 mV between the value at the strobe and the settled value after a 3 dB trial step (``signoff sim signoff/bocage_tx.toml envdet --corner tt``, schematic). Two causes were found. The narrow nfet_01v8 diode ran in strong inversion at its current peaks, so its incremental conductance was several times lower than the weak-inversion figure and the hold node settled with a time constant near 8 ns. The 5 kohm resistor that restores the diode's mean current formed a second slow loop with the input divider, which still left 1.6 mV at ss_hot after the diode was fixed.

The fix is a 16 um nfet_01v8_lvt diode, 40 uA per side into 128 fF, and a 2.6 kohm bias resistor. The ripple this leaves on the hold node is taken out by two 5 kohm RC sections ahead of the comparator. The residual is now 0.14 mV at tt and 0.56 mV at ss_hot.
