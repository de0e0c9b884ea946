# ilfd: t1g and t2g shorted to vss through a mirrored tail's guard ring

Symptom: first LVS of the ilfd section (2026-12-21): "the ports t1g and t2g are shorted (that net is the
substrate's)"; Magic DRC and the KLayout deck were clean.

Cause: the east tail of each stage is the generator's cell placed with orientation h (mirrored).
Its guard-ring metal1 was asked for with `viagr 100` (the outer, east side as drawn), but the
generator puts that metal on the cell's own right side, which the mirror turns into the inner side,
where the m1 gate bars cross the ring on their way to the gate spine: gate (t2g in stage 1, t1g in
stage 2) to ring (vss).

Fix: `ilfd_fet` takes the ring sides as drawn and swaps l/r for a mirrored cell before calling the
generator. LVS then matched uniquely. Any mirrored generator cell with side options needs the same.
