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

# The logic, Verilated at the byte lane's width with the FIFO retimed on ck4
RTL_FOLDER = $(CURDIR)/../rtl
RTL = $(addprefix $(RTL_FOLDER)/,sucal_prbs.sv sucal_serializer.sv sucal_calibration.sv sucal_centring.sv \
	sucal_sequencer.sv sucal_registers.sv sucal_top.sv)
VERILATOR = verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED = $(BUILD)/verilated
VERILATED_LIBRARY = $(VERILATED)/Vsucal_top__ALL.a
VERILATED_FLAGS = -O2 -std=c++17 -I$(VERILATED) -I$(VERILATOR_ROOT)/include -I$(VERILATOR_ROOT)/include/vltstd
LINK_SOURCES = src/link.cpp src/link_logic.cpp src/link_main.cpp src/link_drift.cpp
LINK_OBJECTS = $(LINK_SOURCES:%.cpp=$(BUILD)/link/%.o)
LINK_PROGRAM = $(BUILD)/sucal_link

.PHONY: all link test test-link clean

all: $(PROGRAM) $(LINK_PROGRAM)

link: $(LINK_PROGRAM)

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

# Verilator's own makefile builds the model of the logic and its runtime without host tuning.
$(VERILATED_LIBRARY): $(RTL) link/sucal_link.vlt
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --no-timing -Wno-fatal -Wno-lint -GDQ_COUNT=8 -GFIFO_LATENCY=1 --top-module sucal_top \
	    --Mdir $(VERILATED) link/sucal_link.vlt $(RTL)
	$(MAKE) -C $(VERILATED) -f Vsucal_top.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CXX=$(CXX) \
	    Vsucal_top__ALL.a libverilated.a

$(BUILD)/link/%.o: %.cpp $(VERILATED_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(VERILATED_FLAGS) -Isrc -I$(MEASURE) -MMD -MP -c -o $@ $<

$(LINK_PROGRAM): $(LINK_OBJECTS) $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY)
	$(CXX) -o $@ $(LINK_OBJECTS) $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY) $(VERILATED)/libverilated.a -pthread

test: $(PROGRAM) $(TEST_PROGRAM) $(LINK_PROGRAM)
	$(TEST_PROGRAM) $(CASES)
	bash tests/test_link.sh $(abspath $(BUILD)) $(CASES)

test-link: $(PROGRAM) $(LINK_PROGRAM)
	bash tests/test_link.sh $(abspath $(BUILD)) $(CASES)

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/src/*.d $(BUILD)/tests/*.d $(BUILD)/measure/*.d $(BUILD)/link/src/*.d)
