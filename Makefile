SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/bakshift.toml
SIGNOFF := signoff
PYTHON := python3

.PHONY: typical test check sections review review-replica review-model review-budget review-spread review-irr datasheet review-codes review-unit review-drift review-chain review-headroom review-cpu review-redraw

# TRIMMED FILTER AT TYPICAL
typical: sections layout model
	@$(SIGNOFF) sim $(CONFIG) trim --corner tt --at temp=27 --at vdd=1.8 --at cload=1p --samples 0 | grep -E '^trim '
	@$(SIGNOFF) sim $(CONFIG) irr --corner tt --samples 0 | grep -E '^irr '
	@$(SIGNOFF) sim $(CONFIG) function --corner tt | grep -E '^function '
	@$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 | grep -E '^model '
	@$(PYTHON) model/error_budget.py --gain-pct 0.5 --phase-deg 0.5 --no-filter

# BEHAVIOURAL MODEL
.PHONY: model
model: build/bakshift.osdi

build/bakshift.osdi: model/bakshift.va
	@mkdir -p build
	openvaf $< -o $@

sections:
	$(PYTHON) cells/make_sections.py
	git diff --exit-code -- cells/section1.spice cells/section2.spice cells/section3.spice

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The sections' configurations run beside the filter's, on three cores each. signoff gives each of the
# filter's three faults a third of its jobs, so nine jobs on eight cores keep every core busy while the
# faults run (eight would leave two idle), at about 1.5 GB a job.
SECTION_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
FILTER_JOBS := 9
check: sections layout model test
	@mkdir -p build; status=0; pids=""; \
	for config in $(SECTION_CONFIGS); do \
		$(SIGNOFF) run -j 3 $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run -j $(FILTER_JOBS) $(CONFIG) | tee build/signoff-$$(basename $(CONFIG) .toml).log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SECTION_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

# REVIEW RUNS, RECORDED IN doc/review_runs.rst
review: review-codes review-unit review-drift review-chain review-headroom review-cpu review-redraw review-crossings review-mixed review-light-load review-replica

review-codes:
	$(SIGNOFF) sim $(CONFIG) codes
review-unit:
	$(SIGNOFF) sim $(CONFIG) unit --corner ss --out build/unit_ss
	$(SIGNOFF) sim $(CONFIG) unit --corner ff --out build/unit_ff
	$(SIGNOFF) sim $(CONFIG) unit --corner ff --at temp=-20 --at vdd=1.62 --out build/unit_ff_cold
review-drift:
	$(SIGNOFF) sim $(CONFIG) drift --corner tt --samples 0 -j 3 --out build/review/drift_tt
	$(SIGNOFF) sim $(CONFIG) drift --corner ss --samples 0 -j 3 --out build/review/drift_ss
	$(SIGNOFF) sim $(CONFIG) drift --corner ff --samples 0 -j 3 --out build/review/drift_ff
# Mirror currents at 1.62, 1.8 and 1.98 V, at the code that each corner's drift run trimmed to (run review-drift first)
drift_code = $$(sed -n 's/^code = //p' build/review/drift_$(1)/spec/drift/$(1)/command.log)
review-chain:
	for corner in tt ss ff; do \
		code=$(call drift_code,$$corner); \
		$(SIGNOFF) sim $(CONFIG) chain --corner $$corner --at temp=27 --at code=$${code:?no trim code} --out build/review/chain_$$corner || exit 1; \
	done
review-headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss --at code=31 --out build/headroom_ss
	$(SIGNOFF) sim $(CONFIG) headroom --corner ff --at code=0 --out build/headroom_ff
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss --at code=31 --at temp=85 --at vdd=1.62 --out build/headroom_ss_hot
	$(SIGNOFF) sim $(CONFIG) headroom --corner ff --at code=31 --at temp=85 --at vdd=1.62 --out build/headroom_ff_hot
review-cpu:
	$(SIGNOFF) sim $(CONFIG) sweep_cpu --corner tt
# The replica of the trim search beside the filter and alone, from review/replica.toml, whose rows CI does not
# run (the pending file says why)
REPLICA_REVIEW := review/replica.toml
review-replica:
	$(SIGNOFF) sim $(REPLICA_REVIEW) irr_replica -j 8 --out build/review/irr_replica
	$(SIGNOFF) sim $(REPLICA_REVIEW) replica -j 6 --out build/review/replica
	$(SIGNOFF) sim $(REPLICA_REVIEW) replica_start -j 8 --out build/review/replica_start
	$(SIGNOFF) sim $(REPLICA_REVIEW) replica_power --corner tt --out build/review/replica_power
	$(SIGNOFF) sim $(REPLICA_REVIEW) codes_replica --out build/review/codes_replica
review-redraw:
	$(SIGNOFF) sim $(CONFIG) irr --corner ss --samples 4 --out build/redraw

