# DATASHEET PLOTS
# The PNGs in doc/ from the datasheet's own benches and from the signoff run that `make test`
# leaves in build/signoff/kokvane. Not part of CI.
DATASHEET_SIGNOFF ?= build/signoff/kokvane
DATASHEET_JOBS ?= 2

.PHONY: datasheet
datasheet: build/extracted/qvco_core_merged.spice
	signoff sim datasheet/datasheet.toml tune_curve --corner tt,slow,fast -j $(DATASHEET_JOBS) --out build/datasheet/tune_curve
	signoff sim datasheet/datasheet.toml startup_wave --corner slow -j 1 --out build/datasheet/startup_wave
	python3 -m kokvane.plots $(DATASHEET_SIGNOFF) build/datasheet doc
