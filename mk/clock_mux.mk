# Mux edge jitter tool and its test

$(BUILD)/bin/clock_mux_edges: $(CLOCK_OBJ)/mux_edges.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

TOOLS += $(BUILD)/bin/clock_mux_edges
TESTS += test-clock-mux

.PHONY: test-clock-mux

test-clock-mux: $(BUILD)/bin/clock_mux_edges
	bash tests/clock/test_mux_edges.sh $(BUILD)/bin tests/cases
