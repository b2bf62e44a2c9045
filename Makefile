PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := irr noise im3 func trim idd startup trimbank headroom stages network

.PHONY: all tt test pytest signoff clean

all: tt

# the filter at the typical corner, with its results table
tt:
	signoff sim signoff/patpoly.toml $(TT_BENCHES) --corner tt --samples 0
	cat build/signoff/patpoly.sim.$(subst $() ,+,$(TT_BENCHES))/spec/table.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
