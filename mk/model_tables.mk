# Model tables from block runs

MODEL_TABLES_OBJ := $(BUILD)/obj/model_tables
MODEL_TABLES_BINS := $(BUILD)/bin/model_tables $(BUILD)/bin/test_model_tables

TOOLS += $(MODEL_TABLES_BINS)
TESTS += test-model-tables

$(MODEL_TABLES_OBJ)/%.o: tools/model_tables/%.cpp tools/model_tables/tables.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(MODEL_TABLES_OBJ)/test_tables.o: tests/model_tables/test_tables.cpp tools/model_tables/tables.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/model_tables -c $< -o $@

$(BUILD)/bin/model_tables: $(MODEL_TABLES_OBJ)/main.o $(MODEL_TABLES_OBJ)/tables.o
$(BUILD)/bin/test_model_tables: $(MODEL_TABLES_OBJ)/test_tables.o $(MODEL_TABLES_OBJ)/tables.o

$(MODEL_TABLES_BINS):
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-model-tables
test-model-tables: $(MODEL_TABLES_BINS)
	$(BUILD)/bin/test_model_tables
	bash tests/model_tables/test_cli.sh $(BUILD)/bin/model_tables tests/cases
