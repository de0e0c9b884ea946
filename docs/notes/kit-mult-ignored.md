# The kit's subcircuits ignore `mult=` under ngspice

**Seen:** probe deck `benches/probes/mult.sp`, tt, schematic, ngspice 45 with the kit's combined
models: an nfet_01v8 (w=2, l=0.15, Vgs 0.9 V) carried 113.7 µA alone, 113.7 µA with `mult=2` and
227.3 µA with `m=2`; a 20 × 20 µm cap_mim_m3_1 gave 0.812 pF alone, 0.812 pF with `mult=4` and
3.248 pF with `m=4`.

**Cause:** in the kit's subcircuits `mult` only scales the mismatch term; ngspice's own instance
multiplier is `m`.

**Fix:** every parallel copy in `design/` is written with `m=`; no cell uses `mult=`.

A res_high_po is worse: `m=` itself is not honoured in every case (a 1p41 and a 2p85 resistor with
`m=4` read as one copy, docs/notes/outbuf-res-m-ignored.md), so no cell multiplies a resistor; parallel
resistors are separate instances.
