# cml2cmos: a DC-coupled input pair in triode made the duty spread under mismatch

**Seen:** the first form (inputs DC-coupled to an nfet_01v8 2/0.15 pair, 50 µA tail, pfet_01v8
2/0.15 diode loads, 2:1 push and pull mirrors, pull mirror nfet_01v8 1/0.15) read 50.9 / 50.6 /
50.6 % duty at tt / slow / fast in `benches/cml2cmos.sp` (schematic), but with the kit's mismatch
on (`MC_MM_SWITCH=1`, seeds 1–10, tt) it read 44.2 to 55.4 %.

**Cause:** the inputs sit at vddd − 0.2 V ± 0.2 V while the pfet diodes (Vsg ≈ 1.0 V at min L) hold
the pair's drains at 0.77–1.14 V: the pair worked in triode and steered softly, so each edge at the
push-pull node waited on the slow tail of a diode node turning off, where a few mV on any mirror
moves the edge (0.3–0.9 % duty per 10 mV on one gate). The pull mirror's device made it worse:
an nfet_01v8 diode at 1/0.15 has σ(Vgs) ≈ 23 mV, at 0.42/0.15 ≈ 56 mV (30-seed probe, tt).
Lengthening the pfets does not help on this kit: at W = 2, 25 µA, Vsg is 0.93 V at L = 0.15 and
1.17 V at L = 0.25.

**Fix:** inputs AC-coupled (6 × 6 µm MIM) onto gates biased at 0.6 vddd through res_high_po, so the
pair stays in saturation; tail 100 µA; pull mirror nfet_01v8_lvt 1/0.35; pair W = 4. Duty σ under
mismatch (40 seeds) is now 0.86 % at tt, 0.93 % slow, 0.79 % fast, range 47.7–51.9 %.
