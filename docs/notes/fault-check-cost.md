# The faults check: what it runs and what it costs

**Seen:** `signoff run signoff/ebepll.toml --only faults` (2026-12-22, commit 053723d, this
machine shared with other runs, load 11-31 for its first 40 min) ended **ERROR after 61.3 min**:
"signoff had not finished after 60 minutes" for each of the three faults. The faults' own copies
all ran to their end, at once, each of its row's bench alone:
- logic_search_wrong_neighbour: the logic bench, failures = 12 (logic_bench missed);
- loop_fb_divider_clock: the loop bench at tt, 24.4 min wall, 40.4 min of ngspice; lock_typ missed
  (999 538 ppm);
- lpf_c1_mult (then on phase_margin): the model bench at tt, slow and fast, 22.4, 12.0 and 8.5 min
  wall. The item read "error: 2 of 3 runs gave no value", from the bench's BenchError at slow
  (docs/notes/fault-lpf-c1-mult.md).

**Cause:** with `--only faults` the check has no clean results of this run to compare against. It
runs the clean configuration's whole spec as a run of its own (folder clean-spec), every bench at
every corner, two at a time. By the 60-minute limit it had finished vco, startup and ilfd at
every temperature end and loop and model at tt, slow and fast. The clean loop at tt read
freq_err_ppm -3.889 (5.2 min wall) and the clean model at tt pm_min_deg 52.28 (5.7 min). In a
whole `signoff run` the spec check runs first: in sign-off run Y (commit 710187a, docs/results.md) the faults
check took 59.9 s with the logic fault alone, less than that bench's 1.3 min in the same run. So that check took no
clean run of its own.

**What it means for CI:** `--only faults` is no way to judge the faults here; the whole run is. In
a whole run the faults check comes after the spec check and adds the longest of its faults' benches:
the loop bench at tt (6.4 min alone, 24.4 min shared) and the model bench at tt (6.3 min alone,
22.4 min shared), with the logic bench beside them. Run Y took 57.2 min. Adding ~7-25 min puts CI
over its 60 minutes on 8 cores; no whole run with these faults was made.

**Fix here:** the model fault's row is phase_margin_typ (tt alone), one model bench instead of
three. CI's budget is still to be won back elsewhere.
