CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD = build
CASES = $(CURDIR)/../tests/cases

LIBRARY_SOURCES = src/numbers.cpp src/wave.cpp src/sequence.cpp src/measures.cpp src/pwl.cpp src/commands.cpp
LIBRARY_OBJECTS = $(LIBRARY_SOURCES:%.cpp=$(BUILD)/%.o)
PROGRAM = $(BUILD)/sucal_measure
TEST_PROGRAM = $(BUILD)/test_measure

.PHONY: all test clean

all: $(PROGRAM)

$(PROGRAM): $(LIBRARY_OBJECTS) $(BUILD)/src/main.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TEST_PROGRAM): $(LIBRARY_OBJECTS) $(BUILD)/tests/test_measure.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -MMD -MP -c -o $@ $<

test: $(PROGRAM) $(TEST_PROGRAM)
	$(TEST_PROGRAM) $(CURDIR)/$(PROGRAM) $(CASES)

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/src/*.d $(BUILD)/tests/*.d)
