# Timing constraints of read_logic for the kit's stock OpenROAD flow.
# Units are the ASAP7 Liberty's: ps and fF.
#
# The analog figures below are schematic runs on transistors, each the worst over the points that
# ran, with its run named beside it.

current_design read_logic

# ---- Clocks -----------------------------------------------------------------------------------

# The controller clock, 500 MHz
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]

# The word strobe from clk_div: one rising edge a word of 8 bits at 16 Gb/s (8 x 62.5 ps),
# high for 241.9 ps at the least (capture bench, wstb_min_width_ps, ss_hot; 241.9 to 246.8 ps
# over the five corners and 244.8 to 246.0 ps at the crossed ones; circuits of commit 2468683)
set wstb_period 500.0
set wstb_high 241.9
create_clock -name wstb -period $wstb_period -waveform [list 0.0 $wstb_high] [get_ports wstb]

# The strobe's edges move with the DQS receiver, which the capture bench leaves out. The
# uncertainty adds, in full, the receiver's worst duty error on DQS over every corner that ran
# (+3.21 ps at ss_hot_hv, make crossed; -1.32 ps at ff_cold is the worst of the locked corners,
# rx_check), its worst mismatch duty error (4.74 ps at 3 sigma, ss_hot, offset bench in the
# whole sign-off run of commit 647aea6) and its worst added jitter (14.27 ps at ff_hot_lv, make
# crossed; 12.2 ps at ss_cold is the worst of the locked corners, rx_check). The added jitter is
# the spread over a PRBS7 period, more than a clock pattern sees on DQS.
set wstb_duty_error 3.21
set wstb_mismatch_duty 4.74
set wstb_jitter 14.27
set_clock_uncertainty [expr {$wstb_duty_error + $wstb_mismatch_duty + $wstb_jitter}] [get_clocks wstb]

# Once the tree is built the clocks are timed through it
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Cell and net delays 5 % faster on early paths and 5 % slower on late ones (flow rows)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Demux words at the word strobe ----------------------------------------------------------
# The lane and capture benches measure q and fw at the FIFO flops' pins against wstb at the same
# pins, with the flops' pin capacitance on them, so the figures count from the strobe at the port.
# The margins are taken against the Liberty setup and hold of DFFHQNx1_ASAP7_75t_R, the cell that
# flow/fifo_entry_asap7.sv places; adding back the least of those (setup -2.4 ps, hold -6.2 ps
# over SS, TT and FF and the tables' slews) gives the least time that the word is valid before
# and after its strobe. Each margin is the least of the lane at its seven points (make lane at
# each), the capture bench at the five locked corners (python3 -m kouread.capture_check at each)
# and at the three crossed corners (python3 -m kouread.crossed --only capture), all on the circuits
# of commit 2468683, with DQ0's word at the end of its 100 um route to the logic.
#   q setup margin   56.46 ps, lane at ss_cold wire 2 (capture 62.55 at ff_cold): valid 54.06 ps before
#   q hold margin   361.93 ps, capture at ss_hot (lane 362.75 at ss_hot): valid 355.73 ps after
#   fw setup margin  51.28 ps, lane at ff_cold (capture 51.67 at ff_cold): valid 48.88 ps before
#   fw hold margin  365.07 ps, lane at ss_hot wire 2 (capture 373.53 at ss_hot): valid 358.87 ps after
set q_before  54.06
set q_after  355.73
set fw_before 48.88
set fw_after 358.87
set words [get_ports {q[*]}]
set_input_delay -clock wstb -max [expr {$wstb_period - $q_before}] $words
set_input_delay -clock wstb -min $q_after $words
set_input_delay -clock wstb -max [expr {$wstb_period - $fw_before}] [get_ports fw]
set_input_delay -clock wstb -min $fw_after [get_ports fw]

# ---- The FIFO crossing from wstb to clk --------------------------------------------------------
# Nothing crosses but the Gray write pointer and the entries that it covers.
# The pointer moves once a word, so its bits must reach the first synchroniser stage within one
# word strobe period of each other: then a clk edge sees at most one bit in motion.
set_max_delay $wstb_period -ignore_clock_latency -from [get_clocks wstb] \
    -to [get_pins {u_fifo.wr_gray_meta*/D}]
# An entry is read no earlier than two clk edges after its pointer reached the synchroniser:
# its data has two clk periods to settle at the reading registers.
set_max_delay [expr {2.0 * $clk_period}] -ignore_clock_latency -from [get_clocks wstb] -to [get_clocks clk]
# A crossing has no hold relation
set_false_path -hold -from [get_clocks wstb] -to [get_clocks clk]

# ---- The reset -------------------------------------------------------------------------------
# rst_n is asynchronous: clk's side releases it through its own two-stage synchroniser, and the
# write side's pointer is released while the strobe is idle (reads stopped, no wstb edge). Bound
# its spread to one clk period, with no hold relation.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Controller side -------------------------------------------------------------------------
# Commands and register access come from the controller's own registers on clk, and the read
# data, register reads and training results go back to them. The controller's clock is balanced
# with this block's, so these budgets count from the mean arrival of clk at the registers
# (signoff's helper, as 'signoff help timing' describes; before the tree it gives '-clock clk').
# The controller's side takes 30 % of the period on each way (600 ps: its clk-to-q or setup and
# the wire to this block), which leaves 800 ps to the register read, which flows from reg_addr
# to reg_rdata within one cycle (doc/registers.rst); a change may follow the clock edge at once.
source /opt/signoff/sdc.tcl
set core_share [expr {0.3 * $clk_period}]
set from_core [get_ports {rd_cmd reg_addr[*] reg_wdata[*] reg_wr reg_rd}]
set to_core [get_ports {rd_data[*] rd_valid reg_rdata[*] train_done train_fail fail_cause[*]}]
set at_clk [at_mean_arrival clk]
set_input_delay {*}$at_clk -max $core_share $from_core
set_input_delay {*}$at_clk -min 0.0 $from_core
set_output_delay {*}$at_clk -max $core_share $to_core
set_output_delay {*}$at_clk -min 0.0 $to_core

# ---- Analog side -------------------------------------------------------------------------------
# Codes: after the logic writes a code it waits the settle count (10 clk cycles at reset) before
# it takes a read. The slowest block to settle is the VREF DAC, 15.9 ns at ss_hot to half a step
# on its full-scale step (DAC step bench, whole sign-off run of commit aed7557); the delay lines
# settle within 2.7 of their code-0 delays, under 1 ns. The code has what remains of the 10
# cycles to reach its block.
set settle_cycles 10
set dac_settle 15900.0
set codes [get_ports {vref_code[*] deskew_code[*] strobe_code[*] gate_code[*]}]
set_output_delay -clock clk -max $dac_settle $codes
set_output_delay -clock clk -min 0.0 $codes
# The settle count holds the code for those cycles, so setup is checked at the last of them and
# hold at the launch edge
set_multicycle_path $settle_cycles -setup -to $codes
set_multicycle_path [expr {$settle_cycles - 1}] -hold -to $codes

# gate_req, phy_rst and odt_en go to analog blocks that take them at any time: gate training
# finds the gate_delay code for whatever delay gate_req has, the same for every read, and
# phy_rst and odt_en change only while reads are stopped. Each has to arrive within its cycle.
set levels [get_ports {gate_req phy_rst odt_en}]
set_output_delay -clock clk -max 0.0 $levels
set_output_delay -clock clk -min 0.0 $levels
