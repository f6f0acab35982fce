KIT ?= sky130
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tables size design views layout points cell signoff unit test wiring prediction confirm rings

all: signoff

# SETUP
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e .
	touch $@

# DEVICE TABLES
TABLE_KITS := sky130 sg13g2

tables: setup
	for kit in $(TABLE_KITS); do $(PYTHON) -m eggtimer tables --kit $$kit || exit 1; done

build/tables/$(KIT)/tt.npz: | setup
	$(PYTHON) -m eggtimer tables --kit $(KIT)

# SIZING
# size writes the search's sizes, prediction and schematics into build/KIT/sized, where signoff's rebuilt check holds
# them equal to the committed ones; design copies them into designs/KIT.
SIZED := build/$(KIT)/sized

size: setup build/tables/$(KIT)/tt.npz
	$(PYTHON) -m eggtimer size --kit $(KIT) --out $(SIZED)
	$(PYTHON) -m eggtimer.views --kit $(KIT) --sizes $(SIZED)/vco.sizes.toml --out $(SIZED)

design: size
	cp $(SIZED)/vco.sizes.toml $(SIZED)/vco.prediction.csv $(SIZED)/*.sch $(SIZED)/*.sym designs/$(KIT)/

# VIEWS AND LAYOUT
views: setup
	$(PYTHON) -m eggtimer.views --kit $(KIT)

layout: setup
	$(PYTHON) -m eggtimer.layout --kit $(KIT)

points: setup
	$(PYTHON) -m eggtimer.post points --kit $(KIT)

cell: views layout points

# SIGN-OFF
# The pending list is printed whatever the verdict; the exit status is signoff's.
signoff: cell size
	status=0; signoff run signoff/vco_$(KIT).toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# PREDICTION
wiring: views layout
	signoff extract signoff/vco_$(KIT).toml vco
	$(PYTHON) -m eggtimer wiring --kit $(KIT)

prediction: tables
	$(PYTHON) -m eggtimer predict --kit $(KIT)

confirm: views
	$(PYTHON) -m eggtimer confirm --kit $(KIT)

rings: tables
	$(PYTHON) -m eggtimer rings --points all

# TESTS
# Some unit tests simulate the schematic netlist, read the layout or compare the tables with ngspice, so all three
# are built first.
unit: tables views layout
	$(PYTHON) -m pytest -q

test: unit
	$(MAKE) signoff KIT=sky130
