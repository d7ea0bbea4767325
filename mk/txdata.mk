# Transmit data path tools

TXDATA_OBJ := $(BUILD)/obj/tx_data
TXDATA_LIB := $(TXDATA_OBJ)/driver_measure.o

$(TXDATA_OBJ)/%.o: tools/driver/%.cpp tools/driver/driver_measure.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools/driver -c $< -o $@

$(TXDATA_OBJ)/test_driver.o: tests/driver/test_driver.cpp tools/driver/driver_measure.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools/driver -c $< -o $@

$(BUILD)/bin/unit_segments: $(TXDATA_OBJ)/unit_segments.o $(TXDATA_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/driver_figures: $(TXDATA_OBJ)/driver_figures.o $(TXDATA_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/driver_levels: $(TXDATA_OBJ)/driver_levels.o $(TXDATA_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/bin/test_driver: $(TXDATA_OBJ)/test_driver.o $(TXDATA_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

TOOLS += $(BUILD)/bin/unit_segments $(BUILD)/bin/driver_figures $(BUILD)/bin/driver_levels $(BUILD)/bin/test_driver
TESTS += test-driver

.PHONY: test-driver
test-driver: $(BUILD)/bin/test_driver
	@echo "test-driver: measurement and segment count tests"
	$(BUILD)/bin/test_driver tests/cases
