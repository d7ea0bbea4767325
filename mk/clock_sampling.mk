# Sampling clock high time tool and tests

$(BUILD)/bin/clock_sampling: $(CLOCK_OBJ)/sampling.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

TOOLS += $(BUILD)/bin/clock_sampling
TESTS += test-clock-sampling

.PHONY: test-clock-sampling

test-clock-sampling: $(BUILD)/bin/clock_sampling
	bash tests/clock/test_sampling.sh $(BUILD)/bin tests/cases
