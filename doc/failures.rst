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

Power-up overstress of the cascode
----------------------------------

In a copy of the corners bench at ff_cold on the first cut, the driver's bias node reached 1.946 V, the cascode's Vds 2.392 V and the supply current 25 mA (averaged over five LO periods) during the 5 ns supply ramp. The cascode gate bypass went to vss alone, so the gate took about 30 ns to rise through its 7.4 kohm divider. Until it did, the reference cascode was off and the DAC current pulled the bias node toward vdd. The bypass is now split six to one between vdd and vss, the divider's own ratio, so the cascode gate follows the ramp. The bias node now peaks at 0.85 V and the cascode Vds at 1.91 V at ff_cold.

The supply current still peaks at 1.7 to 1.9 times its settled value for 5 to 10 ns after the ramp. The benches' ideal 10 uA reference sink holds iref at about -0.9 V while vdd is 0, and the reference diode takes 10 to 15 ns to recover. A start-up capacitor from vdd to iref made the tail slower and was not kept. No device exceeds 1.98 V during this time.

Bit driver overshoot
--------------------

In a DAC-alone deck at ff_cold with 150 ps code edges, the minimum bit-driver inverters overshot their rails by 13 to 93 mV (2.073 V and -42 mV). Miller coupling in both inverters and the switch sources jumping in the break-before-make gap were the causes. With a 1.98 V supply no overshoot is allowed, so the inverters now run from local rails about 50 mV inside vdd and vss, held by 10 um MIMs. The worst bit-driver device is 1.968 V in the corners bench at ff_cold.

DAC current of split unit devices
---------------------------------

Splitting the DAC's sources into one mirror and cascode pair per unit, as drawn, first raised the current at code 31 from 206.6 to 219.5 uA at tt, because the reference was still one nf=2 device. The kit's pfet model gives an nf=2 device with shared diffusion about 10% less current per finger than an nf=1 device. The reference is now two separate fingers in the schematic and in the layout, and the schematic and the extracted DAC then agree (199.03 uA at code 31). Against the first cut the drawn DAC delivers 3.7% less at tt, 11% less at ss and -40 C and 7% more at ss and 105 C, so the calibrated codes move.

Drain capacitance of the drawn driver
-------------------------------------

The extracted driver carries 85 fF on the drain against the 25 fF estimate, and 156 fF on the node between the devices against 10 fF. The cause is the generated finger stripes themselves: neighbouring drain and source stripes of the 96-finger cascode couple about 0.6 fF each, and the total stripe edge is twice the device width whatever the finger count. With the extracted driver and DAC, S22 at tt moved from -19.9 dB to -16.3 dB. The output tank is re-centred on the extracted drain.

Standard pfet input pair of the comparator
------------------------------------------

The first pfet-input StrongARM used pfet_01v8 devices. At a detector common mode 1.0 V (tt) and 0.82 V (ss_cold) below vdd they carried 3.8 uA and 4 nA, so regeneration took about 10 ns and CMP flipped in mid-cycle. The input pair, latch pfets and kickback dummies are now pfet_01v8_lvt, whose minimum length is 0.35 um (an l=0.15 lvt device has no model).

Detector settling with the larger diode
---------------------------------------

With the larger lvt diode and a 20 uA sink, the envdet bench left 5.5 to 7.4 mV at the strobe after a trial step at tt. The input node's DC restore through 2.6 kohm plus the bench's 1 kohm was too slow. The feed resistor is now 0.69 by 1 um, the sinks carry 60 uA and the hold cap is 0.18 pF, which brought the residual to 0.99 mV at tt.
