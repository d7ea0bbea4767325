# Receive decision: threshold DAC and slicers

TESTS += test-rx-decision

.PHONY: test-rx-decision
test-rx-decision:
	bash benches/dac/test_steps.sh
