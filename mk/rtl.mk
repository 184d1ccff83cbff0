# ==============================================================================
# rtl.mk  Trim sequencer build for ngspice d_cosim
# ==============================================================================

IVERILOG ?= iverilog
RTL_SEQ  := rtl/hv_trimseq.sv rtl/hv_trimseq_cosim.sv

rtl: $(BUILD)/hv_trimseq.vvp

$(BUILD)/hv_trimseq.vvp: $(RTL_SEQ)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s hv_trimseq_cosim -o $@ $(RTL_SEQ)
