# logic: the code-boundary cases had the target on the other side of the code (bench)

**Seen:** running the planted fault `tests/faults/logic_search_wrong_neighbour.patch` on a copy of
commit d21fe92 (`benches/logic/run.py`, synthetic tt tables, model), the case named
`boundary_above_150` reported "nearest 11 (4.0 MHz off; code 10 64.0 MHz off)": its target lay
4 MHz *below* code 11, not above it. Each pair of boundary cases ran both sides of the boundary, but
under each other's names and descriptions.

**Cause:** the case passed the target minus the offset to the temperature solver, so a positive
"above" offset put the code's frequency above the target. The checks (the code nearest the target at
vpreset, vctrl inside 0.50-1.20 V) were right; only the names and the stated expectations were swapped.

**Fix:** `boundary()` takes the signed distance of the target above the code's frequency at vpreset;
"above" is the case of design review R4 (the four-window search ends on the code just faster,
56 MHz off, and the fifth window finds the right one), "below" the case the search gets right on its
own. Commit db4cc71; all four pass on the clean design and fail with the planted fault.
