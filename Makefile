# bosun-clock build, tests and runs

BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
CORNER ?= tt_25C_1v80

.PHONY: all meas test test-meas loop signoff plots clean

all: meas cosim

# C++ measurements (and the loop model later)
meas:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j 4

test-meas: meas
	cd $(CMAKE_BUILD) && ctest --output-on-failure

include rtl/rtl.mk

# Every test of the project's own code
test: test-rtl test-meas

# The locked run at 1 GHz, typical corner
loop: all
	signoff sim signoff/bosun.toml loop --corner $(CORNER)

signoff: all
	signoff run signoff/bosun.toml

plots: all
	bash doc/plots/make_plots.sh

clean:
	rm -rf $(BUILD)
