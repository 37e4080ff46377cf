# Sequencer: the d_cosim image for ngspice and the sequencer's own tests

SEQ_RTL := rtl/daerc_sequencer.sv
SEQ_VVP := build/rtl/daerc_sequencer.vvp

.PHONY: seq seq-bench seq-reset seq-reduction seq-cases

seq: $(SEQ_VVP)

# d_cosim takes the first top-level module, so the image holds the sequencer alone.
$(SEQ_VVP): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s daerc_sequencer -o $@ $(SEQ_RTL)

seq-bench:
	bash benches/seq_bench.sh

seq-reset:
	bash benches/seq_reset.sh

seq-reduction:
	python3 -m pytest -q tests/test_reduction.py

# replay cases for tests/seq/tb_cases.sv, from the model
seq-cases:
	$(PYTHON) -m daerc.seq_cases
