# Sequencer through the stock ORFS flow on sky130hd

FLOW_GDS := build/flow/results/sky130hd/daerc_sequencer/base/6_final.gds

.PHONY: seq-flow seq-flow-png

# The script prints the three figures, and this rule holds them to their limits.
seq-flow:
	@figures=$$(bash flow/run.sh) || exit 1; \
	echo "$$figures"; \
	echo "$$figures" | awk -F' = ' ' \
		$$1 == "route_violations" { seen++; if ($$2 != 0) bad = 1 } \
		$$1 == "setup_slack_ns" || $$1 == "hold_slack_ns" { seen++; if ($$2 < 0) bad = 1 } \
		END { exit (seen != 3 || bad) }' \
	|| { echo "seq-flow: router violations, negative slack or a missing figure"; exit 1; }

# Picture of the routed sequencer, from the GDS that seq-flow leaves
seq-flow-png:
	@test -s $(FLOW_GDS) || { echo "$(FLOW_GDS) is missing: run make seq-flow first"; exit 1; }
	klayout -zz -r flow/png.py -rd gds=$(FLOW_GDS) -rd png=doc/layout/daerc_sequencer.png
