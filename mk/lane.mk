# Lane measurement tools and their tests

LANE_OBJ := $(BUILD)/obj/lane
LANE_TOOLS := lane_stimulus lane_eye lane_compare lane_energy lane_alternation \
	lane_agreement
LANE_BINS := $(addprefix $(BUILD)/bin/,$(LANE_TOOLS))

TOOLS += $(LANE_BINS) $(BUILD)/bin/test_lane_common
TESTS += test-lane

$(LANE_OBJ)/%.o: tools/lane/%.cpp tools/lane/lane_common.hpp tools/common/alternation.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/common -c $< -o $@

$(LANE_OBJ)/test_lane_common.o: tests/lane/test_lane_common.cpp tools/lane/lane_common.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/lane -c $< -o $@

$(BUILD)/bin/lane_stimulus: $(LANE_OBJ)/stimulus.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/lane_eye: $(LANE_OBJ)/eye.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/lane_compare: $(LANE_OBJ)/compare.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/lane_energy: $(LANE_OBJ)/energy.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/lane_alternation: $(LANE_OBJ)/alternation.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/lane_agreement: $(LANE_OBJ)/agreement.o $(LANE_OBJ)/lane_common.o
$(BUILD)/bin/test_lane_common: $(LANE_OBJ)/test_lane_common.o $(LANE_OBJ)/lane_common.o

$(LANE_BINS) $(BUILD)/bin/test_lane_common:
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-lane
test-lane: $(LANE_BINS) $(BUILD)/bin/test_lane_common
	$(BUILD)/bin/test_lane_common
	BUILD=$(BUILD) bash tests/lane/test_lane_tools.sh
	bash tests/lane/test_true_alternation.sh $(BUILD)/bin tests/cases
