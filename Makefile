PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizing netlists gds plot test pytest signoff crossings clean

all: tables sizing netlists gds

tables:
	$(PYTHON) design/gmid.py --out build/gmid

sizing:
	$(PYTHON) design/ztc_sizing.py --out build/ztc | tee build/ztc_sizing.txt

netlists:
	$(PYTHON) design/gen_arrays.py --check
	for c in $(CONFIGS); do signoff validate $$c || exit 1; done

gds:
	$(PYTHON) layout/core.py --out build/gds

# doc/img/core.png is generated here by layout/plot.py
plot: gds
	$(PYTHON) layout/plot.py --gds build/gds --out doc/img/core.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for c in $(CONFIGS); do signoff run $$c || exit 1; done

# two simulations at a time, since the cores are shared
crossings:
	@mkdir -p build
	signoff run crossings/crossings.toml -j 2 > build/crossings.log 2>&1; status=$$?; \
	  tail -n 30 build/crossings.log; exit $$status

clean:
	rm -rf build
