# bosun-clock build, tests and runs

BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
CORNER ?= tt_25C_1v80
PYTHON_EXE ?= python3

.PHONY: all meas model gds extracted layout-plot test test-meas test-model loop model-bench flow signoff crossings plots clean

all: meas cosim gds extracted

# C++ measurements and the loop model around the Verilated logic
meas:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j 4

model: meas

# DCO layout, drawn by its gdstk script
DCO_GDS := $(BUILD)/gds/dco.gds

gds: $(DCO_GDS)

$(DCO_GDS): layout/dco.py ip/dco.spice
	python3 layout/dco.py --out $@

# DCO extraction that the benches simulate: Magic's, through signoff, with its parallel devices merged
DCO_EXTRACTED := $(BUILD)/extracted/dco_merged.spice

extracted: $(DCO_EXTRACTED)

$(DCO_EXTRACTED): $(DCO_GDS) layout/merge_parallel.py
	signoff extract layout/dco.toml dco --out $(BUILD)/signoff/dco_extract
	python3 layout/merge_parallel.py $(BUILD)/extracted/dco.spice $@

# Every CTest test: the measurements and the model
test-meas: meas
	cd $(CMAKE_BUILD) && ctest --output-on-failure

test-model: meas
	cd $(CMAKE_BUILD) && ctest --output-on-failure -R '^model\.'

include rtl/rtl.mk

# Every test of the project's own code
test: test-rtl test-meas

# The locked run at 1 GHz, typical corner
loop: all
	signoff sim signoff/bosun.toml loop --corner $(CORNER)

# The model bench at one corner: block fits, then the model's runs
model-bench: all
	signoff sim signoff/bosun.toml model --corner $(CORNER) --out $(BUILD)/model/$(CORNER)

# The logic through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

signoff: all
	signoff run signoff/bosun.toml

# The DCO, divider, detector and divide-by-2 benches at the crossing corners, outside CI
CROSSINGS := ss_m55C_1v71,ff_125C_1v71,ss_125C_1v71_rc_low,ff_m55C_1v89_rc_high
crossings: all
	signoff sim bench/crossings.toml dco divider detector div2_duty --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings

plots: all layout-plot
	bash doc/plots/make_plots.sh

# The DCO's layout in the kit's colours, through KLayout's Python module
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py $(DCO_GDS) --out doc/plots/dco_layout.png

clean:
	rm -rf $(BUILD)
