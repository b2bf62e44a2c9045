PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := irr noise im3 func trim idd startup trimbank headroom stages network

.PHONY: all deps tt test pytest signoff clean

all: tt

# Python packages the benches and tests import
deps: build/deps.stamp

build/deps.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	mkdir -p build && touch $@

# the filter at the typical corner, with its results table
tt: deps
	signoff sim signoff/patpoly.toml $(TT_BENCHES) --corner tt --samples 0; status=$$?; \
	cat build/signoff/patpoly.sim.$(subst $() ,+,$(TT_BENCHES))/spec/table.md; exit $$status

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
