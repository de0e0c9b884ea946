# stack: group A's varactor bias followed the supply (design review R13)

**Seen:** design review R13 on the first stack: va = 0.83 · vdda from a 42 k / 207 k res_high_po
divider inside the stack, decoupled by 4.8 pF: ≈ 17 nV/√Hz at 1 MHz (35 kΩ Thevenin), and the tuning
followed vdda at ≈ 125 MHz/V, so a 1 mV supply tone is a 125 kHz FM tone.

**Cause:** a resistive divider of the supply is neither quiet nor supply-independent.

**Fix:** va is now an output of the bias block: its 0.85 V reference tap amplified 7/4 by a
non-inverting OTA (wide lvt loads, so the output holds 0.22 V under vdda at 1.71 V), then 2.5 MΩ of
res_high_po into 7.2 pF (~9 kHz), bypassed by the start-up timer as vvar is. `benches/bias.sp`
(schematic, 2026-12-21): va = 1.458 V at tt, 27 °C, 1.449 V at slow, 125 °C, 1.467 V at fast, 125 °C;
3.2 nV/√Hz at 1 MHz at tt, 27 °C (the stack keeps 1.6 pF on va against the gates' kick-back).
