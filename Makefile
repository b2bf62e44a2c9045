PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := irr noise im3 func trim model idd startup trimbank commonmode stages network bias follower pins supply

.PHONY: all deps tt test pytest signoff plots clean

all: tt

# Python packages the benches and tests import
deps: build/deps.stamp

build/deps.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib
	mkdir -p build && touch $@

# the filter at the typical corner, with its results table
tt: deps layout
	signoff sim signoff/patpoly.toml $(TT_BENCHES) --corner tt --samples 0 --out build/tt; status=$$?; \
	cat build/tt/spec/table.md; exit $$status

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# the drawn leaves, whose PCells need a Python with the klayout module; each GDS is remade only when its script changes
LAYOUT_PYTHON ?= $(firstword $(foreach python,$(PYTHON_EXE) $(PYTHON),$(shell $(python) -c 'import klayout.db' 2>/dev/null && echo $(python))))
LEAVES := ppf_array ppf_gm ppf_bias ppf_follower
.PHONY: layout layout-png
layout: $(LEAVES:%=build/gds/%.gds) $(LEAVES:%=build/merged/%.spice) build/lef/patpoly.lef build/route_loads.spice

# A planted fault names its leaf in REBUILD, so its patched script runs whatever time the copied GDS has.
REBUILD ?=
$(if $(REBUILD),$(shell rm -f $(REBUILD:%=build/gds/%.gds) $(REBUILD:%=build/merged/%.spice)))

build/gds/%.gds: layout/%.py layout/drawing.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "no Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/$*.py

# the top cell places the drawn leaves, so it is redrawn whenever one of them is
build/gds/patpoly.gds: $(LEAVES:%=build/gds/%.gds) layout/ppf_array.py

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/lef/patpoly.lef: build/gds/patpoly.gds layout/lef.tcl
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef.log 2>&1 || { cat build/lef.log; exit 1; }
	test -s $@ || { cat build/lef.log; echo "Magic wrote no $@"; exit 1; }

# the route loads between the blocks: the macro's extraction less the leaves' own
build/extracted/patpoly.spice: build/gds/patpoly.gds signoff/patpoly_macro.toml $(wildcard cells/*.spice)
	signoff extract signoff/patpoly_macro.toml patpoly > build/extract.patpoly.log 2>&1 || { cat build/extract.patpoly.log; exit 1; }

build/route_loads.spice: build/extracted/patpoly.spice $(LEAVES:%=build/merged/%.spice) layout/route_loads.py
	$(PYTHON) layout/route_loads.py > build/route_loads.log || { cat build/route_loads.log; exit 1; }

# signoff's own extraction of each leaf with its like parallel fingers as one instance, which
# signoff/patpoly.toml simulates (about a third of the MOS instances, the same figures)
build/merged/%.spice: build/gds/%.gds signoff/%.toml layout/merge_fingers.py
	signoff extract signoff/$*.toml $* > build/extract.$*.log 2>&1 || { cat build/extract.$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py $*

layout-png: deps layout
	$(PYTHON) layout/picture.py ppf_array ppf_gm patpoly

# SIGNOFF_FLAGS passes on --release for the release run.
SIGNOFF_FLAGS ?=

# Every configuration runs at once, so the leaves' DRC, LVS and extraction stay off the models
# configuration's critical path. Each log is printed whole when its run ends.
signoff: layout
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config $(SIGNOFF_FLAGS) > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; done; \
	status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; echo "== signoff run signoff/$${run#*:}.toml"; cat build/logs/$${run#*:}.log; done; \
	exit $$status

# every block's shortest bench at each crossing, outside CI (CROSSINGS and BENCHES take names with commas)
CORES ?= 2
.PHONY: crossings
crossings: deps layout
	$(PYTHON) -m patpoly.crossings --crossings "$(CROSSINGS)" --benches "$(BENCHES)" --name "$(NAME)" --cores $(CORES) \
	  --invocation "make crossings$(if $(filter-out 2,$(CORES)), CORES=$(CORES))$(if $(CROSSINGS), CROSSINGS=$(CROSSINGS))$(if $(BENCHES), BENCHES=$(BENCHES))$(if $(NAME), NAME=$(NAME))"

# the model's trim yield in both bands, 1000 dies at each corner, recorded in runs/yield.md (outside CI)
.PHONY: yield
yield: deps layout
	$(PYTHON) -m patpoly.dies yield

# every notch order and first-network resistor area on the model's dies, recorded in runs/notch_order.md (outside CI)
.PHONY: order
order: deps layout
	$(PYTHON) -m patpoly.dies notch_order

# the datasheet's curves of both bands from a finished run holding irr and irr_band2 (RUN, named by LABEL) and the model's dies
RUN ?= build/signoff/patpoly
plots: deps
	@test -n "$(LABEL)" || { echo "plots: give LABEL, the name of the run in RUN"; exit 1; }
	$(PYTHON) -m patpoly.plots --run $(RUN) --label "$(LABEL)" --yield runs/yield.json --out doc/plots

clean:
	rm -rf build
