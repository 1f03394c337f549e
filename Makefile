PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/steady_boost.toml
PYTHON_EXE ?= python3
MODEL_PARAMETERS ?= model/parameters_tt.txt

.PHONY: all rtl layout pictures converter search-bench test signoff crossings deps clean

all: rtl

rtl: build/rtl/search.spice

build/rtl/search.json: rtl/search.sv rtl/synth.ys
	mkdir -p build/rtl
	cp $(LIBERTY) build/rtl/cells.lib
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/rtl/synth.log >/dev/null

build/rtl/search.spice: build/rtl/search.json rtl/netlist.py
	python3 rtl/netlist.py $< $(KIT_SPICE) $@

benches/guard.inc: benches/guard.py
	python3 $< > $@

layout: build/layout/deadtime.gds build/layout/sampler.gds build/layout/oneshot.gds

build/layout/%.gds: layout/timing_core.py circuits/%.spice
	$(PYTHON_EXE) layout/timing_core.py $*

pictures: layout
	$(PYTHON_EXE) layout/pictures.py deadtime sampler oneshot

deps:
	python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install -q numpy pytest
	$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) -m pip install -q klayout

converter: deps rtl layout
	signoff sim $(CONFIG) converter --corner tt

search-bench: rtl
	python3 benches/search_bench.py $(MODEL_PARAMETERS)

# temporary files under build/, because pytest prunes the numbered folders of /tmp
# that another session on the machine may still be using
test: deps rtl
	python3 -m pytest -q -p no:cacheprovider --basetemp=build/pytest tests

signoff: deps rtl layout
	signoff run $(CONFIG)

# block benches at the crossings of the ranges, kept out of CI
CROSSING_BENCHES := bias_startup pulse_n oneshot deadtime switch_n switch_p sampler search
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_passives_high,ss_passives_low

crossings: deps rtl layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings

clean:
	rm -rf build spec
