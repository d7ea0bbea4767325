# Package channel generator, check and tests

CHANNEL_OBJ := $(BUILD)/obj/channel
CHANNEL_RUN := $(BUILD)/channel
CHANNEL_BINS := $(BUILD)/bin/make_channel $(BUILD)/bin/channel_check $(BUILD)/bin/test_channel_measure

TOOLS += $(CHANNEL_BINS)
TESTS += test-channel

$(CHANNEL_OBJ)/%.o: channel/%.cpp channel/channel_measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(CHANNEL_OBJ)/test_channel_measure.o: tests/channel/test_channel_measure.cpp channel/channel_measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/bin/make_channel: $(CHANNEL_OBJ)/make_channel.o
$(BUILD)/bin/channel_check: $(CHANNEL_OBJ)/channel_check.o $(CHANNEL_OBJ)/channel_measure.o
$(BUILD)/bin/test_channel_measure: $(CHANNEL_OBJ)/test_channel_measure.o $(CHANNEL_OBJ)/channel_measure.o

$(CHANNEL_BINS):
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-channel channel-netlist-test channel-unit-test channel-check channel-netlist channel-plot

# Rewrite the committed netlist
channel-netlist: $(BUILD)/bin/make_channel
	$(BUILD)/bin/make_channel channel/channel3.sp

# The generated folder is kept apart from the run folder so both can run under make -j.
channel-netlist-test: $(BUILD)/bin/make_channel
	@mkdir -p $(CHANNEL_RUN)/generated
	$(BUILD)/bin/make_channel $(CHANNEL_RUN)/generated/channel3.sp
	@if cmp -s $(CHANNEL_RUN)/generated/channel3.sp channel/channel3.sp; then \
	  echo "channel-netlist-test: channel/channel3.sp matches the generator"; \
	else \
	  diff $(CHANNEL_RUN)/generated/channel3.sp channel/channel3.sp | head -10; \
	  echo "channel-netlist-test: channel/channel3.sp differs from the generator, run make channel-netlist"; \
	  exit 1; \
	fi

channel-unit-test: $(BUILD)/bin/test_channel_measure $(BUILD)/bin/channel_check
	$(BUILD)/bin/test_channel_measure tests/cases
	bash tests/channel/test_channel_cli.sh $(BUILD)/bin/channel_check tests/cases

channel-check: $(BUILD)/bin/channel_check
	bash channel/run_channel.sh $(BUILD)/bin/channel_check $(CHANNEL_RUN)/run

test-channel: channel-netlist-test channel-unit-test channel-check

channel-plot: channel-check
	$(PLOT_PYTHON) channel/plot_channel.py $(CHANNEL_RUN)/run/channel_ac.txt doc/img/channel_loss.png
