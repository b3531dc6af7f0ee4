SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff pytest demo pending lvstress layout

all: test

-include tb/logic.mk
-include flow/flow.mk
-include sizing/sizing.mk
-include datasheet/datasheet.mk

# MAIN JOB
demo: build/extracted/qvco_core_merged.spice
	signoff sim signoff/kokvane.toml outputs --corner tt --out build/demo
	signoff sim signoff/kokvane.toml decision --corner tt --out build/demo

# TESTS
pytest:
	python3 -m pytest -q tests

# LAYOUT
# The kit's PCells are cached under build/layout/pcells, one GDS each.
LAYOUT_SOURCES := $(wildcard layout/*.py)

layout: build/layout/qvco_core.gds

build/layout/qvco_core.gds: $(LAYOUT_SOURCES)
	python3 layout/qvco_core.py

# Magic's extraction of the drawn core, and the same netlist with its parallel devices merged,
# which every bench simulates (signoff checks it against the schematic and Magic's capacitance).
.PHONY: extracted
extracted: build/extracted/qvco_core_merged.spice

build/extracted/qvco_core_merged.spice: build/layout/qvco_core.gds kokvane/merge_parallel.py
	signoff extract -D core_netlist= --out build/extracted/run --to build/extracted/magic signoff/qvco_core.toml qvco_core
	python3 -m kokvane.merge_parallel build/extracted/magic/qvco_core.spice $@

# The layout's picture in the documents, from the drawn GDS
.PHONY: pictures
pictures: build/layout/qvco_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/qvco_core.gds doc/layout_qvco_core.png

signoff: build/extracted/qvco_core_merged.spice
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

# GENERATED BENCH FILES
# The stress window runs from 1 ns, where the outputs bench enables and the ramp bench starts its
# ramps, to 32 ns, the end of those benches' transients; the long window, to 95 ns, serves the ramp
# bench's start runs.
lvstress:
	python3 -m kokvane.lvstress --start 1n --stop 32n --long-stop 95n

# BAND EDGES
# The tuning voltages of the band's edges at tt, slow and fast, from the band_edges bench on the
# extracted core, written to benches/band_edges.toml, which the cal, codecheck and agree benches
# read. Outside CI; run it again after any change that moves the tuning.
.PHONY: band
band: build/extracted/qvco_core_merged.spice
	signoff sim datasheet/datasheet.toml band_edges --corner tt,slow,fast -j 3 --out build/band
	python3 -m kokvane.band build/band benches/band_edges.toml --source "signoff sim on $$(git describe --always --dirty)"

# CROSSINGS
# Each block's shortest bench once at every corner of crossings/crossings.toml, outside CI. The
# results go to build/crossings/, one log a run, and the summary lists every row judged there.
CROSSING_CORNERS := slow_hot fast_hot_low fast_cold_high slow_devices_fast_passives fast_devices_slow_passives
CROSSING_BENCHES := tune loopgain startup outputs stability detector comparator decision
CROSSING_JOBS ?= 6

.PHONY: crossings
crossings: build/extracted/qvco_core_merged.spice
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim crossings/crossings.toml $$1 --corner $$0 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@cat build/crossings/*.log | grep -E '^row |^[a-z_]+ [a-z_]+: ' > build/crossings/summary.txt; cat build/crossings/summary.txt
