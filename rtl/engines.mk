ENGINES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ENGINES_BUILD := $(ENGINES_ROOT)/build/engines
ENGINES_RTL := $(ENGINES_ROOT)/rtl
ENGINES_MODULES := suwquad_count suwquad_freqcal suwquad_t0 suwquad_watchdog suwquad_sequencer \
	suwquad_spacing
ENGINES_TESTS := test_freqcal test_t0 test_watchdog test_sequencer test_spacing

# the rtl has no timescale of its own, so the testbenches' 1 fs precision is the default
ENGINES_VERILATOR := verilator --binary --timing --timescale 1ns/1fs -Wno-fatal

.PHONY: engines-lint engines-test

engines-lint:
	for module in $(ENGINES_MODULES); do \
	  verilator --lint-only -Wall $(ENGINES_RTL)/$$module.sv || exit 1; \
	done

$(ENGINES_BUILD)/test_freqcal/test_freqcal: $(ENGINES_ROOT)/tests/test_freqcal.sv \
  $(ENGINES_RTL)/suwquad_count.sv $(ENGINES_RTL)/suwquad_freqcal.sv

$(ENGINES_BUILD)/test_t0/test_t0: $(ENGINES_ROOT)/tests/test_t0.sv $(ENGINES_RTL)/suwquad_t0.sv

$(ENGINES_BUILD)/test_watchdog/test_watchdog: $(ENGINES_ROOT)/tests/test_watchdog.sv \
  $(ENGINES_RTL)/suwquad_watchdog.sv

$(ENGINES_BUILD)/test_spacing/test_spacing: $(ENGINES_ROOT)/tests/test_spacing.sv \
  $(ENGINES_RTL)/suwquad_spacing.sv

# the sequencer test reuses the ring model of the calibration test
$(ENGINES_BUILD)/test_sequencer/test_sequencer: $(ENGINES_ROOT)/tests/test_sequencer.sv \
  $(ENGINES_ROOT)/tests/test_freqcal.sv $(addprefix $(ENGINES_RTL)/,$(addsuffix .sv,$(ENGINES_MODULES)))

$(addprefix $(ENGINES_BUILD)/,$(join $(ENGINES_TESTS),$(addprefix /,$(ENGINES_TESTS)))):
	mkdir -p $(dir $@)
	$(ENGINES_VERILATOR) --top-module $(notdir $@) -Mdir $(dir $@) -o $(notdir $@) \
	  $(filter %.sv,$^) > $(dir $@)build.log 2>&1 || { tail -20 $(dir $@)build.log; exit 1; }

engines-test: engines-lint $(addprefix $(ENGINES_BUILD)/,$(join $(ENGINES_TESTS),$(addprefix /,$(ENGINES_TESTS))))
	status=0; for test in $(ENGINES_TESTS); do \
	  $(ENGINES_BUILD)/$$test/$$test || status=1; \
	done; exit $$status
