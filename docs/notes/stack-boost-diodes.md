# stack: with the start-up boost on, the tail ran at 1.6x its current

**Seen:** `benches/stack_powerup.sp` at tt, 27 °C (schematic, 2026-12-21), first cut of the start-up
boost: the stack drew 9.24 mA at 1 µs, while stup was still high, against 5.5 mA once it has fallen;
the swing there was 0.68 V (0.48 V once settled), so the start-up figure would have been read against
a current the stack does not keep.

**Cause:** the 7 extra diodes were switched at their sources by a pfet_01v8 w 10 l 0.15. Its drop
(~60 mV at ~170 µA) came off their Vsg (overdrive ~0.18 V), so they took only ~1/3 of their share and
the main diode, whose gate sets the tail, carried the rest of the bias block's 8 × i_vco.

**Fix:** the copies' gates sit on i_vco and their drains reach it through the switch: its drop now
only takes their Vsd, and the eight share the current equally. `benches/stack_stup_end.sp` (tt,
27 °C, schematic): the tail carries 5.51 mA just before stup falls and 5.47 mA 1.5 µs after (−0.8 %),
the tail gate moving 1 mV.
