# The plant's lock detector read a wider clean window than lockdet has

**Seen:** hand runs of `benches/loop/lockdet_window.sp` (pfd and lockdet as transistors, the feedback
walked 20 ps a cycle against the reference, 10 ps steps; schematic, working tree of 2026-12-21): the
widest edge offset that lockdet still reads clean is, on the smaller side,

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt (1.8 V) | 0.85 ns | 0.77 ns | 0.71 ns |
| ss (1.71 V, res and cap high) | 1.11 ns | | 0.71 ns |
| ff (1.89 V, res and cap low) | 0.71 ns | | 0.65 ns |

(late and early sides within 20 ps of each other). The plant (model/plant.py) took `t_lockdet` =
1.1 ns at every corner and temperature, which with the PFD's reset (0.21 ns at tt, 0.26 ns at slow)
is a clean window of 0.84-0.89 ns: wider than the circuit's at every place but ss, -40 C.

**Cause:** 1.1 ns is lockdet's delay from `ref` to its sampling clock, not its window. The window is
that delay less the PFD's delay to `up`, its reset after the late edge (0.42 ns from fb to up falling
at ss, 125 C) and the flop's setup; and the single RC of the delay does not settle within half a
reference period at ss, so its steady delay there (1.21 ns) is shorter than from rest (1.83 ns).

**Fix:** the model bench measures the window at each temperature of its run (`lockdet_window` in
benches/corner.py: the late and early walks at the corner's temperature and the range's other end)
and gives the plant the smaller edge plus the measured reset as `t_lockdet_at`, interpolated in
temperature; the synthetic tt tables of the logic bench carry the tt figures above. The temp_hold
figures of earlier runs were judged with the wider window.

**Cost:** in the sign-off run of 7c3863f (run T) the walks took 855 s of the model bench's 49.6 min of
ngspice at tt (three temperatures, two sides, 65 cycles each at ~130-165 s a run on the shared
cores), and the model bench 27.3 min of wall time against its 45 min limit. The walks now run at the
range's two ends only (at tt the window read 0.85, 0.79 and 0.71 ns at -40, 27 and 125 C there:
linear within 5 ps) and over 50 cycles (0.56-1.48 ns, around every window seen), about half the cost:
in the sign-off run of 3a05882 (run V) the four walks took 90-125 s each and the model bench 20.9-24.1 min.
