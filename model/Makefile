# Loop model

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/model
RTL := $(ROOT)/rtl/dll_ctrl.sv
LOGIC_RTL := $(ROOT)/rtl/dll_ctrl.sv $(ROOT)/rtl/dll_regs.sv $(ROOT)/rtl/dll_cdc.sv $(ROOT)/rtl/dll_logic.sv
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
INCLUDES := -I$(ROOT)/model -I$(BUILD)/vobj -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
VLIBS := $(BUILD)/vobj/Vdll_ctrl__ALL.a $(BUILD)/vobj/libverilated.a
VLOGIC := $(BUILD)/vlogic/Vdll_logic__ALL.a
LIBS := -pthread -latomic

MODEL_SOURCES := $(ROOT)/model/tables.cpp $(ROOT)/model/loop.cpp $(ROOT)/model/bandwidth.cpp
MODEL_HEADERS := $(wildcard $(ROOT)/model/*.hpp)

.PHONY: all test logic clean

all: $(BUILD)/dll_model

# Verilate the logic
$(VLIBS): $(RTL)
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --build -j 2 -Wno-fatal --top-module dll_ctrl -Mdir $(BUILD)/vobj \
		-CFLAGS "-std=c++17 -O2" $(RTL)

# Verilate the whole logic for the dead-clock case
# The bench links this model beside dll_ctrl and takes libverilated from the first build only.
$(VLOGIC): $(LOGIC_RTL) $(VLIBS)
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --top-module dll_logic -Mdir $(BUILD)/vlogic \
		-CFLAGS "-std=c++17 -O2" $(LOGIC_RTL)

$(BUILD)/dll_model: $(ROOT)/model/main.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(VLIBS)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -o $@ $(ROOT)/model/main.cpp $(MODEL_SOURCES) $(VLIBS) $(LIBS)

$(BUILD)/test_model: $(ROOT)/model/tests/test_model.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(VLIBS)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -DCASES=\"$(ROOT)/tests/cases/model\" -DLOGIC_CASES=\"$(ROOT)/tests/cases/logic\" -o $@ \
		$(ROOT)/model/tests/test_model.cpp $(MODEL_SOURCES) $(VLIBS) $(LIBS)

$(BUILD)/logic_bench: $(wildcard $(ROOT)/tests/logic/*.cpp) $(MODEL_SOURCES) $(MODEL_HEADERS) $(VLIBS) $(VLOGIC)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -I$(BUILD)/vlogic -o $@ $(wildcard $(ROOT)/tests/logic/*.cpp) $(MODEL_SOURCES) \
		$(VLOGIC) $(VLIBS) $(LIBS)

# Unit tests on the hand-written tables
test: $(BUILD)/test_model
	$(BUILD)/test_model

logic: $(BUILD)/logic_bench

clean:
	rm -rf $(BUILD)
