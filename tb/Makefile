RTL_DIR ?= ../rtl
RTL     := $(sort $(wildcard $(RTL_DIR)/*.sv))
BUILD   ?= ../build/logic
PYTHON  ?= python3

.PHONY: build test synth timing lint clean

build: $(BUILD)/tb_plevane_ctrl.vvp $(BUILD)/tb_loop_top.vvp

# TESTS
# Each bench must end on its PASS line as well as exit cleanly, so a crash or an early finish fails. The
# wrapper's run log of one line a cycle is left in its log file.
test: $(BUILD)/tb_loop_top.vvp $(BUILD)/tb_plevane_ctrl.vvp
	vvp -n $(BUILD)/tb_loop_top.vvp > $(BUILD)/tb_loop_top.log; status=$$?; grep -v '^cycle ' $(BUILD)/tb_loop_top.log; \
	  test $$status -eq 0 && grep -q '^PASS tb_loop_top' $(BUILD)/tb_loop_top.log
	vvp -n $(BUILD)/tb_plevane_ctrl.vvp > $(BUILD)/tb_plevane_ctrl.log; status=$$?; cat $(BUILD)/tb_plevane_ctrl.log; \
	  test $$status -eq 0 && grep -q '^PASS tb_plevane_ctrl' $(BUILD)/tb_plevane_ctrl.log

BENCH := tb_plant.sv tb_plevane_ctrl.sv
WRAPPER := ../benches/loop_top.sv

$(BUILD)/tb_loop_top.vvp: $(RTL) $(WRAPPER) tb_plant.sv tb_loop_top.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $(WRAPPER) tb_plant.sv tb_loop_top.sv

$(BUILD)/tb_plevane_ctrl.vvp: $(RTL) $(BENCH) | $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $(BENCH)

# SYNTHESIS
synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL); synth -top plevane_ctrl; check -assert; \
	  select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; stat"
	! grep -qi 'latch inferred' $(BUILD)/synth.log

# TIMING
# Setup at the slow corner with a 5 % derate, from a synthesis mapped for delay. The target fails when a
# figure is missing or negative.
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

timing: | $(BUILD)
	rm -f $(BUILD)/timing_netlist.v $(BUILD)/timing.rpt
	yosys -q -l $(BUILD)/timing_synth.log -p "read_slang $(RTL); synth -top plevane_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -D 10000 -constr timing.constr -script timing.abc -liberty $(LIBERTY); \
	  opt_clean -purge; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; splitnets -ports; opt_clean; stat -liberty $(LIBERTY); \
	  write_verilog -noattr -noexpr $(BUILD)/timing_netlist.v"
	LIBERTY=$(LIBERTY) NETLIST=$(BUILD)/timing_netlist.v sta -no_init -exit timing.tcl > $(BUILD)/timing.rpt
	@for what in "q to registers" "all paths"; do \
	  slack=$$(sed -n "s/^setup slack $$what \([-0-9.]*\) ns$$/\1/p" $(BUILD)/timing.rpt); \
	  test -n "$$slack" || { echo "timing: no slack for $$what in $(BUILD)/timing.rpt"; exit 1; }; \
	  echo "worst setup slack, $$what: $$slack ns (ss_100C_1v60, 5 % derate, 20 ns)"; \
	  awk -v slack="$$slack" 'BEGIN { exit !(slack >= 0) }' || exit 1; \
	done

lint:
	verilator --lint-only --top-module plevane_ctrl $(RTL)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
