PYTHON ?= python3
CONFIG := signoff/plevane.toml

.PHONY: build test test-logic test-python loop dco-benches phases-ab loop-scaffold signoff synth crossings fine-sweep clean

# BUILD
build:
	$(MAKE) -C tb build

# TESTS
test: test-logic test-python

test-logic:
	$(MAKE) -C tb test synth timing

test-python:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# WHOLE TRANSISTOR LOOP AT TT
# Every block on transistors from half a DCO cycle of phase error to a microsecond in tracking, some two
# hours on one core. doc/loop_tt.rst holds its record; CI runs the two-run form instead (doc/loop.rst).
loop:
	signoff sim benches/long.toml loop_whole --corner tt --out build/loop

# DCO BENCHES
# The dco bench at the three corners, one run at a time. doc/dco_benches.rst holds its record. The fine and
# phases benches run in CI.
DCO_RUNS := dco:0
dco-benches:
	rm -rf build/dco_benches
	for run in $(DCO_RUNS); do for corner in tt ss ff; do \
	  signoff sim benches/long.toml $${run%%:*} --corner $$corner --samples $${run##*:} \
	    --out build/dco_benches/$${run%%:*}_$$corner || exit 1; done; done

# PHASES A/B
# The phases bench's first two mismatch samples at each corner, each code run again at 200 steps a DCO
# cycle and with the PHY's real strobe drivers, some 8 CPU-minutes a sample and two ngspice runs at a time.
# doc/dco_benches.rst holds the record.
phases-ab:
	rm -rf build/phases_ab
	for corner in tt ss ff; do \
	  signoff sim -j 1 benches/long.toml phases_ab --corner $$corner --samples 2 --out build/phases_ab/$$corner || exit 1; done

# BRING-UP LOOPS WITH A BEHAVIOURAL DCO
STAGE ?= loop_scaffold
loop-scaffold:
	signoff sim benches/scaffold/bringup.toml $(STAGE) --corner tt

# CROSSINGS
# Each block's shortest bench at the corners of benches/crossings.toml, four runs at a time. The table in
# build/crossings/figures.txt is what doc/crossings.rst records.
CROSSING_BENCHES := bias bias_noise band_dac fine_carry ring divider sa_flop tdc
CROSSING_CORNERS := ss_cold ff_hot ss_rc_low ff_rc_high tt_rc_high tt_rc_low

crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 \
	    > build/crossings/$$0_$$1.log 2>&1 || echo "$$0 $$1 failed" >> build/crossings/failures.txt'
	grep -h "^[a-z_0-9]* [a-z_]*[: ]" build/crossings/*.log | grep -v "^Not a sign-off" > build/crossings/figures.txt || true
	cat build/crossings/figures.txt
	! test -s build/crossings/failures.txt || { cat build/crossings/failures.txt; exit 1; }

# FINE SWEEP
# Every fine code on the ring at tt, in the band that the fine bench picks, against the bench's charge
# method from the same run. It takes some 8 to 12 CPU-hours, four runs at a time; doc/dco_benches.rst
# says what it costs.
fine-sweep:
	rm -rf build/fine_sweep
	signoff sim $(CONFIG) fine --corner tt --samples 0 --out build/fine_sweep
	$(PYTHON) benches/fine_sweep.py build/fine_sweep/spec/fine/tt --parallel 4

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

synth:
	$(MAKE) -C tb synth

clean:
	rm -rf build
