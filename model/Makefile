# comiro loop model: the C++ sources around the Verilated comiro_ctrl, built outside the tree

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL := $(ROOT)/model
BUILD ?= $(ROOT)/build/model
VERILATOR ?= verilator
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_OPT ?= -O1

# the package first, then every other module of the logic except the d_cosim wrapper
RTL := $(ROOT)/rtl/comiro_pkg.sv $(filter-out $(ROOT)/rtl/comiro_pkg.sv $(ROOT)/rtl/comiro_cosim.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
PHYSICS := $(addprefix $(MODEL)/src/,params.cpp ring.cpp core.cpp loop.cpp measure.cpp)
SOURCES := $(PHYSICS) $(addprefix $(MODEL)/src/,logic.cpp scenario.cpp cases.cpp main.cpp)
HEADERS := $(wildcard $(MODEL)/src/*.hpp)

.PHONY: all test clean

all: $(BUILD)/comiro_model $(BUILD)/physics

$(BUILD)/physics: $(MODEL)/tests/physics.cpp $(PHYSICS) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $(MODEL)/tests/physics.cpp $(PHYSICS)

$(BUILD)/comiro_model: $(RTL) $(SOURCES) $(HEADERS)
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -Wno-fatal --x-assign fast --x-initial fast \
		--top-module comiro_ctrl -Mdir $(BUILD)/verilated -CFLAGS "-std=c++17 $(MODEL_OPT)" \
		-o $(BUILD)/comiro_model $(RTL) $(SOURCES)

test: $(BUILD)/physics
	$(BUILD)/physics

clean:
	rm -rf $(BUILD)
