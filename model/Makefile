CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD = build
MEASURE = ../measure/src
CASES = $(CURDIR)/../tests/cases

# The measurement program's reader, PRBS7 and eye are linked from its own sources.
MEASURE_SOURCES = $(MEASURE)/numbers.cpp $(MEASURE)/wave.cpp $(MEASURE)/sequence.cpp $(MEASURE)/measures.cpp
MEASURE_OBJECTS = $(patsubst $(MEASURE)/%.cpp,$(BUILD)/measure/%.o,$(MEASURE_SOURCES))
LIBRARY_SOURCES = src/inputs.cpp src/random.cpp src/assumptions.cpp src/calibration.cpp src/response.cpp \
	src/write.cpp src/read.cpp src/procedures.cpp src/commands.cpp
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=$(BUILD)/%.o) $(MEASURE_OBJECTS)
PROGRAM = $(BUILD)/sucal_model
TEST_PROGRAM = $(BUILD)/test_model

.PHONY: all test clean

all: $(PROGRAM)

$(PROGRAM): $(LIBRARY_OBJECTS) $(BUILD)/src/main.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TEST_PROGRAM): $(LIBRARY_OBJECTS) $(BUILD)/tests/test_model.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/measure/%.o: $(MEASURE)/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I$(MEASURE) -MMD -MP -c -o $@ $<

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -I$(MEASURE) -MMD -MP -c -o $@ $<

test: $(PROGRAM) $(TEST_PROGRAM)
	$(TEST_PROGRAM) $(CASES)

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/src/*.d $(BUILD)/tests/*.d $(BUILD)/measure/*.d)
