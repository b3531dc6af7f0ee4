SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff pytest demo pending lvstress

all: test

-include tb/logic.mk
-include sizing/sizing.mk

# MAIN JOB
demo:
	signoff sim signoff/kokvane.toml outputs --corner tt --out build/demo
	signoff sim signoff/kokvane.toml decision --corner tt --out build/demo

# TESTS
pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

# GENERATED BENCH FILES
# The stress window runs from enable to the end of the outputs bench's transient.
lvstress:
	python3 -m kokvane.lvstress --start 1n --stop 32n
