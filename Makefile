PYTHON ?= python3
SIZES ?= design/lna.nominal.json

.PHONY: all install netlist gds extract signoff test

all: install signoff

# netlist and gds run the package from this folder without installing it,
# so a copy of the project (signoff's fault runs) never reinstalls it
build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p build
	touch $@

install: build/installed

netlist:
	$(PYTHON) -m kisa_gmid.netlist --sizes $(SIZES) --out build/netlist

gds:
	$(PYTHON) -m kisa_gmid.layout.build --sizes $(SIZES) --out build/gds

extract: netlist gds
	signoff extract signoff/lna.toml lna_cap_array

signoff: netlist gds
	signoff run signoff/lna.toml

test: install extract
	$(PYTHON) -m pytest -q tests
