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

Trip spread from mismatch
-------------------------

The spread rows ask for the drain amplitude at the comparator's own trip to spread at most 0.3 dB 3-sigma over 20 fixed-seed samples at tt and at ss_cold. Three designs were run, each on the schematic detector and comparator.

1. First cut (nmos StrongARM at a 0.75 V common mode, 16 um lvt diodes, 180 fF over 80 fF divider). The detector pair alone spread 5.19 mV sigma at 31.4 mV/dB, 0.49 dB 3-sigma at tt, before the comparator was counted.
2. An lvt pfet StrongARM at the detector's common mode, 48 um lvt diodes with the diode's own capacitance as the divider's lower arm, one mirror diode for both sinks (``signoff sim signoff/bocage_tx.toml trip --corner tt --samples 20``). The trip spread 0.37 dB 3-sigma at tt and 0.33 dB at ss_cold. A detector-only run gave the pair 3.0 mV sigma (0.10 dB), so the comparator added about 2.2 mV. The slope stayed near 30 mV/dB, because the diode's body effect takes about 20% of it.
3. A continuous lvt pfet preamplifier (w=96 l=1) ahead of the latch, which divides the latch's offset by its gain (the same command at tt and ss_cold). The trip spread 0.108 dB sigma (0.32 dB 3-sigma) at tt and 0.117 dB sigma (0.35 dB) at ss_cold. The comparator now adds about 1.2 mV, so the detector pair alone uses the whole budget. The preamplifier's output common mode also sits at 0.16 V at tt and 0.07 V at ss_cold, far below the 0.45 V intended, so its gain is only about 4, less at ss_cold.

With 36 fF added at each comparator input (see below), the sign-off run read 0.102 dB sigma (0.30 dB 3-sigma) at tt and 0.112 dB (0.34 dB) at ss_cold. The rows stay unmet with these figures. A larger diode area would cut the pair's offset, but the diode is also the divider's lower arm and sets the load on the drain, whose capacitance the tank can hardly take. The next attempt is a longer diode (l=1) with a larger top plate, and a preamplifier bias that holds its output common mode.

Trip servo sign with the preamplifier
-------------------------------------

The first trip runs with the preamplifier placed the trip at -1.94 dB at tt, and the samples pinned at the ramp's ends (+-2.07 dB). The pfet preamplifier inverts, so the decision had the wrong sign. The latch device on xa now takes the preamplifier's other output.

Comparator device voltages on local rails
-----------------------------------------

With the latch and its inverters moved to local rails inside the supplies, the StrongARM's input pair still reached 2.02 V at ff_cold, because xa and xb were clamped to the low rail and the strobe edge kicked them 0.25 V below vss. An nfet equaliser between xa and xb replaced the clamps (1.82 V). The preamplifier pair reached 2.009 V while its tail ran from vdd, and runs from the high rail now (1.73 V). The local rails also slowed clk_logic to 4.33 ns at ss_cold, so the delay resistor went from l=58 to l=48 (1.67 to 3.76 ns over the corners).

Bit driver overshoot on the extracted DAC
-----------------------------------------

The corners bench at ff_cold on the extracted core read 1.992 V on a bit 0 driver device, against 1.968 V on the schematic, because the drawn DAC couples the code edges more strongly than the schematic's estimate. The bleed between the bit-driver rails went from 44.75 to 30 um, which moves each rail from about 60 to about 85 mV inside its supply at ff_cold.

Layout slips found by DRC and LVS
---------------------------------

Every block went through DRC and LVS in a scratch configuration before it joined the core, and these slips were found on the way. In the detector the filter resistors shared instance names with the filter caps, so the generator redrew the caps as resistors and LVS found four MIMs in place of six. In the driver the reference device's outer stripe vias were placed from the cell origin instead of the diffusion edge and shorted ibias to vss, and the two halves' mid buses were left apart. In the core, a second ``gds write`` of a cell in one Magic session dropped the rpm layer from the resistor subcells (rpm.1a), so every cell is now reloaded before it is written, and plain ``getcell`` placed the DAC by its bounding box rather than its origin. The remaining hits were spacing, notch and minimum-area errors around via stacks and MIM plates (capm.2b_a, capm.11, m3.2, m3.6, LU.2), each mended in place.

