.PHONY: cosim cosim-check rtl-check rtl-test pd-replay

RTL_SOURCES := rtl/tdc_decode.sv rtl/phase_detector.sv rtl/loop_filter.sv rtl/lock_detect.sv rtl/divider.sv \
    rtl/band_search.sv rtl/calibration.sv rtl/sequencer.sv rtl/regs.sv rtl/amphora_logic.sv
RTL_BUILD := $(BUILD)/rtl
COSIM_DIR := $(BUILD)/cosim
COSIM_STAGE := $(COSIM_DIR)/stage
NGSPICE_SCRIPT_SOURCES ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
RTL_TESTS := $(wildcard tests/rtl/*.sv)
PD_REPLAY := $(RTL_BUILD)/pd_replay.vvp
PD_REPLAY_ARGS := +fcw=10 +tdc_norm=2731 +high_half=146 +low_half=238 +phase_offset=1024

cosim: $(COSIM_DIR)/cosim_top.so

pd-replay: $(PD_REPLAY)

# The installed Verilator shim frees its VerilatedContext on leaving
# Cosim_setup, so $fopen ended in a double free, and it shifts an int, so bits
# 32 to 37 of the input landed on low bits. vlnggen takes the first shim on its
# source path, which starts at the working folder, so a patched copy goes in
# src/ there.
$(COSIM_STAGE)/src/verilator_shim.cpp: $(NGSPICE_SCRIPT_SOURCES)/verilator_shim.cpp rtl/rtl.mk
	@mkdir -p $(@D)
	cp -r $(NGSPICE_SCRIPT_SOURCES)/ngspice $(NGSPICE_SCRIPT_SOURCES)/verilator_main.cpp $(@D)/
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
	    -e 's/contextp\.get()/contextp/' \
	    -e 's/(1 << /(1ULL << /g' $< > $@.tmp
	grep -q 'VerilatedContext \*contextp{new VerilatedContext};' $@.tmp
	grep -q 'new Vlng{contextp}' $@.tmp
	! grep -q '(1 << ' $@.tmp
	mv $@.tmp $@

# vlnggen names the library after its first .v argument. Without --timing the
# shim never sets the context time and $realtime reads 0. The library is built
# aside and moved in, so a running deck keeps the one it loaded.
$(COSIM_DIR)/cosim_top.so: rtl/cosim_top.sv $(RTL_SOURCES) $(COSIM_STAGE)/src/verilator_shim.cpp
	rm -f $(COSIM_STAGE)/cosim_top.so
	ln -sf $(abspath rtl/cosim_top.sv) $(COSIM_STAGE)/cosim_top.v
	cd $(COSIM_STAGE) && ngspice vlnggen -- --timing --timescale 1ns/1ps --top-module cosim_top \
	    $(abspath $(RTL_SOURCES)) cosim_top.v > vlnggen.log 2>&1 || true
	@test -f $(COSIM_STAGE)/cosim_top.so || { tail -20 $(COSIM_STAGE)/vlnggen.log; echo "vlnggen did not build cosim_top.so"; false; }
	@test "$$(grep VL_DATA $(COSIM_STAGE)/cosim_top_obj_dir/inputs.h)" = "VL_DATA(64,pins_in,37,0)" \
	    || { echo "unexpected d_cosim inputs in $(COSIM_STAGE)/cosim_top_obj_dir/inputs.h"; false; }
	@test "$$(grep VL_DATA $(COSIM_STAGE)/cosim_top_obj_dir/outputs.h)" = "VL_DATA(,pins_out,23,0)" \
	    || { echo "unexpected d_cosim outputs in $(COSIM_STAGE)/cosim_top_obj_dir/outputs.h"; false; }
	mv -f $(COSIM_STAGE)/cosim_top.so $@

$(PD_REPLAY): benches/pd_replay.sv rtl/tdc_decode.sv rtl/phase_detector.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s pd_replay $^

# Yosys stops before techmap and ABC, which spent minutes on the multipliers.
# The flow does the real synthesis.
rtl-check: $(PD_REPLAY)
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module amphora_logic $(RTL_SOURCES)
	verilator --lint-only -Wall --timing --timescale 1ns/1ps --top-module cosim_top rtl/cosim_top.sv $(RTL_SOURCES)
	iverilog -g2012 -Wall -o $(RTL_BUILD)/amphora_logic.vvp -s amphora_logic $(RTL_SOURCES) > $(RTL_BUILD)/iverilog.log 2>&1 \
	    && test ! -s $(RTL_BUILD)/iverilog.log || { cat $(RTL_BUILD)/iverilog.log; false; }
	iverilog -g2012 -o $(RTL_BUILD)/cosim_top.vvp -s cosim_top rtl/cosim_top.sv $(RTL_SOURCES)
	yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_SOURCES); synth -top amphora_logic -run begin:fine; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH*; stat"

# Every bench must pass at least one check. The replay bench must match its
# known answer and refuse a garbled or missing file.
rtl-test: $(PD_REPLAY)
	@mkdir -p $(RTL_BUILD)
	@test -n "$(RTL_TESTS)" || { echo "no testbenches in tests/rtl"; false; }
	@passed=0; failed=0; \
	for bench in $(RTL_TESTS); do \
	    name=$$(basename $$bench .sv); \
	    if ! iverilog -g2012 -I tests/rtl -o $(RTL_BUILD)/$$name.vvp -s $$name $$bench $(RTL_SOURCES); then \
	        echo "$$name: does not compile"; failed=$$((failed + 1)); continue; \
	    fi; \
	    vvp -n $(RTL_BUILD)/$$name.vvp > $(RTL_BUILD)/$$name.log 2>&1; \
	    summary=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$$name.log | tail -1); \
	    if [ -z "$$summary" ]; then \
	        echo "$$name: no result line (see $(RTL_BUILD)/$$name.log)"; failed=$$((failed + 1)); continue; \
	    fi; \
	    grep -E '^FAIL' $(RTL_BUILD)/$$name.log || true; \
	    echo "$$name: $$summary"; \
	    bench_passed=$${summary%% passed*}; \
	    if [ $$bench_passed -eq 0 ]; then echo "$$name: no check passed"; failed=$$((failed + 1)); fi; \
	    passed=$$((passed + bench_passed)); \
	    bench_failed=$${summary#*, }; failed=$$((failed + $${bench_failed%% failed})); \
	done; \
	if vvp -n $(PD_REPLAY) +samples=tests/cases/rtl/pd_samples.txt $(PD_REPLAY_ARGS) > $(RTL_BUILD)/pd_replay.log 2>&1 \
	    && grep -v 'finish called' $(RTL_BUILD)/pd_replay.log | diff - tests/cases/rtl/pd_samples.expected; then \
	    passed=$$((passed + 1)); echo "pd_replay: known answer matches"; \
	else failed=$$((failed + 1)); echo "FAIL pd_replay: known answer (see $(RTL_BUILD)/pd_replay.log)"; fi; \
	for bad in tests/cases/rtl/pd_garbled.txt tests/cases/rtl/missing.txt; do \
	    if vvp -n $(PD_REPLAY) +samples=$$bad $(PD_REPLAY_ARGS) > /dev/null 2>&1; then \
	        failed=$$((failed + 1)); echo "FAIL pd_replay: $$bad accepted"; \
	    else passed=$$((passed + 1)); echo "pd_replay: $$bad refused"; fi; \
	done; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0 -a $$passed -gt 0

cosim-check: $(COSIM_DIR)/cosim_top.so
	python3 benches/cosim.py check $(COSIM_DIR)/check
