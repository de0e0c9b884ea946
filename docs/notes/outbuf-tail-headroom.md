# outbuf: output tail in triode

**Seen:** in the first design the pair's gates were biased at 0.55·vdda (1.0 V at tt). With the
source and load of `benches/outbuf.sp` (tt, schematic) the tail's drain sat at 0.10 V and a
×160 mirror of 25 µA delivered 2.5 mA instead of 4 mA; the current moved with the gate bias and the
corner.

**Cause:** an nfet_01v8 pair at 0.15 µm carrying ~40 µA/µm needs ~0.9 V of Vgs, leaving the tail
(Vdsat ~0.2 V) about 0.1 V.

**Fix:** gate bias raised to ~0.71·vdda (1.28 V at tt), and both pairs made nfet_01v8_lvt. The tails'
Vds are now ≥ 0.29 V at every corner and both temperature ends (lowest: stage 2 0.296 V at slow, 125 °C;
stage 1 0.30 V at slow, −40 °C), and the measured currents are within ~6 % of the mirror ratios
(runs: `benches/outbuf.sp` with the operating point printed, tt, slow and fast, −40 and 125 °C,
schematic).
