PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))
SPICEINIT := build/spiceinit/.spiceinit
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
TRIM_PROBE := build/trim_unit
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup chain unit signoff pending test trim_step trim_probe crossings clean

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
chain: setup
	signoff sim signoff/dhacf.toml chain --corner tt

unit: setup $(SPICEINIT)
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CHECKS); do echo "== $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

# trim array capacitance and step against code, typical, outside CI
trim_step: $(SPICEINIT)
	cd benches && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) ngspice -b trim_step.sp

# start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives, outside CI
crossings: setup
	signoff sim benches/crossings.toml start sense supply chain --corner xfl --samples 0 --out build/crossings

# one 1.15 um cap_cmim: layout, kit DRC, extraction, plate capacitance
# Magic exits 0 after a script error, so the old GDS is removed first and a failed probe stops at DRC.
trim_probe: $(SPICEINIT)
	rm -rf $(TRIM_PROBE)
	PROBE_DIR=$(TRIM_PROBE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_unit/probe.tcl </dev/null
	$(PYTHON) $(KIT_DRC) --path=$(TRIM_PROBE)/trim_unit.gds --topcell=trim_unit --run_dir=$(TRIM_PROBE)/drc --run_mode=flat --mp=1 --density_thr=1 --no_density
	signoff extract layout/trim_unit/probe.toml trim_unit -j 1 --to $(TRIM_PROBE)/extracted --out $(TRIM_PROBE)/extract
	cd layout/trim_unit && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) ngspice -b plates.sp

clean:
	rm -rf build
