PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := ztc rref ota mirror trim bias startup cvg
LEAVES := $(LAYOUTS:%=nutrex_%)

.PHONY: all tables sizing netlists gds lef plot test pytest signoff crossings model sweeps noise \
	mismatch tceff-scan ramps top-loads docs clean

all: tables sizing netlists gds lef

tables:
	$(PYTHON) design/gmid.py --out build/gmid

sizing:
	$(PYTHON) design/ztc_sizing.py --out build/ztc | tee build/ztc_sizing.txt

netlists:
	$(PYTHON) design/gen_arrays.py --check
	for c in $(CONFIGS); do signoff validate $$c || exit 1; done

gds: $(LAYOUTS:%=build/gds/nutrex_%.gds) build/gds/nutrex.gds

# one script a cell
build/gds/nutrex_%.gds: layout/%.py layout/devices.py layout/output.py
	$(PYTHON) $< --out build/gds

# the top cell places the leaves' GDS
build/gds/nutrex.gds: layout/top.py layout/devices.py layout/output.py $(LAYOUTS:%=build/gds/nutrex_%.gds)
	$(PYTHON) layout/top.py --out build/gds

# doc/img/core.png and macro.png are generated here by layout/plot.py
plot: gds
	$(PYTHON) layout/plot.py --gds build/gds --out doc/img/core.png
	$(PYTHON) layout/plot.py --macro build/gds/nutrex.gds --out doc/img/macro.png

# the macro's LEF from its GDS, by Magic
lef: build/lef/nutrex.lef

build/lef/nutrex.lef: build/gds/nutrex.gds layout/lef.tcl
	@mkdir -p build/lef
	rm -f $@
	GDS=$< LEF=$@ $(MAGIC) layout/lef.tcl < /dev/null > build/lef/nutrex.log 2>&1 || \
	  { tail -n 20 build/lef/nutrex.log; rm -f $@; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for c in $(CONFIGS); do signoff run $$c || exit 1; done

# two simulations at a time, since the cores are shared
# The working point's device probes need the schematic, so op runs on its own.
CROSSINGS := ss_res_low_hot,ss_res_low_cold,ff_res_high,ff_hot_low_supply,ss_cold_high_supply
crossings: gds
	@mkdir -p build
	signoff sim crossings/crossings.toml op --corner $(CROSSINGS) --schematic -j 2 \
	  --out build/crossings_op > build/crossings_op.log 2>&1 || { tail -n 20 build/crossings_op.log; exit 1; }
	signoff run crossings/crossings.toml -j 2 > build/crossings.log 2>&1; status=$$?; \
	  tail -n 30 build/crossings.log; exit $$status

# outside CI: the model bench's records at the three corners, and what is made from them
model:
	signoff sim signoff/nutrex.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model

sweeps: model noise mismatch
	day=$$(date -u -r build/model/spec/model/tt/record/model.json +%F); \
	  $(PYTHON) doc/make_sweeps.py --run build/model \
	  --stamp "signoff sim signoff/nutrex.toml model, $$day"

# each signoff sim empties its folder, so the three corners run in one call
noise:
	signoff sim signoff/nutrex.toml noise --corner tt,ss_cold,ff_hot -j 2 --out build/noise
	$(PYTHON) doc/make_noise.py build/noise/spec/noise/tt build/noise/spec/noise/ss_cold \
	  build/noise/spec/noise/ff_hot

# block mismatch samples at tt, two simulations at a time; needs the model record at tt
# command.txt is written after each run, since signoff empties its folder when it starts
mismatch: model
	@mkdir -p build/mismatch
	for b in ztc rref ota mirror; do \
	  cmd="signoff sim signoff/nutrex_$$b.toml $$b --corner tt --samples 30 -j 2 --out build/mismatch/$$b"; \
	  $$cmd > build/mismatch/$$b.log 2>&1 || { tail -n 20 build/mismatch/$$b.log; exit 1; }; \
	  echo "$$cmd" > build/mismatch/$$b/command.txt; \
	done
	$(PYTHON) doc/make_mismatch.py build/mismatch/ztc build/mismatch/rref build/mismatch/ota \
	  build/mismatch/mirror

# TCeff on the model with k and the resistor's body share scaled, at the corners and three crossings
tceff-scan: model
	signoff sim crossings/crossings.toml model --corner ff_res_high,ff_hot_low_supply,ss_cold_high_supply \
	  -j 2 --out build/crossings_model
	$(PYTHON) design/tceff_scan.py --run build/model build/crossings_model \
	  --replica 0.80 1.10 0.02 --body 0.72 1.0 0.04

# outside CI: supply ramps of 1 us, 10 us and 1 ms at the three corners, codes 0, 32 and 63
# `make ramps RAMPS_VIEW=--schematic` runs the schematics. doc/startup.md lists a failed run as a miss.
RAMPS_VIEW ?=
RAMPS := signoff sim signoff/nutrex.toml ramps --corner tt,ss_cold,ff_hot --at tramp=1u,10u,1m \
	$(RAMPS_VIEW) -j 2 --out build/ramps
ramps:
	@mkdir -p build
	$(RAMPS) > build/ramps.log 2>&1; status=$$?; tail -n 12 build/ramps.log; \
	  test $$status -eq 0 || echo "signoff sim exited with $$status"
	$(PYTHON) doc/make_startup.py --run build/ramps --command "$(strip $(RAMPS))"

# the drawn top's own loads of vg, a and b into benches/loop.sp, from its extraction and the leaves'
top-loads: gds
	signoff extract signoff/nutrex_macro.toml nutrex
	signoff extract signoff/nutrex.toml $(LEAVES)
	$(PYTHON) design/top_loads.py

# results tables and datasheet plots from the last `make signoff`, the macro table from the LEF
docs: build/lef/nutrex.lef
	day=$$(date -u -r build/signoff/nutrex/report.json +%F); \
	  $(PYTHON) doc/make_results.py --run build/signoff/nutrex \
	    --stamp "signoff run signoff/nutrex.toml, $$day" && \
	  $(PYTHON) doc/make_plots.py --run build/signoff/nutrex \
	    --stamp "signoff run signoff/nutrex.toml, $$day" && \
	  $(PYTHON) doc/make_macro.py --lef build/lef/nutrex.lef

clean:
	rm -rf build
