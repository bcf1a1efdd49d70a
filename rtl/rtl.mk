# Controller RTL: d_cosim harness and Icarus smoke test (run from the project root)

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_BUILD := build/rtl

CONTROLLER_SOURCES := rtl/column_controller.sv
HARNESS_SOURCES    := $(CONTROLLER_SOURCES) benches/column_harness.sv
SMOKE_SOURCES      := $(CONTROLLER_SOURCES) tests/rtl/controller_smoke_tb.sv
MODEL_SOURCES      := $(CONTROLLER_SOURCES) rtl/column_model.sv benches/model_bench.sv

.PHONY: rtl-build rtl-smoke rtl-bench

rtl-build: $(RTL_BUILD)/column_harness.vvp $(RTL_BUILD)/model_bench.vvp

$(RTL_BUILD)/column_harness.vvp: $(HARNESS_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s column_harness -o $@ $(HARNESS_SOURCES)

$(RTL_BUILD)/model_bench.vvp: $(MODEL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s model_bench -o $@ $(MODEL_SOURCES)

$(RTL_BUILD)/controller_smoke_tb.vvp: $(SMOKE_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s controller_smoke_tb -o $@ $(SMOKE_SOURCES)

# The testbench ends a failing run with $stop, which vvp -N turns into exit status 1.
rtl-smoke: $(RTL_BUILD)/controller_smoke_tb.vvp
	$(VVP) -N $<

# Self-checking bench of the controller with the column's real-number model (the rtl bench of signoff)
rtl-bench:
	$(PYTHON) tools/rtl_bench.py
