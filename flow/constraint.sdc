# rx_logic constraints for the ORFS flow

# clock periods, from CLK250_PERIOD_NS in flow/config.mk
set clk250_period $::env(CLK250_PERIOD_NS)
set word_period [expr {2 * $clk250_period}]
set ref_period 40.0

create_clock -name clk250 -period $clk250_period [get_ports clk250]

# clk_word is clk250 / 4 until a band is found and clk250 / 2 from then on, from the divider
# register, and is timed at the faster ratio. The tree builder crashes on a generated
# clock at the divider's own output, so flow/word_clock.tcl puts a buffer (clk_word_gate)
# between the divider and the registers it clocks, and the clock is created on that gate. Before
# the gate exists (the first read after synthesis) it sits on the divider's output.
set word_source [get_pins -quiet clk_word_gate*/X]
if {![llength $word_source]} {
  set word_source [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
}
create_generated_clock -name clk_word -source [get_ports clk250] -divide_by 2 $word_source

# clk250 registers that clk_word registers read (gearbox pair, reset release) change only on the
# clk250 edges where clk_word falls or holds, never on one where it rises. The hold check moves
# one clk250 period on, to avoid a same-edge check that never happens and that the divider's
# latency would fail.
set_multicycle_path -hold 1 -start -from [get_clocks clk250] -to [get_clocks clk_word]

# The only clk250 register that reads a clk_word one is the divider's ratio (from the sequencer's
# slow_mode), and it loads only on the clk250 edge where clk_word rises, a whole clk_word period
# after the launch. Setup is checked there and hold on the launching edge, because clk_word's own
# latency is about a clk250 period and a one-period check could never close.
set_multicycle_path -setup 2 -end -from [get_clocks clk_word] -to [get_clocks clk250]
set_multicycle_path -hold 1 -end -from [get_clocks clk_word] -to [get_clocks clk250]

# ref_clk clocks only fcount's reference divider, whose output reaches clk_word through a two-flop
# synchroniser, so it is asynchronous to both lane clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_groups -name ref_async -asynchronous -group {ref_clk} -group {clk250 clk_word}

# ring jitter and the 5 % derate
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n is asserted asynchronously and its release is re-timed by the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# d8 is launched on clk250's falling edge by the deserialiser and sampled on the next rising one
set_input_delay -clock clk250 -clock_fall -max [expr {0.3 * $clk250_period}] [get_ports d8*]
set_input_delay -clock clk250 -clock_fall -min 0.0 [get_ports d8*]

# register port and lane controls on clk_word
set word_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock clk_word -max [expr {0.4 * $word_period}] $word_inputs
set_input_delay -clock clk_word -min 0.0 $word_inputs

set word_outputs [get_ports {word* band* dly* rd* cs* gm* pd_en fll_up fll_dn lf_rst rstb locked fail reg_rdata*}]
set_output_delay -clock clk_word -max [expr {0.3 * $word_period}] $word_outputs
set_output_delay -clock clk_word -min 0.0 $word_outputs
