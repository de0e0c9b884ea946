# flow: ports timed from the ideal clock edge filled the inputs with hold delays

**Seen.** Run `build/flow_try1` (flow/run.sh on the first constraints, every input and output timed
on clk's ideal edge with `-min 0`, and lk, vhi, vlo and rst_n held to hold and removal checks like
the register bus). The flow's hold repair at the fast corner (ff, −40 °C, 1.95 V) inserted 22 hold
buffers, kit `dlygate4sd3_1` delay cells, on the input paths: six in series on reg_addr[3] → c_ovr.
At the slow corner (ss, 100 °C, 1.60 V, max RC) each costs 1.1–1.4 ns, and that path became the
worst of the design: 0.27 ns of setup slack (a reading of its 6_final.odb by the bench's steps, at
slow; the flow's own last report gave 0.25 ns). No row missed, but the margin was gone for nothing.

**Cause.** The clock tree brings clk to the registers 0.6–0.7 ns after the port at fast and ~1.6 ns
at slow. An input launched at the ideal edge with no minimum delay must then be slowed by that much
to hold. The host that drives the bus runs on the same divider behind a tree of its own, so that
requirement does not exist; for lk, vhi and vlo (two-flop synchronisers) and rst_n (the reset
synchronisers rc, rf, qc) no hold check has any meaning.

**Fix.** `flow/constraint.sdc`: the bus's and the outputs' budgets (40 % of the period outside) count
from the mean arrival of clk at the block's registers (the sign-off tool's `at_mean_arrival`); the
flow's repair after the tree runs in `flow/post_cts.tcl` with the constraints sourced again
(`SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL`). The asynchronous inputs keep the 40 % budget and a
bound of one period to their first flop (`set_max_delay -ignore_clock_latency`), with no hold or
removal check. Run `build/flow_try2`: two hold buffers; worst setup at slow 0.78 ns, now on
g2[11] → win_count[10] (the Gray-to-binary parity chain and a 12-bit ripple subtract of `fa_1`
cells, 11.6 ns of logic at slow); worst hold at fast 0.087 ns (the removal check of the reset
synchroniser's rc[1] on the flops it clears). The sign-off tool's runs `build/flow_sim` and `build/flow_sim2`
(commit 7158da1) give the same figures.
