# ==============================================================================
# rtl.mk  Trim sequencer build for ngspice d_cosim
# ==============================================================================

IVERILOG ?= iverilog
RTL_SEQ  := rtl/hv_trimseq.sv rtl/hv_trimseq_cosim.sv

rtl: $(BUILD)/hv_trimseq.vvp

$(BUILD)/hv_trimseq.vvp: $(RTL_SEQ)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s hv_trimseq_cosim -o $@ $(RTL_SEQ)

# Synthesis check: generic cells, no latch, no undriven net
rtl: $(BUILD)/hv_trimseq.synth.log

$(BUILD)/hv_trimseq.synth.log: rtl/hv_trimseq.sv
	@mkdir -p $(BUILD)
	yosys -q -l $@.part -p 'read_slang rtl/hv_trimseq.sv; synth -top hv_trimseq; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*; stat' > /dev/null
	@mv $@.part $@