LO ripple at ff_cold in the sign-off run
----------------------------------------

The first whole ``signoff run`` of the reworked comparator read 0.106 dB of LO ripple at ff_cold against the 0.1 dB row, where the last block run had read 0.095 dB before the clk_logic delay resistor was shortened. A 36 fF MIM now sits on each comparator input and completes the detector's second filter section, which gives 0.091 dB at ff_cold (``signoff sim signoff/bocage_tx.toml envdet --corner ff_cold``). 100 fF brought the ripple to 0.070 dB but left 1.76 mV of residual at ss_hot against the 1 mV row, so the smaller value was kept. It leaves 0.91 mV at ss_hot, and both rows have little margin.

Model compression from an unsettled start
-----------------------------------------

The model bench's first compression staircase at tt read the gain at -10 dB of drive 0.46 dB above the gain at -4 dB, and the Rapp fit followed it with a knee so soft (smoothness 0.36) that OP1dB came out at -3.51 dBm, below the -4 dBm row's margin (``signoff sim signoff/bocage_tx.toml model --corner tt``, extracted core). At ss_cold the same step read 1.13 dB. The lowest step was not settled. In the operating point every mixer switch is off, so the sum node floats near 0.29 V. When the LO starts it steps to the 0.5 V baseband common mode, and through Cc this lifts the driver gate for about 10 ns. The model's decks now start the sum node and the quads' AC ground at 0.5 V, and the output settles within about 2 ns. The gain then stays within 0.1 dB from -10 dB to 0 dB of drive, and OP1dB reads +2.7 dBm at tt and -1.0 dBm at ss_cold.

Flow constraints that paired unrelated corners
----------------------------------------------

The first flow constraints gave clk_logic a source latency of 1.5 to 4 ns and CMP an input delay of 0.79 to 2.12 ns. OpenSTA launched the code outputs with the late latency and checked them against the early one, and paired the ss_cold decision delay with the ff_cold clock delay, so setup read -2.32 ns on the code outputs and -1.06 ns on CMP. Both delays come from the comparator on the same die, so they move together. flow/slack.tcl now names the corner before it reads flow/bocage_cal.sdc, and the SDC takes the clk_logic delay and the decision delay of that corner (4.0 ns with 1.86 to 2.12 ns at slow, 1.5 ns with 0.79 to 0.88 ns at fast).

Code output budget at the slow corner
-------------------------------------

With the 100 C slow library the routed logic met setup on code[4] with 0.178 ns, but the -40 C library at 1.60 V, which matches ss_cold, read -0.061 ns. code[4] came from a weak set flip-flop (1.36 ns clock to output) followed by a 0.27 ns output buffer, and the resizer does not resize flip-flops. The flow now buffers only the inputs (BUFFER_PORTS_ARGS = -inputs). Synthesis then picks a stronger flip-flop, and setup reads +0.119 ns at the slow corner.

Two-tone products lifted by start-up drift
------------------------------------------

The first ``make sweep-linearity`` run measured its two-tone lines over the first tone period after a 16 ns settle, before the model's decks started the sum node settled. The gain was still drifting, and the drift leaked into the third-order lines. Against the same runs measured from 96 to 136 ns, the lowest products read 7 dB high at tt and 13 dB high at ss_cold (-26 dB tone level). The sweep now measures over the second tone period and leaves out tone levels compressed by more than 0.5 dB. The model bench's two-tone run starts its detector where a nominal run at that code leaves it, because the tones' peak envelope equals the nominal carrier.

