# stagesizer: the tool, the primitives and tia_pair on IHP SG13G2
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; $(1)'

PRIMS := prim_nmos_hv prim_pmos_hv prim_rppd prim_cmim prim_npn13g2
ARRAYS := arr_npn_q1 arr_npn_q2 arr_npn_q3 arr_npn_q4 arr_npn_q1_short \
	arr_rppd_rs arr_rppd_rl1 arr_rppd_rf arr_rppd_rl2 arr_rppd_re2 arr_rppd_rc4
BLOCKS := tia_bias tia_core tia_replica tia_pair
SIZES := designs/tia_pair/sizes.toml
BENCHES := char_rppd char_cmim char_nmos_hv char_pmos_hv char_npn13g2 bias_char bias_startup \
	tia_pair_op tia_pair_ac tia_pair_noise tia_pair_step tia_pair_offset tia_pair_psrr tia_pair_startup

NETLISTS := $(PRIMS:%=build/spice/%.spice) $(ARRAYS:%=build/spice/%.spice) $(BLOCKS:%=build/spice/%.spice) $(BENCHES:%=build/benches/%.spice)
GDS := $(PRIMS:%=build/gds/%.gds) $(ARRAYS:%=build/gds/%.gds) build/gds/tia_bias.gds build/gds/tia_pair.gds

.PHONY: all netlists gds sheets test test-method signoff signoff-tia_bias signoff-tia_pair check tables size apply mc mc-draws variant crossings lef osdi datasheet currents

all: netlists gds

netlists: $(NETLISTS)

# cells netlisted as subcircuits for LVS and for the benches
build/spice/%.spice: xschem/prims/%.sch xschem/prims/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(call XSCHEM,set top_is_subckt 1) -o $(@D) -N $(@F) $< </dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* to $@"; exit 1; }
	@! grep -n 'IS MISSING' $@

