PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := jotal_inv_8 jotal_tap jotal_dfftspc_4 jotal_dffpl_4
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/jotal_site.lef
SOURCES := $(wildcard jotal/*.py jotal/pcells/*.py) tech/jotal.toml

WELLTAP := jotal_tap
LOGIC := jotal_inv_8
SEQUENTIAL := jotal_dfftspc_4 jotal_dffpl_4
CHARACTERISED := $(LOGIC) $(SEQUENTIAL)
LIBS := build/lib/jotal__tt_025C_1v80.lib build/lib/jotal__ss_100C_1v60.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)
CHARACTERISER := $(wildcard jotal/characterise/*.py) characterise/settings.toml

.SECONDEXPANSION:
.DELETE_ON_ERROR:
.PHONY: all cells lef extract characterise liberty verilog datasheets benches-record sweep rules \
	extra-drc extra-drc-sweep interpolation offset-study mismatch-study mismatch-record retention-study \
	fault-patches template \
	test pytest signoff pending lock views clean

all: cells lef extract characterise liberty verilog datasheets sweep

# SET-UP
# Every target needs the Python packages, so their stamp is an included makefile,
# which make brings up to date before it reads the rest, in any target and on a fresh machine.
include build/setup.mk

build/setup.mk: requirements.txt
	@start=$$(date +%s); \
	$(PYTHON) -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt && \
	mkdir -p $(@D) && echo "# Python packages of requirements.txt are installed" > $@ && \
	echo "stage setup: $$(( $$(date +%s) - start )) s"

cells: $(GDS)

build/gds/%.gds: cells/%/layout.py $(SOURCES)
	$(PYTHON) $< $@

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl jotal/views/lef.py jotal/templates/macro.lef.j2
	$(PYTHON) -m jotal.views.lef $@ --cell $* --gds $< --cdl cells/$*/$*.cdl \
		$(if $(filter $*,$(WELLTAP)),--class "CORE WELLTAP")

build/lef/jotal_site.lef: tech/jotal.toml jotal/views/lef.py jotal/templates/site.lef.j2
	$(PYTHON) -m jotal.views.lef $@ --site

extract: $(CHARACTERISED:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/jotal.toml $*

# CHARACTERISATION
# The two corners run side by side. Within a corner every part of a cell has an ngspice process of its own:
# a combinational cell is one part, and a flop three (grid, constraint searches, midpoints).
CHARACTERISE_JOBS ?= 4

characterise:
	@$(MAKE) --no-print-directory -j2 build/characterise/tt/results.json build/characterise/ss/results.json

build/characterise/%/results.json: $(CHARACTERISED:%=build/extracted/%.spice) $(CHARACTERISER)
	$(PYTHON) -m jotal.characterise $* $(CHARACTERISED) --jobs $(CHARACTERISE_JOBS)

liberty: $(LIBS)

build/lib/jotal__tt_025C_1v80.lib: build/characterise/tt/results.json lef jotal/views/liberty.py jotal/templates/liberty.lib.j2
	$(PYTHON) -m jotal.views.liberty $< $@ --cells $(CELLS) --lef build/lef

build/lib/jotal__ss_100C_1v60.lib: build/characterise/ss/results.json lef jotal/views/liberty.py jotal/templates/liberty.lib.j2
	$(PYTHON) -m jotal.views.liberty $< $@ --cells $(CELLS) --lef build/lef

# INTERPOLATION CHECK
# OpenSTA reads each corner's Liberty at the midpoints that the characteriser simulated.
interpolation: build/lib/jotal__tt_025C_1v80.lib build/lib/jotal__ss_100C_1v60.lib
	$(PYTHON) -m jotal.checks.interpolation build/characterise/tt/results.json build/lib/jotal__tt_025C_1v80.lib \
		--cells $(CHARACTERISED) --out build/interpolation/tt
	$(PYTHON) -m jotal.checks.interpolation build/characterise/ss/results.json build/lib/jotal__ss_100C_1v60.lib \
		--cells $(CHARACTERISED) --out build/interpolation/ss

verilog: $(VERILOG)

build/verilog/%.v: build/lib/jotal__tt_025C_1v80.lib cells/$$*/$$*.cdl characterise/settings.toml \
		jotal/views/verilog.py jotal/templates/cell.v.j2
	$(PYTHON) -m jotal.views.verilog $* $@ --liberty $<

datasheets: $(DATASHEETS)

# Datasheets read the committed views, so make views remakes them after copying.
build/datasheets/%.md: lib/jotal__tt_025C_1v80.lib lib/jotal__ss_100C_1v60.lib lef/%.lef cells/$$*/$$*.cdl \
		doc/datasheets/benches.csv signoff/jotal.toml jotal/views/datasheet.py jotal/views/benches.py \
		jotal/templates/datasheet.md.j2
	$(PYTHON) -m jotal.views.datasheet $* $@

# Run by hand after a signoff run, because the record names the commit and the date.
benches-record:
	$(PYTHON) -m jotal.views.benches build/signoff/jotal/spec/values.csv doc/datasheets/benches.csv

# The sweep is remade on every call, because a fault's patch must show in it.
sweep:
	$(PYTHON) -m jotal.sweep build/pcells
	$(PYTHON) cells/guard_pair/layout.py build/pcells/guard_pair.gds

rules:
	$(PYTHON) -m jotal.checks.rule_sources

extra-drc: cells sweep
	$(PYTHON) -m jotal.checks.extra_drc $(GDS) build/pcells/*.gds

extra-drc-sweep:
	$(PYTHON) -m jotal.checks.extra_drc build/pcells/*.gds

# Reads the report of the last signoff run of signoff/pcells.toml
offset-study:
	$(PYTHON) -m jotal.study.offset build/signoff/pcells/report.json

# Both read the report of the last signoff run of signoff/jotal.toml. The margins samples run
# inside signoff, so their time is taken from the first sample's deck to the last sample's log.
MARGINS = build/signoff/jotal/spec/margins

mismatch-study:
	$(PYTHON) -m jotal.study.mismatch build/signoff/jotal/report.json build/mismatch.md
	@first=$$(stat -c %Y $(MARGINS)/*/run.sp | sort -n | head -1); \
	last=$$(stat -c %Y $(MARGINS)/*/run.log | sort -n | tail -1); \
	echo "mismatch samples: $$(( last - first )) s inside signoff"

# At 125 C, where the keepers' offsets (tens to hundreds of uV) stand well above ngspice's
# voltage tolerance of 1 uV. At 25 C they are near it, and a rerun does not reproduce them.
retention-study:
	for folder in build/signoff/jotal/spec/retention/*_temp_125*; do \
		$(PYTHON) -m jotal.study.retention $$folder || exit 1; \
	done

mismatch-record:
	$(PYTHON) -m jotal.study.mismatch build/signoff/jotal/report.json doc/mismatch.md \
		--commit $$(git rev-parse --short HEAD)

fault-patches:
	$(PYTHON) tests/cases/faults/table_faults.py
	$(PYTHON) tests/cases/faults/code_faults.py

FLOPS := jotal_dfftspc_4 jotal_dffpl_4 jotal_dfrtspc_4

template: $(CELLS:%=template-%)

# No file is made, so every call checks every cell.
template-%: build/gds/%.gds cells/$$*/$$*.cdl jotal/checks/template.py
	$(PYTHON) -m jotal.checks.template --gds $< --cdl cells/$*/$*.cdl --cell $* \
		$(if $(filter $*,$(FLOPS)),--flop)

# Each stage prints its time, and a failing stage stops the run.
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call stage,layouts LEF extraction,$(MAKE) --no-print-directory cells lef extract sweep)
	@$(call stage,characterisation,$(MAKE) --no-print-directory characterise liberty interpolation verilog datasheets)
	@$(call stage,rule sources own deck template,$(MAKE) --no-print-directory rules extra-drc template)
	@$(call stage,pytest,$(PYTHON) -m pytest -q tests)
	@$(call stage,signoff cells,signoff run signoff/jotal.toml)
	@$(call stage,mismatch study,$(MAKE) --no-print-directory mismatch-study)
	@$(call stage,retention study,$(MAKE) --no-print-directory retention-study)
	@$(call stage,signoff pcells,signoff run signoff/pcells.toml)
	@$(call stage,offset study,$(MAKE) --no-print-directory offset-study)
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/jotal.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

lock:
	cd ../shared/lock && find . -type f ! -name pending | while read file; do \
		install -D -m 644 "$$file" "$(CURDIR)/$$file"; done

views: lef liberty verilog
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(MAKE) --no-print-directory datasheets
	mkdir -p doc/datasheets && cp build/datasheets/*.md doc/datasheets/

clean:
	rm -rf build
