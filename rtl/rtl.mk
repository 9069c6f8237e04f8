RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_SOURCES := $(addprefix $(RTL_ROOT)/rtl/,suwquad_cosim.sv suwquad_logic.sv suwquad_regs.sv \
	suwquad_zero.sv suwquad_track.sv suwquad_dac_decode.sv suwquad_count.sv suwquad_freqcal.sv \
	suwquad_t0.sv suwquad_watchdog.sv suwquad_sequencer.sv suwquad_spacing.sv)
LOGIC_BUILD := $(RTL_ROOT)/build/logic
LOGIC_LIB := $(LOGIC_BUILD)/suwquad_logic.so

.PHONY: logic-lib logic-lint logic-glue logic-test logic-reset-test logic-smoke

logic-lib: $(LOGIC_LIB) $(LOGIC_BUILD)/suwquad_logic.param

# vlnggen names its output after the first .v argument, so with .sv sources it writes a
# bare .so and _obj_dir, which are renamed here. It exits 0 on a failed build, so the
# rename is the check.
$(LOGIC_LIB): $(RTL_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && rm -rf .so _obj_dir suwquad_logic_obj && \
	  ngspice vlnggen -- --top-module suwquad_cosim -Wall $(RTL_SOURCES) > vlnggen.log 2>&1
	test -f $(LOGIC_BUILD)/.so || { tail -20 $(LOGIC_BUILD)/vlnggen.log; exit 1; }
	mv $(LOGIC_BUILD)/.so $@
	mv $(LOGIC_BUILD)/_obj_dir $(LOGIC_BUILD)/suwquad_logic_obj
	python3 $(RTL_ROOT)/benches/logic_glue.py --check --header $(LOGIC_BUILD)/suwquad_logic_obj/Vlng.h

$(LOGIC_BUILD)/suwquad_logic.param: $(LOGIC_LIB)
	echo '.param logic_lib="$(LOGIC_LIB)"' > $@

logic-lint:
	verilator --lint-only -Wall --top-module suwquad_cosim $(RTL_SOURCES)

logic-glue:
	python3 $(RTL_ROOT)/benches/logic_glue.py

LOGIC_TESTS := test_track test_zero test_loop test_logic test_preset
TEST_SOURCES := $(filter-out %/suwquad_cosim.sv,$(RTL_SOURCES))

# test_loop, the closed loop around a behavioural ring and sampler, lives in tests/test_track.sv
$(LOGIC_BUILD)/test/test_track $(LOGIC_BUILD)/test/test_loop: $(RTL_ROOT)/tests/test_track.sv $(TEST_SOURCES)
$(LOGIC_BUILD)/test/test_zero: $(RTL_ROOT)/tests/test_zero.sv $(TEST_SOURCES)

# test_logic runs cold starts around behavioural analog blocks, and test_preset holds the preset
# path to the top as it was before the cold-start engines
$(LOGIC_BUILD)/test/test_logic $(LOGIC_BUILD)/test/test_preset: $(RTL_ROOT)/tests/test_logic.sv \
  $(RTL_ROOT)/tests/reference_logic.sv $(TEST_SOURCES)

$(addprefix $(LOGIC_BUILD)/test/,$(LOGIC_TESTS)):
	mkdir -p $(LOGIC_BUILD)/test/$(@F)_obj
	verilator --binary --timing -Wno-fatal --top-module $(@F) -Mdir $(LOGIC_BUILD)/test/$(@F)_obj \
	  -o ../$(@F) $^ > $(LOGIC_BUILD)/test/$(@F).log

logic-test: logic-lint $(addprefix $(LOGIC_BUILD)/test/,$(LOGIC_TESTS)) logic-reset-test
	python3 $(RTL_ROOT)/benches/logic_glue.py --check
	$(LOGIC_BUILD)/test/test_zero
	$(LOGIC_BUILD)/test/test_track
	$(LOGIC_BUILD)/test/test_loop
	$(LOGIC_BUILD)/test/test_preset
	$(LOGIC_BUILD)/test/test_logic

# icarus warns that always_comb with constant selects is sensitive to the whole vector, which is harmless
$(LOGIC_BUILD)/reset/test_reset: $(RTL_ROOT)/tests/test_reset.sv $(TEST_SOURCES)
	mkdir -p $(LOGIC_BUILD)/reset
	iverilog -g2012 -s test_reset -o $@ $^ 2> $(LOGIC_BUILD)/reset/build.log

logic-reset-test: $(LOGIC_BUILD)/reset/test_reset
	vvp -n $<

logic-smoke: logic-lib
	mkdir -p $(LOGIC_BUILD)/smoke
	python3 $(RTL_ROOT)/benches/spice.py $(RTL_ROOT)/benches/logic_smoke.sp \
	  --dir $(LOGIC_BUILD)/smoke > $(LOGIC_BUILD)/smoke/figures.txt
	cat $(LOGIC_BUILD)/smoke/figures.txt
	grep -qx 'smoke_failures = 0' $(LOGIC_BUILD)/smoke/figures.txt