# tia_pair and its parts, netlisted hierarchically as subcircuits
build/spice/tia_%.spice: xschem/tia_%.sch $(wildcard xschem/tia_*.sch xschem/tia_*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(call XSCHEM,set top_is_subckt 1) -o $(@D) -N $(@F) $< </dev/null
	@grep -q '^\.subckt tia_$*\b' $@ || { echo "xschem wrote no subcircuit tia_$* to $@"; exit 1; }
	@! grep -n 'IS MISSING' $@

# extra prerequisites go on explicit targets, since GNU make reads a pattern rule without a recipe as a cancelled rule
build/benches/bias_char.spice build/benches/bias_startup.spice: xschem/tia_bias.sch xschem/tia_bias.sym
$(patsubst %,build/benches/%.spice,$(filter tia_pair_%,$(BENCHES))): $(wildcard xschem/tia_*.sch xschem/tia_*.sym) views/tia_pair.sym

build/benches/%.spice: xschem/benches/%.sch $(wildcard xschem/prims/*.sch xschem/prims/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(call XSCHEM,) -o $(@D) -N $(@F) $< </dev/null
	@grep -q '^\.control' $@ || { echo "xschem wrote no control block to $@"; exit 1; }
	@! grep -n 'IS MISSING' $@

gds: $(GDS)

build/gds/%.gds: layout/build.py layout/cells.py layout/tech.py layout/arrays.py layout/route.py layout/current_table.py \
		$(wildcard layout/prims/*.py) $(SIZES) designs/tia_pair/currents.toml
	klayout -zz -r layout/build.py -rd names=$* -rd out=$(@D)

# tia_bias is drawn from its netlist
build/gds/tia_bias.gds: layout/tia_bias.py build/spice/tia_bias.spice

# tia_pair is drawn from the netlists of both TIAs and of tia_bias, and the sizes' segments
build/gds/tia_pair.gds: layout/tia_pair.py layout/tia_bias.py build/spice/tia_core.spice build/spice/tia_replica.spice \
		build/spice/tia_bias.spice

# the array test cells' schematics, written from the placement maps (committed; a test holds them to the maps)
sheets: $(ARRAYS:%=build/gds/%.gds)
	$(PYTHON) -m layout.sheets $(ARRAYS)

test: netlists gds
	$(PYTHON) -m pytest -q tests

# the method's equations, and the sizing that takes R_F's bound from eq. 3 (the eq. 3 fault's command)
test-method:
	$(PYTHON) -m pytest -q tests/method tests/topology/test_loop.py::test_stagesizer_size_on_the_tables_holds_r_f_to_the_committed_sizes

# only the last line decides: SIGNOFF PASS is signed off
signoff: netlists gds
	@mkdir -p build
	signoff run signoff/prims.toml | tee build/signoff-prims.txt
	@tail -n 1 build/signoff-prims.txt | grep -q '^SIGNOFF PASS' || { echo "prims: not signed off"; exit 1; }
	$(PYTHON) -m layout.links

# tia_bias is signed off as a cell of its own: only SIGNOFF PASS
signoff-tia_bias: build/gds/tia_bias.gds build/spice/tia_bias.spice build/benches/bias_char.spice
	@mkdir -p build
	signoff run signoff/tia_bias.toml | tee build/signoff-tia_bias.txt
	@tail -n 1 build/signoff-tia_bias.txt | grep -q '^SIGNOFF PASS' || { echo "tia_bias: not signed off"; exit 1; }

# tia_pair on its extracted layout: its run must end PASS, or OPEN with every open item on signoff/pending
signoff-tia_pair: netlists gds
	@mkdir -p build
	signoff run signoff/tia_pair.toml | tee build/signoff-tia_pair.txt
	@tail -n 1 build/signoff-tia_pair.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "tia_pair: a failure is not on signoff/pending"; exit 1; }

# the tests, then the sign-offs, each timed
check:
	@start=$$(date +%s); $(MAKE) --no-print-directory test; echo "=== make test took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; echo "=== make signoff took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-tia_bias; echo "=== make signoff-tia_bias took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-tia_pair; echo "=== make signoff-tia_pair took $$(( $$(date +%s) - start )) s"

DEVICES = $(shell $(PYTHON) -c 'from stagesizer import tables; print(*tables.DEVICES)')
# the corners are stagesizer.kit's, the one list of them
CORNERS = $(shell $(PYTHON) -c 'from stagesizer import kit; print(*kit.CORNERS)')

# the 21 device tables (three devices at seven corners), committed; each takes seconds on 4 workers
tables:
	for device in $(DEVICES); do for corner in $(CORNERS); do \
	    $(PYTHON) -m stagesizer.cli tables --device $$device --corner $$corner --workers 4 || exit 1; done; done

# the main job: tia_pair sized on the installed kit, then drawn into the schematics
size:
	@start=$$(date +%s); \
	$(PYTHON) -m stagesizer.cli size cb-tia --cpd 0.3p --rate 5G -o designs/tia_pair; \
	$(PYTHON) -m stagesizer.cli apply $(SIZES); \
	echo "=== make size took $$(( $$(date +%s) - start )) s"

# the schematics drawn again from the committed sizes, then netlisted (the halved R_F fault's build)
apply:
	$(PYTHON) -m stagesizer.cli apply $(SIZES)
	$(MAKE) --no-print-directory netlists

# the offset bench under mismatch outside CI, every run in its own folder: make mc N=1000 SEED=1 CORNER=slow
# a shared machine: a fixed number of ngspice runs at once unless WORKERS says otherwise
WORKERS ?= 2
# more samples than the 40 of the offset row and of stagesizer mc's default, for the tails of the spread
N ?= 1000
SEED ?= 1
CORNER ?= tt
mc: build/benches/tia_pair_offset.spice build/benches/tia_pair_op.spice
	$(PYTHON) -m stagesizer.cli mc --samples $(N) --seed $(SEED) --corner $(CORNER) --workers $(WORKERS)

# the draws found beyond the offset limit, a sample each (signoff/pending, stagesizer:offset-draws)
mc-draws: build/benches/tia_pair_offset.spice build/benches/tia_pair_op.spice
	$(PYTHON) -m stagesizer.cli mc --samples 1 --seed 8130 --corner slow

# a variant sized, drawn and benched at every corner on the schematic, in a copy of the project of its own,
# outside CI: make variant CPD=0.5p RATE=2.5G (its rows in build/variants/CPD_RATE/build/signoff/tia_pair/spec)
CPD ?= 0.3p
RATE ?= 5G
VARIANT = build/variants/$(CPD)_$(RATE)
variant:
	rm -rf $(VARIANT) && mkdir -p $(VARIANT)
	git ls-files | tar -cf - -T - | tar -xf - -C $(VARIANT)
	ln -s $(abspath .venv) $(VARIANT)/.venv
	cd $(VARIANT) && $(abspath $(PYTHON)) -m stagesizer.cli size cb-tia --cpd $(CPD) --rate $(RATE) -o designs/tia_pair
	cd $(VARIANT) && $(abspath $(PYTHON)) -m stagesizer.cli apply designs/tia_pair/sizes.toml
	$(MAKE) -C $(VARIANT) --no-print-directory netlists PYTHON=$(abspath $(PYTHON))
	cd $(VARIANT) && signoff run signoff/tia_pair.toml --only spec | tee build/signoff-spec.txt

# op and ac at every crossing of the ranges, outside CI
# doc/crossings.md is written by this target, also when rows are missed (exit 1), never after an error (exit 2)
crossings: build/benches/tia_pair_op.spice build/benches/tia_pair_ac.spice
	@status=0; { \
	    echo "<!-- generated by: make crossings (stagesizer crossings --workers $(WORKERS)), commit $$(git rev-parse --short HEAD); do not edit -->"; \
	    echo; echo "# tia_pair's op and ac benches at the crossings"; echo; \
	    echo "Each crossing takes the devices (MOS and HBT together), rppd, MIM, temperature and supply each at one"; \
	    echo "end of its range. A figure in bold misses its row."; echo; \
	    $(PYTHON) -m stagesizer.cli crossings --workers $(WORKERS) || status=$$?; \
	} > doc/crossings.md.part; \
	if [ $$status -le 1 ]; then mv doc/crossings.md.part doc/crossings.md; cat doc/crossings.md; \
	else rm -f doc/crossings.md.part; fi; exit $$status

lef osdi datasheet:
	@echo "make $@: not built yet; its row is in signoff/pending"; exit 1

# the per-net DC current table the router sizes wires and via stacks from (committed)
currents: build/benches/tia_pair_op.spice build/spice/tia_pair.spice
	$(PYTHON) -m layout.currents -o designs/tia_pair/currents.toml --workers $(WORKERS)

# the wiring capacitance budget per net from the bandwidth's sensitivity at slow, outside CI
.PHONY: wiring-budget
wiring-budget: build/benches/tia_pair_ac.spice
	@status=0; { \
	    echo "<!-- generated by: make wiring-budget ($(PYTHON) -m stagesizer.wiring --workers $(WORKERS)), working tree at $$(git rev-parse --short HEAD); do not edit -->"; \
	    echo; \
	    $(PYTHON) -m stagesizer.wiring --workers $(WORKERS) || status=$$?; \
	} > doc/wiring_budget.md.part; \
	if [ $$status -eq 0 ]; then mv doc/wiring_budget.md.part doc/wiring_budget.md; cat doc/wiring_budget.md; \
	else rm -f doc/wiring_budget.md.part; fi; exit $$status
