# ilfd: centre-tap MIM returned to vss through guard rings

Symptom: review of the drawing of 2026-12-21 (DRC and LVS clean): the bottom plate (vss) of XCT,
the 2.5 pF that holds ctap against the ring's 2f current, reached vss only through the loads' and
the cross-coupled pair's guard rings: their metal1 sides are joined by local-interconnect sides
0.17 um wide and ~8-12 um long (12.5 Ohm/sq: several hundred ohms), against the ~6 Ohm of the
capacitor at 10 GHz. LVS cannot see this: the rings all sit on the substrate node.

Cause: the body ties of the upper half of each stage were chained ring to ring, and the capacitor's
plate was hung on that chain.

Fix: an m4 trunk (1.5 um) up the stage axis from the tails' vss bar, over the core, to two via3s
under the ctap bus, and an m3 tab (0.8 um) from there to the capacitor's plate.
