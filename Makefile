PYTHON ?= python3
SIZES ?= design/lna.sizes.json

.PHONY: all install size netlist gds extract tables tables-check pseudores signoff test

all: install size signoff

# netlist and gds run the package from this folder without installing it,
# so a copy of the project (signoff's fault runs) never reinstalls it
build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p build
	touch $@

install: build/installed

# The sizing writes build/sizing; design/lna.sizes.json is its committed copy,
# which the netlists and layouts read and signoff compares with the rebuilt one.
size: build/sizing/lna.sizes.json

build/sizing/lna.sizes.json: $(wildcard kisa_gmid/sizing/*.py) kisa_gmid/bridge/model.py signoff/lna.limits.toml build/tables/built build/pseudores/pseudores.json
	$(PYTHON) -m kisa_gmid.sizing --out build/sizing

netlist:
	$(PYTHON) -m kisa_gmid.netlist --sizes $(SIZES) --out build/netlist

gds:
	$(PYTHON) -m kisa_gmid.layout.build --sizes $(SIZES) --out build/gds

extract: netlist gds
	signoff extract signoff/lna.toml lna_cap_array

# the tables are rebuilt when the sweep, the table format or the corners change
build/tables/built: kisa_gmid/tables/sweep.py kisa_gmid/tables/table.py kisa_gmid/spice.py kisa_gmid/corners.py signoff/lna.limits.toml | build/installed
	$(PYTHON) -m kisa_gmid.tables --out build/tables --plots build/plots
	touch $@

tables: build/tables/built

# the tables against a second simulation, on the tables already built; run
# from this folder so that a copy of the project checks its own lookup
tables-check:
	$(PYTHON) -m pytest -q tests/test_tables_second_source.py

pseudores: build/pseudores/pseudores.json

build/pseudores/pseudores.json: $(wildcard kisa_gmid/pseudores/*.py) kisa_gmid/spice.py kisa_gmid/corners.py | build/installed
	$(PYTHON) -m kisa_gmid.pseudores --out build/pseudores

signoff: size netlist gds
	signoff run signoff/lna.toml

test: install tables pseudores size extract
	$(PYTHON) -m pytest -q tests
