* bocage drawn core
.subckt bocage_core rfin drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss

* bias DAC into the driver mirror
xdac iref d0 d1 d2 d3 d4 bias vdd vss bocage_dac
xdriver rfin drain bias vdd vss bocage_driver

* detectors on the drain, biased from the DAC reference
xdet drain det_bias det_ref iref outp outn vdd vss bocage_envdet

.ends bocage_core
