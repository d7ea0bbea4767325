# Transmit clock measurement tools and tests

CLOCK_OBJ := $(BUILD)/obj/clock
CLOCK_BINS := $(BUILD)/bin/clock_jitter_sum $(BUILD)/bin/clock_quadrature

TOOLS += $(CLOCK_BINS)
TESTS += test-clock

$(CLOCK_OBJ)/%.o: tools/clock/%.cpp tools/clock/clock_input.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/bin/clock_jitter_sum: $(CLOCK_OBJ)/jitter_sum.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/clock_quadrature: $(CLOCK_OBJ)/quadrature.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-clock

test-clock: $(CLOCK_BINS)
	bash tests/clock/test_clock_tools.sh $(BUILD)/bin tests/cases