Even when settled, the products do not grow with a slope of 3 below compression. In the sweeps made again with the settled start, the slope between neighbouring levels is 1.9 to 2.5 at tt and 2.2 to 2.4 at ss_cold, and the intercept computed at each level from -26 to -14 dB is +1.0 to +5.1 dBm at tt and -1.6 to +2.9 dBm at ss_cold. The gain rises by about 0.1 dB from -16 to -2 dB of drive at tt, and a nonlinearity that grows with the amplitude itself, not its square, gives products with a slope of 2. Which part of the circuit gives it was not isolated. The sweeps therefore record a failure at both corners, and the model's OIP3 is the cubic of one two-tone run at the operating level (each tone 6 dB below the carrier).

Third-order products shaped by the detector's conduction
--------------------------------------------------------

On this build the sweep's two-tone lines were taken again from copies of its drive deck on the extracted core, at code 12 at tt and code 10 at ss_cold (codes fixed, not calibrated), at each level from -26 to -6 dB. With the detector on the drain, the product above the carrier grows with a slope of 1.4 to 2.3 from -18 to -6 dB, the one below with 2.5 to 3.1, and the lower product lies up to 10.0 dB (tt, -6 dB) and 9.2 dB (ss_cold, -14 dB) above the upper one. Neither settling nor the driver's bias gives this. Measured over 32 to 72 ns instead of the sweep's second tone period, the products above -90 dBm move by at most 0.3 dB at tt and 0.6 dB at ss_cold, except the upper one at ss_cold at -14 and -10 dB, which lies 9 dB below the lower one and moves by 1 to 2 dB. With the DAC's bias node held by a source at its settled value (a diagnostic copy) they move by at most 0.7 dB. A least-squares fit of each line with its own linear drift puts the tones' drift 10 to 36 dB below the products in the sweep's window from -18 dB up, and 3 to 6 dB below them only at ss_cold at -26 and -22 dB.

The cause is the main detector's conduction. Its diode is driven with 0.86 of the drain swing, far beyond its thermal voltage from -18 dB up, and charges the hold capacitor only while the envelope rises, so the current it draws at the tones is modulated unevenly over each beat period. The same runs with the detector taken off the drain, or replaced by its linear load at the tones (96 fF and 0.62 mS at tt, 102 fF and 0.68 mS at ss_cold, taken from its current in the unchanged runs), give products that grow with a slope of 2.84 to 3.13 from -18 to -10 dB. With the linear load the two products lie within 1.1 dB of each other at tt and 0.7 dB at ss_cold from -18 dB up. Against the detector taken off, the linear load moves the tones by up to 0.7 dB and the products by up to 1.2 dB and leaves them even, so the detuning does not make them uneven.

With the detector's sink current and hold capacitance scaled together in a copy of the extracted core, the worse product grows from -18 to -10 dB with a slope of 2.45 (tt) and 2.84 (ss_cold) at full size, 3.13 and 2.97 at half size (30 uA per side and 90 fF), and 3.24 and 2.90 at a quarter size. At half size the lower product lies at most 6.4 dB above the upper one, and at a quarter size at most 2.6 dB. The level intercept of the worse product at -14 dB is +8.6 dBm at tt at full size, +10.7 dBm at half size and +11.3 dBm with the linear load, while at ss_cold it stays between +5.1 and +5.5 dBm. The driver itself therefore sets the intercept at ss_cold, and the +7 dBm stretch row is not reached there by a smaller detector alone.

Below about -95 dBm the product lines follow no level law and move by up to 14 dB with reltol 1e-4 and a 1 ps step, so the sweep's -26 and -22 dB levels cannot give a slope at either corner. The intercept's window already moves up past such levels. The sweep's two-tone runs now settle for 32 ns and one tone period before the measured one, which puts the drift at least 11 dB below the products from -22 dB up. The detector now runs at about 31 uA per side instead of about 45 uA (see below), and the sweeps made again on it find slopes of 3 +- 0.3 at both corners (``doc/linearity``).

Model intercept from uneven products
------------------------------------

