# robdrv build and checks

PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
BENCHES := ac tone twotone loadbenefit stability biasloops compression startup powerdown toggle model modelgain inputz psrr noise harmonics
# make MORE_BENCHES="name ..." adds benches to the typical run
BENCHES += $(MORE_BENCHES)
TYPICAL := build/typical
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes its preprocessed modules to the temporary folder under
# fixed names, so every KLayout run gets a folder of its own: two at once, as in the faults
# that make check builds side by side, otherwise delete each other's files.
KLAYOUT := TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all setup typical test check signoff layout antenna layout-png unit-sweep floor model

all: typical

# Python environment with pinned packages
setup: .venv/.done

.venv/.done: requirements.txt pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# every bench at the typical corner, one table
# The benches run side by side, TYPICAL_JOBS at a time (make TYPICAL_JOBS=4),
# the longest first. Each writes build/typical/BENCH.log. signoff sim exits 1
# for a missed row as well as for a failed run, so each bench's exit status is
# kept in $(TYPICAL) and the table script tells the two apart. It fails only
# for a bench that could not run.
TYPICAL_JOBS ?= $(shell nproc)
LONGEST := toggle powerdown model loadbenefit compression twotone harmonics
TYPICAL_RUNS := $(addprefix typical-,$(filter $(BENCHES),$(LONGEST)) $(filter-out $(LONGEST),$(BENCHES)))

.PHONY: $(TYPICAL_RUNS)

typical: setup layout
	@mkdir -p $(TYPICAL)
	@$(MAKE) --no-print-directory -j $(TYPICAL_JOBS) $(TYPICAL_RUNS)
	$(PYTHON) scripts/typical_table.py $(BENCHES)

$(TYPICAL_RUNS): typical-%:
	@mkdir -p $(TYPICAL)
	@rm -f $(TYPICAL)/$*.status
	@touch $(TYPICAL)/$*.start
	@echo "typical: $* started, log in $(TYPICAL)/$*.log"
	@start=$$(date +%s); \
	signoff sim signoff/robdrv.toml $* --corner tt --samples 0 > $(TYPICAL)/$*.log 2>&1; \
	status=$$?; \
	echo $$status > $(TYPICAL)/$*.status; \
	echo "typical: $* finished in $$(($$(date +%s) - start)) s with exit status $$status"

test: setup
	$(PYTHON) -m pytest -q

# measurement tests, then every configuration in signoff/ and the antenna rules
check: test signoff antenna

# The configurations run side by side, SIGNOFF_JOBS at a time, the driver's and the whole
# drawn driver's first, since they take the longest. Each writes build/signoff-logs/NAME.log,
# which is printed whole when it ends; a failed configuration fails the target. Each signoff
# run already keeps several simulations going (eight on an 8-core machine), so two
# configurations at a time keep the cores busy without stretching the driver's longest runs
# past their time-outs.
SIGNOFF_JOBS ?= 2
SIGNOFF_FIRST := robdrv robdrv_top
SIGNOFF_RUNS := $(addprefix signoff-,$(SIGNOFF_FIRST) $(filter-out $(SIGNOFF_FIRST),$(notdir $(basename $(CONFIGS)))))

.PHONY: $(SIGNOFF_RUNS)

signoff: setup layout model
	@mkdir -p build/signoff-logs
	@$(MAKE) --no-print-directory -j $(SIGNOFF_JOBS) $(SIGNOFF_RUNS)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

$(SIGNOFF_RUNS): signoff-%:
	@echo "signoff: signoff/$*.toml started, log in build/signoff-logs/$*.log"
	@start=$$(date +%s); \
	signoff run signoff/$*.toml > build/signoff-logs/$*.log 2>&1; \
	status=$$?; \
	cat build/signoff-logs/$*.log; \
	echo "signoff: signoff/$*.toml finished in $$(($$(date +%s) - start)) s with exit status $$status"; \
	exit $$status

# behavioural model, compiled with OpenVAF
model: build/model/robdrv.osdi

build/model/robdrv.osdi: model/robdrv.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# every block drawn, then the whole driver and its LEF abstract, rebuilt from their scripts every time
LEAVES := robdrv_input robdrv_core robdrv_follower robdrv_gmref robdrv_bias robdrv_enable

layout:
	@for leaf in $(LEAVES); do $(KLAYOUT) layout/$$leaf.py || exit 1; done
	$(KLAYOUT) layout/robdrv.py

# the kit's antenna rules, which signoff does not run, on every block and the whole driver
antenna: layout
	python3 scripts/antenna.py $(LEAVES) robdrv

# pictures of the whole driver and the drawn core for the documents
layout-png: layout
	$(KLAYOUT) layout/png.py

# records outside CI
unit-sweep: setup
	$(PYTHON) scripts/unit_sweep.py

floor: setup
	$(PYTHON) scripts/numerical_floor.py

# load_benefit attempts and the IMD3 split, written to doc/loadbenefit
.PHONY: loadbenefit-attempt1 loadbenefit-attempt2 loadbenefit-attempt3 loadbenefit-attempt4 loadbenefit-margins loadbenefit-split loadbenefit-split4

loadbenefit-attempt1: setup
	$(PYTHON) scripts/loadbenefit_study.py attempt1

loadbenefit-attempt2: setup
	$(PYTHON) scripts/loadbenefit_study.py attempt2

loadbenefit-attempt3: setup
	$(PYTHON) scripts/loadbenefit_study.py attempt3

loadbenefit-attempt4: setup
	$(PYTHON) scripts/loadbenefit_study.py attempt4 --jobs 5

loadbenefit-margins: setup
	$(PYTHON) scripts/loadbenefit_study.py margins --jobs 5

loadbenefit-split: setup
	$(PYTHON) scripts/imd3_split.py

# the split of the density load taken into the product, m = 6 with R_F2 restored to 300 ohm
loadbenefit-split4: setup
	$(PYTHON) scripts/imd3_split.py --density 6 --rf2 300 --out doc/loadbenefit/split4.rst --jobs 5

# shortest benches at the corner crossings, the reference over the corners, the OUT2 impedances
.PHONY: crossings reference-sweep out2-impedance extracted-core

crossings: setup extracted-core
	$(PYTHON) scripts/crossings.py --core build/extracted/robdrv_core.spice

reference-sweep: setup
	$(PYTHON) scripts/reference_sweep.py

out2-impedance: setup extracted-core
	$(PYTHON) scripts/out2_impedance.py --core build/extracted/robdrv_core.spice

# capacitance-only extraction of the drawn core, as the driver benches simulate it
extracted-core: layout
	signoff extract signoff/robdrv_core.toml robdrv_core

# IMD3 against output level, model and transistors at tt (doc/sweetspot.rst)
.PHONY: sweetspot datasheet

sweetspot: setup extracted-core
	$(PYTHON) scripts/sweetspot.py --core build/extracted/robdrv_core.spice

# the results tables of the README and the datasheet, from the last signoff run of every configuration
.PHONY: results
results: setup
	@test -n "$(RUN)" || { echo "make results: name the run, as in RUN=\"the CI run of revision abc1234\""; exit 1; }
	$(PYTHON) scripts/results_tables.py --run "$(RUN)"

# the whole driver's extraction with its wire resistance, as signoff/robdrv_top.toml simulates it
.PHONY: extracted-driver
extracted-driver: layout
	signoff extract signoff/robdrv_top.toml robdrv

# the datasheet's plots: gain at the five corners on the whole extracted driver, and the layout pictures
datasheet: layout-png extracted-driver
	$(PYTHON) scripts/datasheet_plots.py --netlist build/extracted/robdrv.spice
