PYTHON ?= python3
CONFIG := signoff/plevane.toml

.PHONY: build test loop loop-scaffold signoff rtl-test synth clean

# BUILD
build:
	$(MAKE) -C tb build

# TESTS
test:
	$(MAKE) -C tb test synth
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# CLOSED LOOP AT TT
loop:
	signoff sim $(CONFIG) loop --corner tt

# BRING-UP LOOPS WITH A BEHAVIOURAL DCO
STAGE ?= loop_scaffold
loop-scaffold:
	signoff sim benches/scaffold/bringup.toml $(STAGE) --corner tt

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

synth:
	$(MAKE) -C tb synth

clean:
	rm -rf build
