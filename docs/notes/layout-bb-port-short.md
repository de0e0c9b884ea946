# Layout: a top-level wire over a whole port rectangle shorted bb0 to bb1

**Seen.** The first assembly of the four sections (2026-12-21): LVS found one net with the bit
inverters' outputs bb0 and bb1 together (2 nfet and 2 pfet drains, 12 resistor ends); each section
alone had matched.

**Cause.** The divider section reports each bbN port as a 2 um metal3 rectangle at its east edge,
but its bb columns rise inside those rectangles: bb1's column crosses bb0's rectangle 0.35 um from
the edge. The top level drew its metal3 over the whole rectangle and so touched bb1's column. The
section's own LVS could not see it (its four bb nets are alike).

**Fix.** The top level connects to those ports only over their outer 0.4 um. Found by routing one
net at a time (bb0 alone gave the short, bb2 and bb3 alone did not).
