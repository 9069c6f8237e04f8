MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_BUILD := $(MODEL_ROOT)/build/model
MODEL_SOURCES := $(addprefix $(MODEL_ROOT)/model/,suwquad_model_file.sv suwquad_rx_model.sv \
	suwquad_slimmer_model.sv suwquad_ring_model.sv suwquad_buffer_model.sv suwquad_div2_model.sv \
	suwquad_sampler_model.sv suwquad_detector_model.sv suwquad_comparator_model.sv \
	suwquad_analog_model.sv)

# the logic's own source list, so the loop testbench follows it
ifndef RTL_SOURCES
include $(MODEL_ROOT)/rtl/rtl.mk
endif
MODEL_LOOP_RTL = $(filter-out %/suwquad_cosim.sv,$(RTL_SOURCES))

# --assert keeps the models' input checks, and the package has no timescale of its own
MODEL_VERILATOR := verilator --binary --timing --assert --timescale 1ps/1fs -Wno-fatal

.PHONY: model-lint model-test model-ring-test model-loop-test

# the models are event-driven with runtime delays, and they keep records that only testbenches read
model-lint:
	verilator --lint-only -Wall -Wno-BLKSEQ -Wno-ZERODLY -Wno-UNUSEDSIGNAL -Wno-SYNCASYNCNET \
	  --timing --timescale 1ps/1fs --top-module suwquad_analog_model $(MODEL_SOURCES)

$(MODEL_BUILD)/tb_model_ring/tb_model_ring: $(MODEL_ROOT)/tb/tb_model_ring.sv $(MODEL_SOURCES)
$(MODEL_BUILD)/tb_loop/tb_loop: $(MODEL_ROOT)/tb/tb_loop.sv $(MODEL_SOURCES) $(MODEL_LOOP_RTL)

$(MODEL_BUILD)/tb_model_ring/tb_model_ring $(MODEL_BUILD)/tb_loop/tb_loop:
	mkdir -p $(dir $@)
	$(MODEL_VERILATOR) --top-module $(notdir $@) -Mdir $(dir $@) -o $(notdir $@) \
	  $(filter %.sv,$^) > $(dir $@)build.log 2>&1 || { tail -20 $(dir $@)build.log; exit 1; }

model-ring-test: $(MODEL_BUILD)/tb_model_ring/tb_model_ring
	$<

model-loop-test: $(MODEL_BUILD)/tb_loop/tb_loop
	$<

model-test: model-lint $(MODEL_BUILD)/tb_model_ring/tb_model_ring $(MODEL_BUILD)/tb_loop/tb_loop
	status=0; \
	$(MODEL_BUILD)/tb_model_ring/tb_model_ring || status=1; \
	$(MODEL_BUILD)/tb_loop/tb_loop || status=1; \
	exit $$status
