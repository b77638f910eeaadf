# Measurement tool

CXX = g++
MAKEFLAGS += --no-print-directory
CXXFLAGS ?= -O2 -Wall -Wextra -Wpedantic
STANDARD = -std=c++17
DEPFLAGS = -MMD -MP

BUILD = ../build
OBJECTS_DIR = $(BUILD)/meas
BIN = $(BUILD)/bin/meas
TEST_BIN = $(OBJECTS_DIR)/test_meas
CASES = ../tests/cases/meas

LIBRARY_SOURCES = wrdata.cpp crossing.cpp cli.cpp chain.cpp edges.cpp delay.cpp lock.cpp trace.cpp compare.cpp \
                  spacing.cpp power.cpp mean.cpp skew.cpp steps.cpp arbiter.cpp calibrate.cpp superpose.cpp
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=$(OBJECTS_DIR)/%.o)
MAIN_OBJECT = $(OBJECTS_DIR)/main.o
TEST_OBJECT = $(OBJECTS_DIR)/tests/test_meas.o

# Random-jitter estimate, a tool of its own
RJITTER_BIN = $(BUILD)/bin/rjitter
RJITTER_TEST_BIN = $(OBJECTS_DIR)/test_rjitter
RJITTER_OBJECTS = $(OBJECTS_DIR)/rjitter.o $(OBJECTS_DIR)/wrdata.o $(OBJECTS_DIR)/crossing.o

.PHONY: all test clean

all: $(BIN) $(RJITTER_BIN)

$(BIN): $(LIBRARY_OBJECTS) $(MAIN_OBJECT)
	@mkdir -p $(dir $@)
	$(CXX) $(STANDARD) $(CXXFLAGS) -o $@ $^

$(TEST_BIN): $(LIBRARY_OBJECTS) $(TEST_OBJECT)
	$(CXX) $(STANDARD) $(CXXFLAGS) -o $@ $^

$(RJITTER_BIN): $(RJITTER_OBJECTS) $(OBJECTS_DIR)/rjitter_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(STANDARD) $(CXXFLAGS) -o $@ $^

$(RJITTER_TEST_BIN): $(RJITTER_OBJECTS) $(OBJECTS_DIR)/tests/test_rjitter.o
	$(CXX) $(STANDARD) $(CXXFLAGS) -o $@ $^

$(OBJECTS_DIR)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(STANDARD) $(CXXFLAGS) $(DEPFLAGS) -I. -c -o $@ $<

# Run the unit tests, which also call the built tool
test: $(BIN) $(TEST_BIN) $(RJITTER_BIN) $(RJITTER_TEST_BIN)
	$(TEST_BIN) $(CASES) $(BIN)
	$(RJITTER_TEST_BIN) $(CASES)

clean:
	rm -rf $(OBJECTS_DIR) $(BIN) $(RJITTER_BIN)

-include $(LIBRARY_OBJECTS:.o=.d) $(MAIN_OBJECT:.o=.d) $(TEST_OBJECT:.o=.d) $(OBJECTS_DIR)/rjitter.d $(OBJECTS_DIR)/rjitter_main.d $(OBJECTS_DIR)/tests/test_rjitter.d
