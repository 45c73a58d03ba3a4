# rx_logic: lint, synthesis, Icarus reset test and the Verilator closed-loop bench

ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
RTL := $(addprefix $(ROOT)/rtl/,rx_pkg.sv band_table_pkg.sv gearbox.sv prbs7_check.sv fcount.sv align.sv seq.sv regs.sv rx_logic.sv)
TB := $(ROOT)/rtl/tb
MODEL_LIB ?= $(ROOT)/build/model/librxmodel.a
MODEL_LDFLAGS ?=
JOBS ?= 2

.PHONY: all lint synth reset align bench clean

all: lint synth reset align bench

$(BUILD):
	mkdir -p $@

# Verilator and Icarus with every warning, and an Icarus warning fails the target
lint: | $(BUILD)
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	iverilog -g2012 -Wall -o $(BUILD)/lint.vvp $(RTL) 2> $(BUILD)/iverilog.log; \
	  status=$$?; cat $(BUILD)/iverilog.log; \
	  [ $$status -eq 0 ] && [ ! -s $(BUILD)/iverilog.log ]

# generic synthesis, failing on any latch or SR cell
synth: $(BUILD)/synth.ys
	yosys -q -l $(BUILD)/synth.log -s $<
	@grep -A40 'Printing statistics' $(BUILD)/synth.log | grep -m1 'cells'

$(BUILD)/synth.ys: $(RTL) Makefile | $(BUILD)
	printf '%s\n' \
	  'read_slang $(RTL) --top rx_logic' \
	  'hierarchy -top rx_logic' \
	  'proc' \
	  'select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr' \
	  'synth -top rx_logic' \
	  'select -assert-none t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_* t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr' \
	  'tee -o $(BUILD)/synth.stat stat' > $@

# Icarus reset test, which must reach its result line
reset: $(BUILD)/reset.vvp
	vvp -n $< > $(BUILD)/reset.log; status=$$?; cat $(BUILD)/reset.log; \
	  [ $$status -eq 0 ] && grep -q '^logic.reset_unknown_bits = ' $(BUILD)/reset.log

$(BUILD)/reset.vvp: $(RTL) $(TB)/reset_tb.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $(TB)/reset_tb.sv

# align alone against known error-free code maps
align: $(BUILD)/align.vvp
	vvp -n $<

$(BUILD)/align.vvp: $(ROOT)/rtl/rx_pkg.sv $(ROOT)/rtl/align.sv $(TB)/align_tb.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# Closed-loop bench against the lane model's static library. Verilator starts every variable
# at 0 without an edge, so the reset synchroniser would never fire the asynchronous resets:
# --x-initial-edge gives the power-up reset its edge, as an event-driven simulator does.
bench: $(BUILD)/rx_bench

$(BUILD)/rx_bench: $(RTL) $(TB)/rx_check.sv $(TB)/bench_tb.sv $(wildcard $(MODEL_LIB)) Makefile | $(BUILD)
	@test -f $(MODEL_LIB) || { echo "missing $(MODEL_LIB): build the lane model first" >&2; exit 1; }
	@# Verilator's own make does not relink for a newer library, so the binary goes first
	rm -f $@
	verilator --binary --timing --assert --x-initial-edge -Wall -O2 --top-module bench_tb -j $(JOBS) \
	  --Mdir $(BUILD)/bench_obj -o $@ -CFLAGS -O2 \
	  $(RTL) $(TB)/rx_check.sv $(TB)/bench_tb.sv $(abspath $(MODEL_LIB)) \
	  $(if $(MODEL_LDFLAGS),-LDFLAGS "$(MODEL_LDFLAGS)")

clean:
	rm -rf $(BUILD)
