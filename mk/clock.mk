# Transmit clock measurement tools and tests

CLOCK_OBJ := $(BUILD)/obj/clock
CLOCK_BINS := $(BUILD)/bin/clock_jitter_sum $(BUILD)/bin/clock_quadrature $(BUILD)/bin/clock_alternation \
	$(BUILD)/bin/clock_launch

TOOLS += $(CLOCK_BINS)
TESTS += test-clock

$(CLOCK_OBJ)/%.o: tools/clock/%.cpp tools/clock/clock_input.hpp tools/common/alternation.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/common -c $< -o $@

$(BUILD)/bin/clock_jitter_sum: $(CLOCK_OBJ)/jitter_sum.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/clock_quadrature: $(CLOCK_OBJ)/quadrature.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/clock_alternation: $(CLOCK_OBJ)/alternation.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/clock_launch: $(CLOCK_OBJ)/launch.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/clock_rx_phase: $(CLOCK_OBJ)/rx_phase.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

TOOLS += $(BUILD)/bin/clock_rx_phase
TESTS += test-clock-rx

.PHONY: test-clock-rx

test-clock-rx: $(BUILD)/bin/clock_rx_phase
	bash tests/clock/test_clock_rx_phase.sh $(BUILD)/bin tests/cases

.PHONY: test-clock

test-clock: $(CLOCK_BINS)
	bash tests/clock/test_clock_tools.sh $(BUILD)/bin tests/cases
	bash tests/clock/test_alternation.sh $(BUILD)/bin tests/cases
	bash tests/clock/test_launch.sh $(BUILD)/bin
