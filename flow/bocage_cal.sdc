# bocage_cal constraints

set period 25.0

# Pick the comparator's figures for the corner under analysis. The clock buffer
# and the comparator share one die, so their delays move together, and OpenSTA
# would otherwise pair a late launch with an early capture of the same edge.
# The flow's own session loads both libraries at once and takes the fast set,
# which at the slow library is the tighter one for CMP.
if {[info exists ::timing_corner] && $::timing_corner eq "slow"} {
  # ss_cold on the schematic: clk_logic 3.63 to 3.72 ns after CLK, decision 0.97 to 1.25 ns
  set clk_logic_delay 4.0
  set decision_max 1.25
  set decision_min 0.97
} else {
  # ff_cold on the schematic: clk_logic 1.63 to 1.67 ns after CLK, decision 0.45 to 0.55 ns
  set clk_logic_delay 1.5
  set decision_max 0.55
  set decision_min 0.45
}

# logic clock, clk_logic from the comparator's clock buffer
create_clock -name clk -period $period [get_ports clk]
set_clock_latency -source $clk_logic_delay [get_clocks clk]

# strobe clock at the chip's CLK pin
create_clock -name clk_chip -period $period -waveform [list 0 [expr {$period / 2}]]

# enable and reset release
# Both are launched on the falling CLK edge, half a period ahead of clk_logic.
# 2 ns covers the launching flip-flop and the wire to the logic.
set_input_delay -clock clk_chip -clock_fall -max 2.0 [get_ports {en rst_n}]
set_input_delay -clock clk_chip -clock_fall -min 0.0 [get_ports {en rst_n}]

# comparator decision
# CMP follows the rising CLK edge by the decision delay with 5 mV of input and
# is read by the clk_logic edge of the same cycle, so the setup check moves
# back one period and hold is checked against the edge before.
set_input_delay -clock clk_chip -max $decision_max [get_ports cmp]
set_input_delay -clock clk_chip -min $decision_min [get_ports cmp]
set_multicycle_path -setup 0 -from [get_ports cmp]

# trial code and done
# A new code must be valid 2 ns after its clk_logic edge, which leaves the DAC
# about 21 ns to settle before the next strobe.
set_output_delay -clock clk -max [expr {$period - 2.0}] [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]

# Each code bit drives one bit driver's first inverter, nfet 0.42/0.15 and pfet
# 0.84/0.15, 1.6 fF of gate oxide, and 5 fF of wire is allowed beside it.
set_load 0.0066 [get_ports {code[*]}]
# DONE leaves for the chip, taken as 10 fF.
set_load 0.010 [get_ports done]

# 5% on every delay at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
