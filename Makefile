# ------------------------------------------------------------------------------------------------
# Makefile
# Views, tests and sign-off of prism-tile
# ------------------------------------------------------------------------------------------------

PY       := .venv/bin/python
TILE     := PYTHONPATH=src $(PY) -m prism_tile.cli
SRC      := $(shell find src/prism_tile -name '*.py')
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT      := ihp-sg13g2

# kits: the machine's own folder where the environment names none
export PDK_ROOT ?= /opt/pdk

# views in parallel, one job a core
MAKEFLAGS += -j$(shell nproc)

.PHONY: all test pytest signoff check-layout datasheet
.DELETE_ON_ERROR:

all:

.venv/done: pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# cells of every signoff config
build/cells.mk: $(CONFIGS) src/prism_tile/cli.py .venv/done
	@mkdir -p build
	$(TILE) cells signoff/primitives_ihp.toml > $@
	$(TILE) cells --var SKY130_CELLS signoff/primitives_sky130.toml >> $@

include build/cells.mk

VIEWS        := $(foreach c,$(CELLS),build/gds/$(c).gds build/netlist/$(c).spice)
SKY130_VIEWS := $(foreach c,$(SKY130_CELLS),build/sky130/gds/$(c).gds build/sky130/netlist/$(c).spice)

BENCH        := build/bench/lna_bias.param build/bench/devices.spice
SKY130_BENCH := build/sky130/bench/lna_bias.param build/sky130/bench/devices.spice

# the LNA on SG13G2: both variants' netlists and its benches' parameters; no layout yet
LNA_VIEWS := build/netlist/sfbcg_lna.spice build/netlist/sfbcg_lna_nobg.spice build/bench/sfbcg_lna.param

all: $(VIEWS) $(SKY130_VIEWS) $(BENCH) $(SKY130_BENCH) $(LNA_VIEWS)

build/gds/%.gds build/netlist/%.spice: $(SRC) .venv/done
	$(TILE) build $* --kit $(KIT) --out build

build/netlist/sfbcg_lna.spice: $(SRC) .venv/done
	$(TILE) build sfbcg_lna --kit $(KIT) --out build

build/netlist/sfbcg_lna_nobg.spice: $(SRC) .venv/done
	$(TILE) build sfbcg_lna_nobg --kit $(KIT) --out build

build/bench/sfbcg_lna.param: $(SRC) .venv/done
	@mkdir -p build/bench
	$(TILE) lna-params --kit $(KIT) > $@

build/sky130/gds/%.gds build/sky130/netlist/%.spice: $(SRC) .venv/done
	$(TILE) build $* --kit sky130 --out build/sky130

build/bench/lna_bias.param: $(SRC) .venv/done
	@mkdir -p build/bench
	$(TILE) bench-params --kit $(KIT) > $@

build/sky130/bench/lna_bias.param: $(SRC) .venv/done
	@mkdir -p build/sky130/bench
	$(TILE) bench-params --kit sky130 > $@

build/bench/devices.spice: $(SRC) .venv/done
	@mkdir -p build/bench
	$(TILE) bench-devices --kit $(KIT) > $@

build/sky130/bench/devices.spice: $(SRC) .venv/done
	@mkdir -p build/sky130/bench
	$(TILE) bench-devices --kit sky130 > $@

# the project's layout check on every cell with transistors, one verdict a cell and kit; a fault
# entry asks for its own kit's verdicts alone
LAYOUT_CELLS        := $(filter-out guard_ring% mim_array%,$(CELLS))
SKY130_LAYOUT_CELLS := $(filter-out guard_ring% mim_array%,$(SKY130_CELLS))
CHECKS              := $(foreach c,$(LAYOUT_CELLS),build/check/$(c).txt)
SKY130_CHECKS       := $(foreach c,$(SKY130_LAYOUT_CELLS),build/sky130/check/$(c).txt)

build/check/%.txt: build/gds/%.gds build/netlist/%.spice
	@mkdir -p $(@D)
	@$(TILE) check-layout $* --kit $(KIT) --build build > $@ || { cat $@; exit 1; }
	@tail -n 1 $@

build/sky130/check/%.txt: build/sky130/gds/%.gds build/sky130/netlist/%.spice
	@mkdir -p $(@D)
	@$(TILE) check-layout $* --kit sky130 --build build/sky130 > $@ || { cat $@; exit 1; }
	@tail -n 1 $@

check-layout: $(CHECKS) $(SKY130_CHECKS)

pytest: all
	$(PY) -m pytest -q

# every sign-off run records the commit it judged, beside its report
SIGNOFF = (signoff run $(1); rc=$$?; $(TILE) stamp $(1) || rc=1; exit $$rc)

signoff: all
	@rc=0; for c in $(CONFIGS); do $(call SIGNOFF,$$c) || rc=1; done; exit $$rc

