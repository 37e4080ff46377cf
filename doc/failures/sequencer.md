# Sequencer design failures

## Count started one clock early

The replay bench (`tests/seq/tb_cases.sv`) found it in case `holdoff_edge`, where a COMP edge arrives between clock 98 and 99 after the frequency release. The sequencer took that edge as the start of its count, 1.98 us after the release, while the rule and `daerc/reduction.py` take the first edge at least 100 clocks (2 us) after it, so MF spanned other periods and came out one count high. With the synchroniser's delay and the clock on which `f_since` starts, the comparison `f_since >= 100` let an edge first sampled at clock 99 through. COUNT_HOLDOFF is now 101, and the case passes along with the other 20 replayed and 25 directed cases.

The bench also showed that the no-edge and time-out limits (4 and 2(N + 4) drive periods) end one or two clocks sooner in the sequencer than in `reduction.py`, for the same reason. That is the safe side of the rule, so it was left, and no model ring-down comes within those clocks of either limit.

## Flow failed under make ci

The first clean-clone CI run with the flow beside the sign-off runs (commit de77a57) ended with "make seq-flow failed": the stock ORFS Makefile stopped at once on "No rule to make target .../2_1_floorplan.sdc" and "... 5_1_grt.sdc", files that its floorplan and global-route steps write on the side. `make seq-flow` alone had passed. `make ci` runs the flow from `make -k -j 6`, whose flags reach the flow's own make through MAKEFLAGS; `make -k -j 6 build/runs/seq_flow.log` shows the same two lines. `flow/run.sh` now starts the stock Makefile with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES unset, and the same command then routes the sequencer and prints route_violations = 0, setup_slack_ns = 6.141 and hold_slack_ns = 0.196 in 4 min 53 s.

## Abort held the sequencer in S_FINISH

The abort for an out-of-range DIV was the first branch of the main sequence, ahead of every state, S_FINISH included. While DIV stayed out of range, the sequencer re-entered S_FINISH on every clock without running it, so DONE rose only once DIV came back. With EN added to that branch, DONE would have stayed low for as long as EN was low. We found it while adding the EN abort. The abort now applies only outside S_FINISH. With that guard taken out again, the cases `en_drop_in_excitation` and `en_drop_in_count` miss with "DONE never rose after EN fell".

## Directed case blind to a trailing settle

Our first `done_at_freq_end` counted N = 64 at SETTLE_LEN 0. That count lasts longer than the 16-period settle, so a sequencer with the trailing settle put back still passed it (only `done_at_n2_end` missed). The case now counts N = 16 at SETTLE_LEN 2, and the same sequencer misses it with DONE 2269 clocks after the count's last edge.

## The core slept while released
At an EN abort during a count, and at the end of the test mode, the sequencer dropped AON in the same clock as it re-clamped, so the core powered down with PHI2 high and PHI1D low for two clocks. The bench's monitor now checks at every fall of AON that PHI2 was low and PHI1D high, which the former RTL failed in `en_drop_in_count`, `en_drop_in_test_count` and the test-mode cases. S_FINISH now holds until the core is clamped, and an abort clamps at once, so DONE comes 7 clocks after EN falls instead of 5.

## A reset cleared the quiet count
RST_N clears every counter, the quiet count too, so a reset during an excitation let the next prime start about 1050 clocks after the drive stopped, where 3200 were needed at SETTLE_LEN 2 and DIV 50. A quiet count at every reset would hold the first START after power-up as long, so EN stays the way to abort and the datasheet asks for 16 x 2^SETTLE_LEN drive periods after an RST_N during a measurement. `reset_in_excitation` shows the prime after that wait; it passes on the former RTL as well, because the fix is the datasheet's rule.
