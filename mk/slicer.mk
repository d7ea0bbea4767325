# Slicer trim measurement and its tests

SLICER_OBJ := $(BUILD)/obj/slicer

$(SLICER_OBJ)/%.o: tools/slicer/%.cpp tools/slicer/trim_measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/slicer -c $< -o $@

$(SLICER_OBJ)/test_slicer_trim.o: tests/slicer/test_slicer_trim.cpp tools/slicer/trim_measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/slicer -c $< -o $@

$(BUILD)/bin/slicer_trim: $(SLICER_OBJ)/trim_figures.o $(SLICER_OBJ)/trim_measure.o
$(BUILD)/bin/test_slicer_trim: $(SLICER_OBJ)/test_slicer_trim.o $(SLICER_OBJ)/trim_measure.o

$(BUILD)/bin/slicer_trim $(BUILD)/bin/test_slicer_trim:
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

TOOLS += $(BUILD)/bin/slicer_trim $(BUILD)/bin/test_slicer_trim
TESTS += test-slicer

.PHONY: test-slicer
test-slicer: $(BUILD)/bin/slicer_trim $(BUILD)/bin/test_slicer_trim
	$(BUILD)/bin/test_slicer_trim tests/cases
	bash tests/slicer/test_slicer_cli.sh $(BUILD)/bin tests/cases
