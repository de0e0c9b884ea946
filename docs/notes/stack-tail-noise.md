# stack: the tail filter passed the bias block's and its own noise at 1 MHz (design review R13)

**Seen:** design review R13 on the first stack: the tail gate's filter, 28.8 kΩ into 1.27 pF of MIM and
~13–20 pF of tail gate (corner ~0.4 MHz), left ≈ 8.5 nV/√Hz on a 30 mS gate at 1 MHz, ≈ 250 pA/√Hz of
tail current. A first cut at 1.25 MΩ read 0.79 nV/√Hz on the gate and 41 pA/√Hz of tail current
(`benches/stack_tailnoise.sp` at tt, 27 °C, schematic, 2026-12-21); with the bias block replaced by a
noiseless source 0.71 nV/√Hz, so the resistor and the stack's diode made most of it.

**Cause:** a corner near 1 MHz filters nothing at 1 MHz; and a resistor's noise on the gate, above the
corner, falls only as sqrt(4kT/R)/(2πfC).

**Fix:** 2.3 MΩ (10 × 250 µm of res_high_po 0.35) into the tail's gate (~30 pF in saturation; the
24/1 µm tail units also grew it) and 1.27 pF of MIM: corner ~2 kHz. Same deck: 0.54 nV/√Hz on the
gate and 28 pA/√Hz of tail current at 1 MHz at tt, 27 °C (gm of the tail 51.9 mS). The filter's
~75 µs time constant is bypassed at start-up (`stack-tail-start.md`).