The model first fitted its cubic to the mean amplitude of the two third-order products. At tt it read +12.36 dBm, while the sweep at the same level read +9.57 dBm. The two products are uneven, the one below the lower tone lying 21.7 dB above the other at tt and 6 to 11 dB at the other corners, so their mean hides the worse one by up to 6 dB. The model now fits the worse product and reads +9.83, +6.70, +8.80 and +10.84 dBm at tt, ss_cold, ss_hot and ff_cold (same two-tone runs of the model bench in CI). At ss_cold this misses the +7 dBm stretch row.

Typical run against the run time limit
--------------------------------------

A clean-clone CI run ended with the bocage_tx spec check failed after 40.6 minutes, where the run before it, on the same tree, had ended SIGNOFF OPEN with only the two pending trip-spread rows failing. The part of that run's output that was kept does not name the failing item, so the cause is inferred, not read: every figure of the tree comes from fixed-seed runs, and the only run within a fifth of signoff's 30-minute limit for one run was the typical deck (355 ns of the whole circuit at up to 6 ps), which had taken 19 and then 24 minutes with every core busy. The machine's speed varies: a 40 ns cut of the typical deck ran 76 s, and an hour later 114 s, each on an idle machine. The typical deck now has a 60-minute limit and the corners deck and the model bench 45 minutes (signoff/bocage_tx.toml), and every run of bocage_tx uses the KLU solver, which takes 15 to 18% less time on the cut with the same time points and waveforms within 1e-8 of the signal.

The first clean-clone run with KLU stopped every model bench at its .noise run, because ngspice runs no noise analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and the compression fault then had nothing to catch. The noise deck of the model (model/decks/noise.sp) now selects ngspice's sparse solver for itself, and gives the same density as before at tt (3.506e-9 V per root hertz, -156.09 dBm/Hz).

Over the whole clean-clone run on KLU that followed, the row values moved by at most 0.001 dB (0.1 mV for the peak device voltage) against the sparse solver's run, except the model's comparator offsets and sigmas, whose ramps step 0.2 mV and moved by up to 0.05 mV, and the typical run's image and LO lines near -96 dBm, which moved by 2.5 and 0.7 dB and therefore lie at the run's numerical floor.

Datasheet spectrum from a window past the run's end
---------------------------------------------------

The datasheet's spectrum figure took its FFT from 250 to 450 ns, the window of the typical run before it was shortened to 355 ns. Interpolation held the last sample from 355 to 450 ns, so the figure showed a -6 dBm line at DC, the wanted line 6 dB low at about -12 dBm and wide leakage skirts, while the bench's own lines were right. measure/datasheet_plots.py now takes the bench's window (155 to 355 ns, from measure/post.py) and fails when the record does not cover it (tests/test_datasheet_plots.py). The figure redrawn from the last clean-clone run reads -5.66 dBm at 2.41 GHz, as the bench does.

Gain taken by the low-pass section
----------------------------------

The low-pass section was sized from the drain admittance of the extracted core at every corner and at codes 0 and 31 (an .ac run of the core alone), with the lumped network solved around it. Holding S22 at -12 dB or less with 50 fF more or less on the drain at every corner needs a tank of about twice the capacitance, so that 50 fF moves it less, and Ld fell from 5 to 4 nH. The section then costs 1.2 dB of output per drain current at tt against the high-pass match, where 0.5 dB was planned. Cc went first from 16.8 to 19.6 um, which gained 0.9 dB, and channel 26 at ss_hot still ended at code 31 with -6.13 dBm (``signoff sim signoff/bocage_tx.toml channel26 --corner ss_hot``, extracted core). An .ac run of the core with a 65 ohm source showed Cc's gain flattening as Cc passes the input's own capacitance, and Cc is now 30 um (1.8 pF), the largest MIM the generator draws. ss_hot ends at code 25 on both channels.

Second harmonic at the lowest code
----------------------------------

With the low-pass section alone the second harmonic read -39.7 dBm at ff_cold against the -45 dBm row, while tt read -45.4 dBm (``signoff sim signoff/bocage_tx.toml corners --corner ff_cold``). ff_cold calibrates to the lowest code, where the driver's 2.75 mA of bias sits closest to the drain current's peak, so its second-order distortion is largest. A series L-C trap at the drain took the harmonic about 21 dB lower, but its reactance slope in the band left S22 at -11.9 dB at best with 50 fF either way. The trap now sits at rfout, where the 50 ohm level makes its in-band capacitance a small part of the match: 3 nH with 354 fF resonates at 4.885 GHz, between the two channels' second harmonics, and the harmonic reads -64 dBm at ff_cold.