# Crossings of the specification's ranges, from review/crossings.toml. Each run goes on when one
# before it misses a row, headroom takes the code that the trim run at 1 pF chose, and the
# common-mode loops are read at both temperature ends and both supply ends.
CROSSINGS := review/crossings.toml
CROSSING_FLAGS := --samples 0 -j 3
define crossing
	-$(SIGNOFF) sim $(CROSSINGS) unit --corner $(1) $(CROSSING_FLAGS) --out build/review/crossings_$(1)_unit
	-$(SIGNOFF) sim $(CROSSINGS) cmfb_loop --corner $(1) --at temp=-20,85 --at vdd=1.62,1.98 $(CROSSING_FLAGS) --out build/review/crossings_$(1)_cmfb_loop
	-$(SIGNOFF) sim $(CROSSINGS) bias_startup --corner $(1) --at temp=$(2) --at vdd=$(3) $(CROSSING_FLAGS) --out build/review/crossings_$(1)_bias_startup
	-$(SIGNOFF) sim $(CROSSINGS) codes --corner $(1) $(CROSSING_FLAGS) --out build/review/crossings_$(1)_codes
	-$(SIGNOFF) sim $(CROSSINGS) trim --corner $(1) --at temp=$(2) --at vdd=$(3) --at cload=1p,1.5p $(CROSSING_FLAGS) --out build/review/crossings_$(1)_trim
	-code=$$(sed -n 's/^code = //p' build/review/crossings_$(1)_trim/spec/trim/$(1)_cload_1p_*/command.log); \
	$(SIGNOFF) sim $(CROSSINGS) headroom --corner $(1) --at temp=$(2) --at vdd=$(3) --at code=$${code:?no trim code} $(CROSSING_FLAGS) --out build/review/crossings_$(1)_headroom
endef
.PHONY: review-crossings review-mixed
review-crossings:
	$(call crossing,xs_cold,-20,1.62)
	$(call crossing,xf_hot_rc,85,1.62)
	$(call crossing,xf_hot,85,1.62)

# The mixed transistor corners at the two hot points of the headroom run, where the balance of the NMOS
# and PMOS thresholds sets the room of the CMFB input pair, with the common-mode loops at both ends of both ranges
define mixed
	-$(SIGNOFF) sim $(CROSSINGS) headroom --corner $(1) --at code=31 --at vdd=1.62 $(CROSSING_FLAGS) --out build/review/mixed_$(1)_headroom_code31
	-$(SIGNOFF) sim $(CROSSINGS) headroom --corner $(1) --at code=0 --at vdd=1.98 $(CROSSING_FLAGS) --out build/review/mixed_$(1)_headroom_code0
	-$(SIGNOFF) sim $(CROSSINGS) cmfb_loop --corner $(1) --at temp=-20,85 --at vdd=1.62,1.98 $(CROSSING_FLAGS) --out build/review/mixed_$(1)_cmfb_loop
endef
review-mixed:
	$(call mixed,xfs_hot)
	$(call mixed,xsf_hot)

# The common-mode loops at the lightest permitted output load, where section3's small grounded capacitor
# leaves the node 3 loop with the least capacitance, at the cmfb_pm row's temperatures and supplies
.PHONY: review-light-load
review-light-load:
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) cmfb_loop --corner $$corner --at cload=0.5p --at temp=-20,85 --at vdd=1.62,1.98 \
			-j 4 --out build/review/light_load_$$corner || exit 1; \
	done

# MODEL RECORD AND DATASHEET, RECORDED IN doc/review_runs.rst AND doc/datasheet.rst
# The spread runs take the code that the model run trimmed at each corner, and go on past a sample that
# fails, because the record counts the pairs that it gets.
REVIEW := build/review
trimmed_code = $$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["code"])' $(REVIEW)/model/spec/model/$(1)/parameters.json)

review-model: model
	$(SIGNOFF) sim $(CONFIG) model --samples 0 --out $(REVIEW)/model
review-budget: model
	$(SIGNOFF) sim $(CONFIG) budget --samples 0 --out $(REVIEW)/budget_nominal
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) budget --corner $$corner --samples 16 --out $(REVIEW)/budget_$$corner || exit 1; \
	done
review-spread: review-model
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) spread --corner $$corner --samples 32 --at code=$(call trimmed_code,$$corner) \
			--out $(REVIEW)/spread_$$corner; \
	done
review-irr: model
	$(SIGNOFF) sim $(CONFIG) irr --samples 16 --out $(REVIEW)/irr
	$(SIGNOFF) sim $(CONFIG) codes --out $(REVIEW)/codes

model-record: review-spread review-irr
	$(PYTHON) model/record.py $(REVIEW) doc/data/model_record.csv

budget-sweep: review-budget
	$(PYTHON) model/budget_sweep.py $(REVIEW)/budget_nominal/spec/budget/tt/response.json doc/data/budget_sweep.csv

# plots need matplotlib: pip install -r doc/requirements.txt
datasheet: model-record budget-sweep
	$(PYTHON) doc/datasheet_data.py curves $(REVIEW) doc/data
	$(PYTHON) doc/plots.py doc/data doc

# LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png schematics

# The section schematics are written from the count table first, so that a changed count moves the drawing
# and its LVS reference together.
SECTION_GDS := $(foreach n,1 2 3,build/layout/section$(n).gds)
layout: schematics $(SECTION_GDS) build/layout/replica.gds

schematics:
	$(PYTHON) cells/make_sections.py

build/layout/section%.gds: layout/section%.tcl layout/helpers.tcl cells/ladder.txt
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	test -s $@

# The replica takes its unit counts and small devices' sizes from its schematic.
build/layout/replica.gds: layout/replica.tcl layout/helpers.tcl cells/replica.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	test -s $@

layout-png: $(foreach n,1 2 3,doc/section$(n)_layout.png) doc/replica_layout.png

doc/%_layout.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
