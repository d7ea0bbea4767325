# Gorva build

BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
PYTHON ?= python3
CORNER ?= tt

TOOLS :=
TESTS :=

.PHONY: all test lane clean

all: tools

include $(sort $(wildcard mk/*.mk))

tools: $(TOOLS)

test: $(TESTS)
	@echo "make test: all unit tests passed"

lane: tools
	signoff sim signoff/gorva.toml lane --corner $(CORNER) --at wire_scale=1

clean:
	rm -rf $(BUILD)

# machine set-up, once per machine
$(BUILD)/.deps: scripts/install_deps.sh
	bash scripts/install_deps.sh
	@mkdir -p $(BUILD) && touch $@

tools test lane: | $(BUILD)/.deps