Trip moved by the trap
----------------------

The trap's in-band capacitance at rfout raises the output for a given drain swing by about 0.24 dB, and the detector measures the drain. After it went in, channel 26 at ss_hot railed at code 31 again, with -5.58 dBm, because the trip in output power had risen above what code 31 gives. The detector reference went from 1.247 V to 1.233 V and, after Cc grew to 30 um, back up to 1.237 V, which puts every corner's calibrated power between -6.75 and -5.37 dBm on both channels in the clean-clone CI run.

LO ripple at the lower slope
----------------------------

The low-pass network's drain swing at the trip is about 0.36 V, down from 0.46 V, and the detector slope at the comparator input fell from about 31 to 22 mV/dB. The same 2.5 mV of LO ripple then read 0.114 dB at ff_cold against the 0.1 dB row (``signoff sim signoff/bocage_tx.toml envdet --corner ff_cold``, schematic). A 5.5 um comparator input cap in place of 4 um gave 0.099 dB with 0.85 mV of residual at ss_hot, too little margin either way. A 2.6 kohm resistor ahead of each preamplifier gate filtered the gate but left the comparator's input node with only its MIM, and the ripple there rose to 7.5 mV, so it was not kept. Lengthening all four detector filter resistors from 5 to 6.2 um gives 0.082 dB at ff_cold and 0.87 mV at ss_hot, about 15% margin on both rows. The pair is resized for the new slope in the next build.

Layout of the larger Cc
-----------------------

Growing Cc from 16.8 um broke the driver's layout three times, each found by signoff's DRC and LVS of the core. The cascode gate's metal4 riser ran over Cc's bottom-plate contact and shorted cg to rfin. With the cap row taller, the divider's vdd tie ended below the upper row of bypass units and left the divider's top open. With a 27 um Cc the divider ran past the driver's right edge over the detector (capm.11 and metal3 spacing, and vdd shorted to vss through the substrate). cg now runs in metal3 under the caps to the first bypass unit's column, the vdd tie rises into the upper row, and the driver's right edge moves with the cap row.

Preamplifier common mode from a resistor-set tail
-------------------------------------------------

The comparator's preamplifier took its tail current from a high_po resistor between the local rail and a pfet diode, so the current followed the rail minus a Vsg and the sheet resistance at once (about 6.8, 3.9 and 8.8 uA at tt, ss_cold and ff_cold). Its outputs sat at 0.10 to 0.18 V against the 0.45 V intended, and its gain fell to about 4, so the latch's offset reached the trip. No load value could hold the outputs within 0.35 to 0.55 V over that spread. The tail is now two fingers of the DAC reference's own form, mirrored from the chip's 10 uA reference on vdd, and 100 kohm loads put the outputs at 0.445, 0.499, 0.532 and 0.359 V (tt, ss_cold, ss_hot, ff_cold, trip bench, schematic). Row ``preamp_cm`` holds it within 0.35 to 0.55 V. The spread left comes from the poly sheet and its temperature coefficient, so the margin is about 10 to 20 mV at ss_hot and ff_cold.

Preamplifier pair against the trial-step residual
-------------------------------------------------

The first comparator on the reference-fed tail used an lvt pair of 240 by 0.5 um with its well tied to the common source, 20 uA and 45 kohm loads. Its offset sigma was 1.53 mV at tt and 1.80 mV at ss_cold (20 servo copies), but the envdet bench's residual rose to 1.22, 1.77, 2.48 and 0.53 mV at tt, ss_cold, ss_hot and ff_cold against the 1 mV row (``signoff sim signoff/bocage_tx.toml envdet``, schematic). Stopping the comparator's clock left the residual at ss_hot at 2.42 mV, so kickback was not the cause. In a deck that steps the main hold node by 82 mV through the detector's output filter at ss_hot, the replica's comparator input followed by 10.9 mV and recovered over about 20 ns. With the pair's common source held by an ideal source (a diagnostic copy) it did not move at all. The pair's source follows the input common mode, which the main detector moves by half of every trial step, and the device that stays on couples that movement into the replica's high-impedance output. With the well tied to the source the gate-to-well capacitance added to that coupling. With the well on vdd it fell to 2.4 mV.

