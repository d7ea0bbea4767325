# Link model: the Verilated logic, the analog lanes and the logic bench

MODEL_OBJ := $(BUILD)/obj/model
MODEL_VERILATED := $(BUILD)/verilated
MODEL_RTL = $(shell cat rtl/sources.f)
MODEL_VERILATOR_ROOT = $(shell verilator --getenv VERILATOR_ROOT)
MODEL_HEADERS := $(wildcard model/*.hpp) tools/lane/lane_common.hpp rtl/generated/gorva_regs.h
MODEL_FLAGS = -Imodel -Itools/lane -Irtl/generated

MODEL_CORE := tables analog_lane link_eye codes_file
MODEL_CORE_OBJS := $(MODEL_CORE:%=$(MODEL_OBJ)/%.o) $(MODEL_OBJ)/lane_eye.o $(LANE_OBJ)/lane_common.o
MODEL_LOGIC_LIBS := $(MODEL_VERILATED)/libVgorva_logic.a $(MODEL_VERILATED)/libverilated.a

TOOLS += $(BUILD)/bin/gorva_model $(BUILD)/bin/gorva_logic_bench $(BUILD)/bin/test_model
TESTS += test-model

# Verilate the logic with its own make, at -O2
$(MODEL_VERILATED)/libVgorva_logic.a: rtl/sources.f $(MODEL_RTL)
	@mkdir -p $(@D)
	verilator --cc --build --Mdir $(MODEL_VERILATED) --top-module gorva_logic -Wno-fatal \
	  $(wildcard rtl/lint.vlt) -f rtl/sources.f -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVgorva_logic.a

$(MODEL_OBJ)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -c $< -o $@

# the lane bench's eye measurement, linked in whole with its main renamed
$(MODEL_OBJ)/lane_eye.o: tools/lane/eye.cpp tools/lane/lane_common.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Dmain=lane_eye_main -c $< -o $@

# files that include the Verilated header
$(MODEL_OBJ)/link.o $(MODEL_OBJ)/main.o $(MODEL_OBJ)/logic_bench.o: $(MODEL_VERILATED)/libVgorva_logic.a
$(MODEL_OBJ)/link.o: MODEL_FLAGS += -I$(MODEL_VERILATED) -isystem $(MODEL_VERILATOR_ROOT)/include \
	-isystem $(MODEL_VERILATOR_ROOT)/include/vltstd

$(MODEL_OBJ)/test_model.o: tests/model/test_model.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -c $< -o $@

$(BUILD)/bin/gorva_model: $(MODEL_OBJ)/main.o $(MODEL_OBJ)/link.o $(MODEL_CORE_OBJS) $(MODEL_LOGIC_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BUILD)/bin/gorva_logic_bench: $(MODEL_OBJ)/logic_bench.o $(MODEL_OBJ)/link.o $(MODEL_CORE_OBJS) $(MODEL_LOGIC_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BUILD)/bin/test_model: $(MODEL_OBJ)/test_model.o $(MODEL_CORE_OBJS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-model model
model: $(BUILD)/bin/gorva_model $(BUILD)/bin/gorva_logic_bench

test-model: $(BUILD)/bin/test_model $(BUILD)/bin/gorva_model $(BUILD)/bin/lane_stimulus
	$(BUILD)/bin/test_model tests/cases
	bash tests/model/test_model_cli.sh $(BUILD)/bin/gorva_model tests/cases
