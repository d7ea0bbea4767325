# Bench script tests

TESTS += test-benches

.PHONY: test-benches
test-benches: $(BUILD)/bin/unit_segments $(BUILD)/bin/driver_figures $(BUILD)/bin/driver_levels
	bash tests/benches/test_common.sh
	bash tests/benches/test_driver_bench.sh $(BUILD)/bin
