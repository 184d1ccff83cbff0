# ==============================================================================
# seq.mk  Sequencer testbench and reset test through signoff sim
# ==============================================================================

.PHONY: seqtb seqreset

# Both compile rtl/ themselves and need nothing built
seqtb:
	$(call bench_run,seqtb,$(BENCH_RUN)/seqtb,)

seqreset:
	$(call bench_run,seqreset,$(BENCH_RUN)/seqreset,)