A sweep of the pair and its current with the well on vdd (envdet at ss_hot with the resized detector, offset from 20 servo copies at tt) showed the residual growing with the pair's area and current, as its inversion charge does, while the offset falls with the area.

.. list-table::
   :header-rows: 1

   * - pair (um), tail, loads
     - offset sigma at tt (mV)
     - residual at ss_hot (mV)
   * - 240 x 0.5, 20 uA, 45 kohm, well on the source
     - 1.53
     - 1.96
   * - 240 x 0.5, 40 uA, 22 kohm
     - 1.35
     - 1.58
   * - 192 x 1, 40 uA, 22 kohm
     - 1.18
     - 4.12
   * - 96 x 1, 40 uA, 22 kohm
     - 1.50
     - 1.30
   * - 96 x 1, 10 uA, 90 kohm
     - 1.27
     - 0.88
   * - 96 x 1, 5 uA, 180 kohm
     - 1.31
     - 0.90
   * - 240 x 0.35, 20 uA, 45 kohm
     - 1.98
     - 0.90

The 5 uA design was too slow: its outputs settled with about 17 ns, and a +1 mV input 22 ns after a -5 mV one read low at every corner. The comparator now uses the 96 by 1 um pair with its well on vdd, 10 uA and 100 kohm, whose outputs settle in about 5 ns and resolve that sequence at every corner (gain 7.5 to 8.8). Its offset sigma is 1.22 to 1.53 mV at tt and 1.21 to 1.56 mV at ss_cold over three sets of 20 servo copies, each fed through the detector's output filter at the detector's common mode.

Detector current against the residual and the ripple
----------------------------------------------------

Lowering the detector's current to take less uneven charge from the drain first failed the residual. With the 1 kohm feed the residual at tt went 0.31, 0.49, 0.66 and 1.09 mV for 45, 31, 25 and 18 uA per side, and 1.28 mV at 31 uA at ss_hot. The slow pole comes from the filter and comparator capacitance, charged through the diode, the feed, the pin's 1 kohm and both filter sections. Lowering the current and the hold capacitance together cost slope and ripple (18 uA with 72 fF: 19.1 mV/dB and 0.079 dB of ripple at tt; 9 uA: 16.3 mV/dB, 0.121 dB and 1.12 mV), because the diode's own capacitance couples the RF at its gate onto a smaller hold capacitor. The detector now runs at about 31 uA per side with a 0.22 pF hold capacitor, a 250 ohm feed (res_high_po 5.73 by 3 um) and 5.3 um filter sections. The envdet bench reads 0.37, 0.54, 0.88 and 0.16 mV of residual and 0.042, 0.025, 0.024 and 0.078 dB of ripple at tt, ss_cold, ss_hot and ff_cold (schematic). The residual at ss_hot keeps 12% of margin, not the 20% aimed for.

Detector pair offset from the diode
-----------------------------------

With the wider feed in place, the pair's offset over 200 fixed-seed DC copies on the schematic was 1.46 mV at tt and 1.49 mV at ss_cold, almost all of it the lvt diodes' Vt. The kit's matching constant for nfet_01v8 is 3.36 mV um against 5.46 mV um for nfet_01v8_lvt, so both diodes are now standard nfets of the same size, and the references moved up by 0.15 V to take up the higher Vt (det_bias 1.25 V). The pair's offset is now 1.01 mV at tt and 1.04 mV at ss_cold over the same 200 copies, and 1.30 mV over the envdet bench's 20 samples at the trip with RF at tt. With ideal sinks the DC figure was 0.875 mV and with ideal feeds 0.868 mV, each within the spread of a 200-copy estimate, so the diode sets it.

