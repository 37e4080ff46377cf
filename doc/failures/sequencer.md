# Sequencer design failures

## Count started one clock early

The replay bench (`tests/seq/tb_cases.sv`) found it in case `holdoff_edge`, where a COMP edge arrives between clock 98 and 99 after the frequency release. The sequencer took that edge as the start of its count, 1.98 us after the release, while the rule and `daerc/reduction.py` take the first edge at least 100 clocks (2 us) after it, so MF spanned other periods and came out one count high. With the synchroniser's delay and the clock on which `f_since` starts, the comparison `f_since >= 100` let an edge first sampled at clock 99 through. COUNT_HOLDOFF is now 101, and the case passes along with the other 20 replayed and 25 directed cases.

The bench also showed that the no-edge and time-out limits (4 and 2(N + 4) drive periods) end one or two clocks sooner in the sequencer than in `reduction.py`, for the same reason. That is the safe side of the rule, so it was left, and no model ring-down comes within those clocks of either limit.
