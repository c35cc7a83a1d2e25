# VIEL regulator
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/viel.toml

.PHONY: all deps sim test signoff clean

all: test

# Python packages for the tests and the plots
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# regulator at the typical corner, the function bench
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# measurement tests on known signals
test: deps
	$(PYTHON) -m pytest -q tests

# full sign-off of every configuration
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