A larger diode did not help in dB. A 96 by 0.5 um diode with a 20 um divider capacitor read a trip spread of 0.097 dB at tt and 0.105 dB at ss_cold, but its slope fell to 19.2 mV/dB and the ripple at ff_cold rose to 0.132 dB against the 0.1 dB row, because its own capacitance couples more of the RF onto the hold node. A 20 um divider capacitor with the present diode raised the slope by 10% and cut the ripple, but the residual at ss_hot rose to 1.07 mV, since each trial step is then larger in mV.

Trip spread on the low-pass network
-----------------------------------

With the reference-fed preamplifier, the standard nfet diodes and the wider feeds, the trip bench reads the spread given in the README at tt and ss_cold, down from 0.133 and 0.150 dB and still above the 0.1 dB rows. The attempts on this network, each on the schematic detector and comparator with the trip bench's 20 samples or the servo and DC copies above:

1. The 240 by 0.5 um pair at 20 uA with the first resized detector (0.128 dB at tt and 0.133 dB at ss_cold with the old comparator). The comparator's offset fell to 1.53 mV, but the residual rose to 2.48 mV at ss_hot.
2. The pair and its current swept against the residual (table above), with the standard nfet diodes. The best pair that holds the residual row gives 0.106 dB at tt and 0.113 dB at ss_cold. Doubling the pair to 192 by 1 um read 0.079 dB at tt and left 4 mV of residual.
3. A 96 by 0.5 um diode with a 20 um divider, which read 0.097 dB at tt and 0.105 dB at ss_cold and failed the ripple row, and a 20 um divider alone, which failed the residual row. A three times wider latch pair moved the spread at tt from 0.097 to 0.096 dB, so the preamplifier pair sets the comparator's share.

The residual row bounds the preamplifier's area and current, and the ripple and residual rows bound the slope and the diode, so the rows are not met together with this structure. The spread rows stay in ``signoff/pending`` with their best figures.

Calibration at the reference's two settings
-------------------------------------------

With det_ref at 1.390 V, ss_cold calibrated to -6.85 dBm on channel 11 and -6.93 dBm on channel 26, outside the -6.9 dBm design target, while ss_hot on channel 26 still ended at code 28 (``signoff sim signoff/bocage_tx.toml corners channel26``, extracted core). At 1.396 V every corner lies between -6.38 and -5.49 dBm on both channels and ss_hot ends at code 28 on both. The trip at ss_hot sits about 0.3 dB higher against tt than with the lvt diodes, so the code reserve at ss_hot is now used up. Rows ``code_reserve`` and ``code_reserve_ch26`` (code 28 at most) hold with no code to spare.

Code step not settled at the next strobe
----------------------------------------

The envdet bench steps an ideal drain amplitude, so its residual row leaves out the DAC and the driver. In a copy of the corners bench at tt with bocage_cal replaced by sources that hold code 16 and step to code 8 at 215 ns (150 ps edges, extracted core, DC carrier), the detector difference went from 22.19 mV to -25.26 mV settled (-25.27 mV at 345 ns, -25.26 mV at 395 ns), and 22.5 ns after the step, where the next strobe falls, it read -18.99 mV: 6.27 mV, 13% of the step, against the 1 mV the residual row allows for the detector alone. It read 4.0 mV 27.5 ns after the step and 1.6 mV 47.5 ns after. Over the 5 ns before that strobe the driver gate still held 7.3% of its step and the supply current 5.3% of its. The driver netlist's comment expects about 1 percent on the gate from 2 kohm against about 2.4 pF; what else slows the gate and the drain current was not isolated.

So a trial can read a code step's tail as part of its own level, and the search can end a code above or below the highest code whose output lies below the trip. The calibrated power rows hold at every corner on both channels. No fix is made yet; the datasheet states the behaviour, and the item stands in ``signoff/pending`` (``strobe-settling``).
