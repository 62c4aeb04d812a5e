PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))
SPICEINIT := build/spiceinit/.spiceinit
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: all setup chain unit signoff test pending crossings clean

all: test

# python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ngspice start-up file for runs outside signoff
$(SPICEINIT):
	mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$model.osdi" >> $@; done

# chain at typical: f_ref, f_s, beat, ratio and power
chain:
	signoff sim signoff/dhacf.toml chain --corner tt

unit: $(SPICEINIT)
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CHECKS); do echo "== $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

# crossings of transistor and passive corners, outside CI
crossings: $(SPICEINIT)
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) -m dhacf.crossings

clean:
	rm -rf build
