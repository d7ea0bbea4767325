# Sizer and netlist size check

SIZER_OBJ := $(BUILD)/obj/sizer
SIZER_LIB := csv kit equations report targets blocks netlist check
SIZER_LIB_OBJS := $(SIZER_LIB:%=$(SIZER_OBJ)/%.o)
SIZER_HEADERS := $(wildcard sizer/*.hpp)

SIZER_LEAVES := cml_clock_buffer clock_line c2c c2c_tap_load clock_chain mux4 driver_slice pad \
	termination clock_receiver rccr_quadrature rx_phase_interpolator slicer_clock_buffer \
	slicer_clock_tap_load rx_retimer threshold_dac strongarm_slicer driver_trim


TOOLS += $(BUILD)/bin/gorva_sizer $(BUILD)/bin/gorva_sizecheck
TESTS += sizer_unit sizer_netlists

$(SIZER_OBJ)/%.o: sizer/%.cpp $(SIZER_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(SIZER_OBJ)/unit.o: tests/sizer/unit.cpp $(SIZER_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isizer -c $< -o $@

$(BUILD)/bin/gorva_sizer: $(SIZER_OBJ)/main.o $(SIZER_LIB_OBJS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/gorva_sizecheck: $(SIZER_OBJ)/sizecheck.o $(SIZER_LIB_OBJS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/gorva_sizer_tests: $(SIZER_OBJ)/unit.o $(SIZER_LIB_OBJS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/sizer/sizes.txt: $(BUILD)/bin/gorva_sizer sizer/targets.csv $(BUILD)/tables/tt/tables.ok
	@mkdir -p $(@D)
	$(BUILD)/bin/gorva_sizer --tables $(BUILD)/tables/tt --targets sizer/targets.csv > $@.tmp
	@mv $@.tmp $@

.PHONY: sizes sizer_unit sizer_netlists
sizes: $(BUILD)/sizer/sizes.txt

sizer_unit: $(BUILD)/bin/gorva_sizer_tests $(BUILD)/bin/gorva_sizecheck $(BUILD)/bin/gorva_sizer
	$(BUILD)/bin/gorva_sizer_tests tests/cases
	tests/sizer/cases.sh $(BUILD)/bin

SIZER_LISTED_MISSES := tests/cases/sizer_listed_misses.txt

sizer_netlists: $(BUILD)/sizer/sizes.txt $(BUILD)/bin/gorva_sizecheck $(SIZER_LISTED_MISSES)
	$(BUILD)/bin/gorva_sizecheck --listed-misses $(SIZER_LISTED_MISSES) $< $(SIZER_LEAVES:%=circuits/%.sp) \
		circuits/clock_tree.sp:logic_clock_inverter
