# Tail layout: metal3 too close to a MIM's capm (capm.11)

**Symptom.** Magic DRC on the tail section: "MiM cap spacing to unrelated metal3" at XCSD, twice: the
vss bar under the MIM (1.25 um from its capm) and the stupbd via3/via2 island above it (0.9 um).

**Cause.** Magic's sky130 rules keep metal3 that is not the MIM's own bottom plate 1.34 um from
capm; the bar is tied to the bottom plate only through a separate metal3 bridge, so it counts as
unrelated.

**Fix.** The vss bar's top edge at 1.6 um (1.4 um under the capm), the island moved up to start
at 24.4 um (1.4 um above it). Keep every other metal3 1.4 um off a capm.
