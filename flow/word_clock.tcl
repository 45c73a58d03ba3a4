# clk_word's clock buffer, after synthesis (POST_SYNTH_TCL)

# Only the registers that clk_word clocks move to the buffer. The divider's own feedback, the
# gearbox's word_phase and the clk_word port stay on the divider's output. OpenROAD appends a
# number to the buffer's name, which the SDC matches. It is a plain buffer because the tree
# builder skips a net that a clock buffer already drives.
set word_clock_pins [all_registers -clock clk_word -clock_pins]
if {![llength $word_clock_pins]} {
  error "word_clock.tcl: no register is clocked by clk_word"
}
set word_gate [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net clk_word \
  -load_pins $word_clock_pins -buffer_name clk_word_gate -net_name clk_word_tree]
set_dont_touch $word_gate

# The SDC is read again so that clk_word now starts at the buffer.
read_sdc $::env(RESULTS_DIR)/1_2_yosys.sdc