# the sign-off run that the datasheet reads
build/signoff/primitives_ihp/report.json: $(VIEWS) $(BENCH) signoff/primitives_ihp.toml signoff/primitives_ihp.limits.toml $(wildcard benches/*/*.sp)
	$(call SIGNOFF,signoff/primitives_ihp.toml)

doc/primitives_sg13g2.md: build/signoff/primitives_ihp/report.json doc/passives_sg13g2.csv benches/xbody_pair/well_junction.sp $(SRC) .venv/done
	$(TILE) datasheet signoff/primitives_ihp.toml --kit $(KIT) > $@

build/signoff/primitives_sky130/report.json: $(SKY130_VIEWS) $(SKY130_BENCH) signoff/primitives_sky130.toml signoff/primitives_sky130.limits.toml $(wildcard benches/*/*.sp)
	$(call SIGNOFF,signoff/primitives_sky130.toml)

build/signoff/lna_ihp/report.json: $(LNA_VIEWS) signoff/lna_ihp.toml signoff/lna_ihp.limits.toml $(wildcard benches/sfbcg_lna/*.sp)
	$(call SIGNOFF,signoff/lna_ihp.toml)

doc/primitives_sky130.md: build/signoff/primitives_sky130/report.json doc/passives_sky130.csv benches/xbody_pair/well_junction_sky130.sp $(SRC) .venv/done
	$(TILE) datasheet signoff/primitives_sky130.toml --kit sky130 > $@

datasheet: doc/primitives_sg13g2.md doc/primitives_sky130.md doc/sfbcg_lna_sg13g2.md

# pytest runs on one core beside the layout check and the sign-off runs, which leave cores idle
# while their faults run one at a time; its report follows theirs
test: all
	@rc=0; \
	$(PY) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory check-layout || rc=1; \
	for c in $(CONFIGS); do $(call SIGNOFF,$$c) || rc=1; done; \
	wait $$tests || rc=1; \
	echo "== pytest"; cat build/pytest.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$rc

# the leg budgets at the low supply and 125 C, runs on the schematic outside CI
doc/legs_sg13g2.csv: build/netlist/cascode_mirror.spice build/netlist/reuse_stack.spice benches/legs/legs.sp src/prism_tile/views/legs.py
	PYTHONPATH=src $(PY) -m prism_tile.views.legs --kit ihp-sg13g2 --out $@

doc/legs_sky130.csv: build/sky130/netlist/cascode_mirror.spice build/sky130/netlist/reuse_stack.spice benches/legs/legs_sky130.sp src/prism_tile/views/legs.py
	PYTHONPATH=src $(PY) -m prism_tile.views.legs --kit sky130 --out $@

# the LNA's gm/ID tables, simulated on the kit's devices, and its sizing report, outside CI
src/prism_tile/sizing/gmid_sg13g2.csv src/prism_tile/sizing/rppd_sg13g2.csv &: benches/sizing/gmid.sp src/prism_tile/sizing/gmid.py signoff/lna_ihp.limits.toml
	PYTHONPATH=src $(PY) -m prism_tile.sizing.gmid --kit $(KIT)

doc/sizing_sg13g2.txt: src/prism_tile/sizing/gmid_sg13g2.csv src/prism_tile/sizing/rppd_sg13g2.csv $(wildcard src/prism_tile/sizing/*.py) benches/sizing/mrep.sp
	$(TILE) size --kit $(KIT) --out $@

# the LNA's ac bench at the crossings outside the config, and the half-width fault's three attempts
doc/lna_crossings_sg13g2.csv: $(LNA_VIEWS) signoff/lna_ihp.toml signoff/lna_ihp.limits.toml benches/sfbcg_lna/ac.sp src/prism_tile/views/lna_runs.py
	PYTHONPATH=src $(PY) -m prism_tile.views.lna_runs --crossings

doc/lna_attempts_sg13g2.csv: $(SRC) signoff/lna_ihp.toml signoff/lna_ihp.limits.toml $(wildcard benches/sfbcg_lna/*.sp)
	PYTHONPATH=src $(PY) -m prism_tile.views.lna_runs --attempts

# the LNA's schematic datasheet from its last sign-off run
doc/sfbcg_lna_sg13g2.md: build/signoff/lna_ihp/report.json doc/sizing_sg13g2.txt doc/lna_crossings_sg13g2.csv doc/lna_attempts_sg13g2.csv doc/ci-budget.md $(SRC)
	PYTHONPATH=src $(PY) -m prism_tile.views.lna_sheet --out $@

doc/legs_study.csv: $(SRC) $(wildcard benches/legs/*.sp)
	PYTHONPATH=src $(PY) -m prism_tile.views.legs --study --out $@

# the primitives' rows at the passive crossings, a run outside CI
doc/passives_sg13g2.csv: $(VIEWS) $(BENCH) signoff/primitives_ihp.toml signoff/primitives_ihp.limits.toml $(wildcard benches/*/*.sp) src/prism_tile/views/passives.py
	PYTHONPATH=src $(PY) -m prism_tile.views.passives --out $@

doc/passives_sky130.csv: $(SKY130_VIEWS) $(SKY130_BENCH) signoff/primitives_sky130.toml signoff/primitives_sky130.limits.toml $(wildcard benches/*/*.sp) src/prism_tile/views/passives.py
	PYTHONPATH=src $(PY) -m prism_tile.views.passives --kit sky130 --out $@
