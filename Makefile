PYTHON ?= python3
JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))
SPICEINIT := build/spiceinit/.spiceinit
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
TRIM_PROBE := build/trim_unit
LAYOUT := build/layout
ARRAY_STEPS := build/array_steps
ARRAYS := trim_array:trim_step sense_array:sense_step
ARRAY_CORNERS := tt slow fast
BLOCKS := $(addprefix layout/,ro_pair.tcl ring_osc.tcl tap_buffer.tcl trim_array.tcl sense_array.tcl)
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup layout picture wiring chain model logic flow plots cost ripple_steps unit signoff pending test trim_step trim_probe crossings supply_spread clean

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

$(LAYOUT)/ro_pair.gds: $(BLOCKS) layout/gds_markers.py
	rm -f $@ $(LAYOUT)/ro_pair.magic.gds
	mkdir -p $(LAYOUT)
	LAYOUT_DIR=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ro_pair.tcl </dev/null
	$(PYTHON) layout/gds_markers.py $(LAYOUT)/ro_pair.magic.gds $@

# the drawn core for the README, committed as doc/ro_pair_layout.png
picture: layout
	$(PYTHON) layout/picture.py $(LAYOUT)/ro_pair.gds doc/ro_pair_layout.png

# wiring capacitance of both loaded nodes in the extracted core, and the ring's own
# capacitance on its loaded node between the trip points, typical, schematic
wiring: layout $(SPICEINIT)
	signoff extract signoff/ro_pair.toml ro_pair -j 1 --to build/wiring --out build/wiring/extract
	$(PYTHON) -m dhacf.wiring build/wiring/ro_pair.spice electrode load_r
	mkdir -p build/wiring/stage_load
	cd build/wiring/stage_load && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) ngspice -b ../../../benches/stage_load.sp > stage_load.log 2>&1 \
		|| { cat stage_load.log; exit 1; }
	grep -E '^stage_load_ff_s3_[01] = [0-9.e+-]+$$' build/wiring/stage_load/stage_load.log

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

# extracted trim and sensing arrays: capacitance and step against code at tt, slow and fast, outside CI
# Each array is drawn alone with its port labels by the same script.
trim_step: $(SPICEINIT) $(BLOCKS)
	rm -rf $(ARRAY_STEPS)
	mkdir -p $(LAYOUT)
	set -e; for pair in $(ARRAYS); do \
		array=$${pair%%:*}; deck=$${pair#*:}; \
		rm -f $(LAYOUT)/$$array.gds $(LAYOUT)/$$array.magic.gds; \
		LAYOUT_DIR=$(LAYOUT) LAYOUT_CELL=$$array magic -dnull -noconsole -rcfile $(MAGICRC) layout/ro_pair.tcl </dev/null; \
		$(PYTHON) layout/gds_markers.py $(LAYOUT)/$$array.magic.gds $(LAYOUT)/$$array.gds; \
		signoff extract layout/$$array.toml $$array -j 1 --to $(ARRAY_STEPS)/$$array/extracted --out $(ARRAY_STEPS)/$$array/extract; \
		echo "== $$array node"; $(PYTHON) -m dhacf.wiring $(ARRAY_STEPS)/$$array/extracted/$$array.spice node; \
		for corner in $(ARRAY_CORNERS); do \
			mkdir -p $(ARRAY_STEPS)/$$array/$$corner; \
			$(PYTHON) -m dhacf.array_deck benches/$$deck.sp $(ARRAY_STEPS)/$$array/extracted/$$array.spice $(ARRAY_STEPS)/$$array/$$corner/$$deck.sp $$corner; \
			(cd $(ARRAY_STEPS)/$$array/$$corner && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) ngspice -b $$deck.sp > $$deck.log 2>&1) \
				|| { cat $(ARRAY_STEPS)/$$array/$$corner/$$deck.log; exit 1; }; \
			echo "== $$array $$corner"; grep -E '^[A-Za-z0-9_]+ = ' $(ARRAY_STEPS)/$$array/$$corner/$$deck.log; \
		done; \
	done

# start, sense, supply and chain at ff, 1.08 V, 125 C with bcs passives, outside CI
crossings: setup layout
	signoff sim benches/crossings.toml start sense supply chain --corner xfl --samples 0 --out build/crossings

# supply ratio on 20 mismatch samples of another seed at slow and fast, outside CI
# signoff sim exits 1 when a sample misses the row, so its status is left to the
# summary, which fails unless every sample printed its figure.
supply_spread: setup layout
	-signoff sim signoff/dhacf.toml supply --corner slow,fast --samples 20 --seed 2 -j $(JOBS) --out build/supply_spread
	$(PYTHON) -m dhacf.spread build/supply_spread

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
