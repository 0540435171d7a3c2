RTL_DIR ?= ../rtl
RTL     := $(sort $(wildcard $(RTL_DIR)/*.sv))
BUILD   ?= ../build/logic
PYTHON  ?= python3

.PHONY: build test synth gates lint clean

build: $(BUILD)/tb_plevane_ctrl.vvp

# TESTS
# The bench must end on its PASS line as well as exit cleanly, so a crash or an early finish fails.
test: $(BUILD)/tb_plevane_ctrl.vvp
	vvp -n $< > $(BUILD)/tb_plevane_ctrl.log; status=$$?; cat $(BUILD)/tb_plevane_ctrl.log; \
	  test $$status -eq 0 && grep -q '^PASS tb_plevane_ctrl' $(BUILD)/tb_plevane_ctrl.log

$(BUILD)/tb_plevane_ctrl.vvp: $(RTL) tb_plevane_ctrl.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# SYNTHESIS
synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL); synth -top plevane_ctrl; check -assert; \
	  select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; stat"
	! grep -qi 'latch inferred' $(BUILD)/synth.log

# GATE-LEVEL BENCH
# The bench also drives tdc_decode and fine_map alone, so each is synthesized as its own top.
SIMCELLS := $(shell yosys-config --datdir)/simcells.v

gates: | $(BUILD)
	rm -f $(BUILD)/gates.v
	for top in plevane_ctrl tdc_decode fine_map; do \
	  yosys -q -p "read_slang --top $$top $(RTL); synth -top $$top; write_verilog -noattr $(BUILD)/gates_$$top.v" \
	    && cat $(BUILD)/gates_$$top.v >> $(BUILD)/gates.v || exit 1; \
	done
	iverilog -g2012 -o $(BUILD)/tb_gates.vvp $(BUILD)/gates.v $(SIMCELLS) tb_plevane_ctrl.sv
	vvp -n $(BUILD)/tb_gates.vvp > $(BUILD)/tb_gates.log; status=$$?; cat $(BUILD)/tb_gates.log; \
	  test $$status -eq 0 && grep -q '^PASS tb_plevane_ctrl' $(BUILD)/tb_gates.log

lint:
	verilator --lint-only --top-module plevane_ctrl $(RTL)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
