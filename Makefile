PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))
SPICEINIT := build/spiceinit/.spiceinit
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
TRIM_PROBE := build/trim_unit
LAYOUT := build/layout
TRIM_ARRAY := build/trim_array
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup layout picture wiring chain model logic flow plots cost ripple_steps unit signoff pending test trim_step trim_probe crossings clean

all: test

# python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib

# ngspice start-up file for runs outside signoff
$(SPICEINIT):
	mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$model.osdi" >> $@; done

# ro_pair from its script, with the EXTBlock marker that Magic leaves off rppd
# Magic exits 0 after a script error, so its GDS is removed first and the marker step fails on it.
layout: $(LAYOUT)/ro_pair.gds

$(LAYOUT)/ro_pair.gds: layout/ro_pair.tcl layout/gds_markers.py
	rm -f $@ $(LAYOUT)/ro_pair.magic.gds
	mkdir -p $(LAYOUT)
	LAYOUT_DIR=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ro_pair.tcl </dev/null
	$(PYTHON) layout/gds_markers.py $(LAYOUT)/ro_pair.magic.gds $@

# the drawn core for the README, committed as doc/ro_pair_layout.png
picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT)/ro_pair.gds doc/ro_pair_layout.png

# wiring capacitance of both loaded nodes in the extracted core
wiring: layout
	signoff extract signoff/ro_pair.toml ro_pair -j 1 --to build/wiring --out build/wiring/extract
	$(PYTHON) -m dhacf.wiring build/wiring/ro_pair.spice electrode load_r

# chain at typical: f_ref, f_s, beat, ratio and power
chain: setup layout
	signoff sim signoff/dhacf.toml chain --corner tt

# model fitted on the extracted core at typical, its beat against the transistors and its resolution
model: setup layout
	signoff sim signoff/dhacf.toml model --corner tt

# counter bench and reset test in Icarus around the model, as signoff runs them
logic:
	$(PYTHON) -m dhacf.logic

# counter through the stock OpenROAD flow: routed slack at both library corners, violations and power at typical
flow:
	$(PYTHON) -m dhacf.flow

# datasheet curves and tables from the output folder of a signoff run, named by RUN_NAME
RUN ?= build/signoff/dhacf
plots: setup
	$(PYTHON) -m dhacf.plots $(RUN) doc --name "$(RUN_NAME)" --datasheet doc/datasheet.rst

# CPU time of a signoff output folder by bench and corner, from each bench's own figure
cost:
	$(PYTHON) -m dhacf.cost $(RUN)

unit: setup $(SPICEINIT)
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) -m pytest -q tests

# Every configuration runs at once, so the short ones take no wall time of their
# own, and each log is printed whole once all have ended.
signoff: setup layout
	@mkdir -p build/signoff
	@for config in $(CHECKS); do \
		name=$$(basename $$config .toml); rm -f build/signoff/$$name.log build/signoff/$$name.status; \
		(signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; wait; \
	status=0; \
	for config in $(CHECKS); do \
		name=$$(basename $$config .toml); echo "== $$config"; cat build/signoff/$$name.log; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || { echo "== signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# the unit tests run beside the configurations, and the pending list comes last
test:
	$(MAKE) -j 2 unit signoff
	$(MAKE) pending

# extracted trim array: capacitance and step against code, typical, outside CI
# The array is drawn alone with its port labels by the same script.
trim_step: $(SPICEINIT)
	rm -rf $(TRIM_ARRAY) $(LAYOUT)/trim_array.gds $(LAYOUT)/trim_array.magic.gds
	mkdir -p $(LAYOUT)
	LAYOUT_DIR=$(LAYOUT) LAYOUT_CELL=trim_array magic -dnull -noconsole -rcfile $(MAGICRC) layout/ro_pair.tcl </dev/null
	$(PYTHON) layout/gds_markers.py $(LAYOUT)/trim_array.magic.gds $(LAYOUT)/trim_array.gds
	signoff extract layout/trim_array.toml trim_array -j 1 --to $(TRIM_ARRAY)/extracted --out $(TRIM_ARRAY)/extract
	$(PYTHON) -m dhacf.array_deck benches/trim_step.sp $(TRIM_ARRAY)/extracted/trim_array.spice $(TRIM_ARRAY)/trim_step.sp
	cd $(TRIM_ARRAY) && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) ngspice -b trim_step.sp

# start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives, outside CI
crossings: setup layout
	signoff sim benches/crossings.toml start sense supply chain --corner xfl --samples 0 --out build/crossings

# beat shift under ripple at five trim codes about the trimmed one, typical, outside CI
ripple_steps: setup layout
	signoff sim benches/ripple_steps.toml ripple_steps --corner tt --samples 0 --out build/ripple_steps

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
