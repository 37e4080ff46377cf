# Maximum step of each whole-circuit deck by halving, and the two clocks compared; runs for
# hours of CPU, so it is run by hand and its report kept in doc/failures/whole_circuit.md

.PHONY: convergence

CONVERGENCE_JOBS ?= 4

convergence: seq layout
	$(PYTHON) benches/convergence.py --jobs $(CONVERGENCE_JOBS) $(DECKS)
