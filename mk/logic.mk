# Training logic: register generation, lint and the reset test

LOGIC_RUN := $(BUILD)/logic
LOGIC_SOURCES := $(shell cat rtl/sources.f)

TESTS += test-logic

.PHONY: logic-lint logic-reset logic-train logic-regs logic-regs-check test-logic

# Rewrite the committed register block, C header and register table
logic-regs:
	BUILD=$(BUILD) bash rtl/generate_regs.sh

# The generated files are kept apart from rtl/ so the check can run under make -j.
logic-regs-check:
	@mkdir -p $(LOGIC_RUN)/generated
	@cp rtl/README.md $(LOGIC_RUN)/generated/README.md
	BUILD=$(BUILD) bash rtl/generate_regs.sh $(LOGIC_RUN)/generated $(LOGIC_RUN)/generated/README.md
	@status=0; \
	for file in gorva_regs.sv gorva_regs_pkg.sv gorva_regs.h; do \
	  if ! cmp -s $(LOGIC_RUN)/generated/$$file rtl/generated/$$file; then \
	    echo "logic-regs-check: rtl/generated/$$file differs from the generator, run make logic-regs"; status=1; \
	  fi; \
	done; \
	if ! cmp -s $(LOGIC_RUN)/generated/README.md rtl/README.md; then \
	  echo "logic-regs-check: the table in rtl/README.md differs from the generator, run make logic-regs"; status=1; \
	fi; \
	[ $$status -eq 0 ] && echo "logic-regs-check: generated files match rtl/gorva_regs.rdl"; exit $$status

logic-lint:
	verilator --lint-only -Wall --top-module gorva_logic rtl/lint.vlt $(LOGIC_SOURCES)
	@echo "logic-lint: gorva_logic lints clean"

# Yosys netlist under Icarus, several minutes
logic-reset:
	bash tests/logic/reset_test.sh $(LOGIC_RUN)/reset
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_RUN)/reset/vvp.out || { echo "logic-reset: outputs unknown after reset"; exit 1; }

# training against a behavioural lane, about a minute to build
logic-train:
	@mkdir -p $(LOGIC_RUN)/train
	verilator --binary --timing -j 4 -Wno-fatal -Wno-lint -Wno-style --top-module train_tb \
	  -Mdir $(LOGIC_RUN)/train/obj rtl/lint.vlt $(LOGIC_SOURCES) tests/logic/train_tb.sv -o train_tb > $(LOGIC_RUN)/train/build.log
	$(LOGIC_RUN)/train/obj/train_tb | tee $(LOGIC_RUN)/train/run.log
	@grep -q '^train_tb: [0-9]* passed, 0 failed$$' $(LOGIC_RUN)/train/run.log

test-logic: logic-regs-check logic-lint
