.PHONY: model model-test

MODEL_BUILD := $(BUILD)/model
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_RTL := $(filter-out rtl/cosim_top.sv,$(wildcard rtl/*.sv))
MODEL_CORE := params blocks analysis
MODEL_SIM := simulator experiments logic_bench main
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

model: $(BUILD)/bin/amphora_model

# Verilator builds its own objects with its own makefile, so the library is
# rebuilt from scratch whenever any logic source changes.
$(MODEL_VERILATED)/Vamphora_logic__ALL.a: $(MODEL_RTL) model/model.mk
	@test -n "$(VERILATOR_ROOT_DIR)" || { echo "verilator not found"; false; }
	rm -rf $(MODEL_VERILATED)
	@mkdir -p $(MODEL_VERILATED)
	verilator --cc --build -j 1 -Wno-fatal --top-module amphora_logic -Mdir $(MODEL_VERILATED) \
	    -CFLAGS "-O2 -std=c++17" $(MODEL_RTL) > $(MODEL_BUILD)/verilator.log 2>&1 \
	    || { tail -30 $(MODEL_BUILD)/verilator.log; false; }
	@test -f $@ && test -f $(MODEL_VERILATED)/libverilated.a

# register names and addresses as the logic's register block declares them
$(MODEL_BUILD)/register_map.hpp: $(MODEL_RTL) model/model.mk
	@mkdir -p $(@D)
	{ echo '#pragma once'; echo '#include <utility>'; \
	  echo 'static const std::pair<const char*, const char*> register_map[] = {'; \
	  cat $(MODEL_RTL) | sed -n -E "s/^[[:space:]]*localparam[^=]*[[:space:]]Address([A-Za-z0-9_]+)[[:space:]]*=[[:space:]]*([0-9]*'[dDhHbB][0-9a-fA-F_]+|[0-9]+)[[:space:]]*;.*/    {\"\1\", \"\2\"},/p"; \
	  echo '};'; } > $@.tmp
	@grep -q '{"' $@.tmp || { echo "no Address* localparams found in rtl/"; rm -f $@.tmp; false; }
	mv $@.tmp $@

$(MODEL_BUILD)/obj/%.o: model/%.cpp model/*.hpp $(MODEL_BUILD)/register_map.hpp $(MODEL_VERILATED)/Vamphora_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -isystem $(MODEL_VERILATED) -I$(MODEL_BUILD) -isystem $(VERILATOR_ROOT_DIR)/include \
	    -isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $< -o $@

$(BUILD)/bin/amphora_model: $(foreach name,$(MODEL_CORE) $(MODEL_SIM),$(MODEL_BUILD)/obj/$(name).o) \
                            $(MODEL_VERILATED)/Vamphora_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ $(MODEL_VERILATED)/libverilated.a -pthread -latomic -o $@

$(MODEL_BUILD)/test/%.o: tests/model/%.cpp model/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

$(BUILD)/bin/model_test: $(MODEL_BUILD)/test/model_test.o $(foreach name,$(MODEL_CORE),$(MODEL_BUILD)/core/$(name).o)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $^ -o $@

# the core needs no Verilated logic, so the tests build without it
$(MODEL_BUILD)/core/%.o: model/%.cpp model/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

model-test: $(BUILD)/bin/model_test
	$(BUILD)/bin/model_test tests/cases/model
