# Timing budget of the decision logic against latch
#
# Every budget counts from latch at the block's pin, where the clock generator defines its phases, so the clock
# tree's latency is part of each path and the tree earns no credit of its own.

# Clock
# latch rises 98.5 ns into each 200 ns conversion and falls with the next conversion's clock edge.
create_clock -name latch -period 200 -waveform {98.5 200} [get_ports latch]

set decisions [get_ports {dec[*]}]
set selects [get_ports {dp[*] dn[*]}]
set code [get_ports {code[*]}]
set outputs [concat $selects $code]

# Drive and load
# The decisions leave the comparators' NAND hold latches and latch leaves the clock generator's last inverter,
# both about an inv_1. Each output sees a kit buf_2 (1.7 fF) about 10 fF of wire away.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {latch rst_n dec[*]}]
set_load 0.012 $outputs

# Decisions
# The comparators are strobed 2 ns before latch and settle 1 ns before it, then hold until the next strobe
# 198 ns after latch. Taken as launched by the previous latch edge, a decision changes at least 198 ns after
# that edge and settles at most 199 ns after it, 1 ns ahead of the capturing edge.
set_input_delay -clock latch -max 199 $decisions
set_input_delay -clock latch -min 198 $decisions

# Selects
# The DAC drivers act on phi2d, 2.5 ns after latch, behind a buf_2, so the selects must arrive within 2 ns of
# the latch edge that launched them: 198 ns ahead of the next one. The drivers are done with the old selects long
# before latch, so the selects may change as soon as latch rises.
set_output_delay -clock latch -max 198 $selects
set_output_delay -clock latch -min 0 $selects

# Code
# The code is decoded from the select registers and goes to the back end, which takes it with the residue when
# phi2 falls, 98.5 ns after latch. It is given 10 ns after latch, far inside that.
set_output_delay -clock latch -max 190 $code
set_output_delay -clock latch -min 0 $code

# Reset
# rst_n may fall at any time and clears the registers at once. Its release must come at least 5 ns clear of a
# rising edge of latch on either side, so it is given a window from 5 ns to 195 ns after latch, and the flops'
# recovery and removal checks time it.
set_input_delay -clock latch -max 195 [get_ports rst_n]
set_input_delay -clock latch -min 5 [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
