# prism-tile: one target per product; files as targets.
# `make`       builds .venv and every netlist and layout that a signoff config lists, into build/
# `make test`  pytest, the build, the layout check, `signoff run` on every signoff/*.toml, then
#              prints signoff/pending

PY      := .venv/bin/python
SRC     := $(shell find src/prism_tile -name '*.py')
IHP     := xbody_pair xbody_pair_self xbody_pair_p xbody_pair_p_self reuse_stack cascode_mirror mim_array guard_ring
MOSCELLS := xbody_pair xbody_pair_self xbody_pair_p xbody_pair_p_self reuse_stack cascode_mirror
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIEWS   := $(foreach c,$(IHP),build/gds/$(c).gds build/netlist/$(c).spice)

.PHONY: all test pytest signoff check-layout

all: $(VIEWS)

.venv/done: pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

build/gds/%.gds build/netlist/%.spice: $(SRC) .venv/done
	PYTHONPATH=src $(PY) -m prism_tile.cli build $* --kit ihp-sg13g2 --out build

check-layout: all
	@rc=0; for c in $(MOSCELLS); do PYTHONPATH=src $(PY) -m prism_tile.cli check-layout $$c --kit ihp-sg13g2 --build build || rc=1; done; exit $$rc

pytest: all
	$(PY) -m pytest -q

signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

test: all
	@rc=0; \
	$(PY) -m pytest -q || rc=1; \
	$(MAKE) --no-print-directory check-layout || rc=1; \
	for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$rc
