# stack: the ring stopped dividing at ff, 125 C with 7.6 mA

**Seen:** run-folder runs (stand-in i_vco at the bias block's value, capacitor loads; schematic,
2026-12-21) with the 1:226 tail and i_vco = 16 u − 10 c (7.6 mA at ff, 1.89 V, 125 °C): code 0 at
1.35 V divided by 1.005 and code 5 at 0.35 V by 2.43; the ring's outputs carried ~0.1 mVppd.

**Cause:** with 300 Ω loads and ~1.9 mA a load the ring's outputs sat at ~0.31 V DC over sources at
0.15 V: the input pairs were at the edge of triode and the latches lost their gain.

**Fix:** loads 245 Ω (res_high_po 5.73 × 3 µm): at the same points 0.70 and 0.69 Vppd and a division
by exactly 2; at ss, −40 °C (code 14, 1.35 V) 0.77 Vppd and at ss, 125 °C (code 7, 0.35 V) 0.93 Vppd.
A 600 Ω bleed from ctap to vss in place of the smaller loads also divided at ff, 125 °C, but left the
ring at ss, −40 °C with 0.51 Vppd and its sources at 0.09 V.
