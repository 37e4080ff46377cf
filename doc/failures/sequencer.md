# Sequencer design failures

## Count started one clock early

The replay bench (`tests/seq/tb_cases.sv`) found it in case `holdoff_edge`, where a COMP edge arrives between clock 98 and 99 after the frequency release. The sequencer took that edge as the start of its count, 1.98 us after the release, while the rule and `daerc/reduction.py` take the first edge at least 100 clocks (2 us) after it, so MF spanned other periods and came out one count high. With the synchroniser's delay and the clock on which `f_since` starts, the comparison `f_since >= 100` let an edge first sampled at clock 99 through. COUNT_HOLDOFF is now 101, and the case passes along with the other 20 replayed and 25 directed cases.

The bench also showed that the no-edge and time-out limits (4 and 2(N + 4) drive periods) end one or two clocks sooner in the sequencer than in `reduction.py`, for the same reason. That is the safe side of the rule, so it was left, and no model ring-down comes within those clocks of either limit.

## Flow failed under make ci

The first clean-clone CI run with the flow beside the sign-off runs (commit de77a57) ended with "make seq-flow failed": the stock ORFS Makefile stopped at once on "No rule to make target .../2_1_floorplan.sdc" and "... 5_1_grt.sdc", files that its floorplan and global-route steps write on the side. `make seq-flow` alone had passed. `make ci` runs the flow from `make -k -j 6`, whose flags reach the flow's own make through MAKEFLAGS; `make -k -j 6 build/runs/seq_flow.log` shows the same two lines. `flow/run.sh` now starts the stock Makefile with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES unset, and the same command then routes the sequencer and prints route_violations = 0, setup_slack_ns = 6.141 and hold_slack_ns = 0.196 in 4 min 53 s.
