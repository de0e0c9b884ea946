# stack: the tail's current arrived 1.5-2 us after en (design review R11)

**Seen:** design review R11, and the startup bench at tt, 125 °C on the first stack (note
`startup-tail-filter.md`): the tail gate charged through 28.8 kΩ into ~15–20 pF, and the 25 µA diode
current alone needs ~0.4 µs to slew its ~0.7 V; the tank reached 90 % of its swing 1.78 µs after en.

**Cause:** the tail gate's filter and the diode's small current set the tail's arrival, not the
oscillator.

**Fix:** while the bias block's start-up flag `stup` is high (from en to the end of its timer,
2.1 µs at tt, 3.5 µs at ss, 125 °C) the stack bypasses the filter (lvt pfet w 20 l 0.35), and the bias
block sinks 8 × i_vco into the diode and 7 more copies of it switched in, so ~190 µA slews the tail
gate at the tail's own ratio. When stup falls the bypass opens first and the boost ends ~15 ns later.
Two failures met on the way: `stack-boost-diodes.md` and `bias-ctat-loop-start.md`.

`benches/stack_powerup.sp` (supplies, en and vctrl ramped from 0 over 50 ns, uic, code 7, bias block,
output buffer and CML dividers; schematic, 2026-12-21), the time after which the tank's swing stays
≥ 90 % of its value at 1 µs (stup still high) and the ILFD divides (20 ns windows):

| corner, temperature | t_start | swing at 1 µs | stack current at 1 µs |
|---|---|---|---|
| tt, 27 °C | 200 ns (swing) | 0.485 V | 5.81 mA |
| tt, 125 °C | 250 ns (swing 245, division 250) | 0.424 V | 6.96 mA |
| slow, −40 °C | 230 ns (swing 215, division 230) | 0.440 V | 4.11 mA |
| slow, 125 °C | 295 ns (swing) | 0.404 V | 5.78 mA |
| fast, 125 °C | 230 ns (swing 215, division 230) | 0.460 V | 8.40 mA |

(The stack current includes the 8 diodes' ~0.2 mA while stup is high. The tt, 27 °C and slow,
125 °C runs predate the division check, which then looked at the last 20 ns only: it divided; the
tt, 27 °C run predates the last varactor and pair change.) When stup falls, the tail current moves by
−0.8 % at tt, 27 °C, −0.5 % at ss, 125 °C, −0.2 % at ss, −40 °C, −1.3 % at ff, 125 °C and −1.2 % at ff,
−40 °C, the tail gate by 0.3–2 mV (`benches/stack_stup_end.sp`, same date), so the swing at 1 µs is
within ~1 % of the final one.
