PYTHON ?= python3
SIZES ?= design/lna.nominal.json

.PHONY: all install netlist gds extract signoff test

all: signoff

build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p build
	touch $@

install: build/installed

netlist: install
	$(PYTHON) -m kisa_gmid.netlist --sizes $(SIZES) --out build/netlist

gds: install
	$(PYTHON) -m kisa_gmid.layout.build --sizes $(SIZES) --out build/gds

extract: netlist gds
	signoff extract signoff/lna.toml lna_cap_array

signoff: netlist gds
	signoff run signoff/lna.toml

test: extract
	$(PYTHON) -m pytest -q tests
