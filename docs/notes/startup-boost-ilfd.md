# startup bench: with the start-up boost the ILFD stops dividing until the boost ends (open)

**Seen:** startup bench at tt, 125 C (`signoff sim signoff/ebepll.toml startup --corner tt
--at temp=125`, schematic, merge 1e302b7: the stack's tail that rises with temperature, its filter
bypassed and the bias current boosted while `stup` is high), code 8, supplies, en and vctrl ramped
over 50 ns from 0 with a seeded noise kick: `start_ns` = 1115 against osc_start's 1000 ns. The
tank's swing came up fast (0.93 V differential peak at 256 ns: t90 = 256 ns, against 1782 ns
before the bypass, `startup-tail-filter.md`) and overshot to 1.24 V at 400-600 ns, settling to
1.03 V by ~1.3 us. The ILFD divided 1:2 from 256 to ~380 ns, then not: from ~400 ns to ~1100 ns
its rising edges came 0.6-1.1 tank periods apart (the divided output crossing zero about once a
tank period); from 1115 ns on it divided again (R15 over the last 100 ns: 0.63 degrees). 36 minutes
of one core.

**Cause (to be confirmed by the stack's own benches):** while `stup` is high the bias block sinks
8 x i_vco plus 7 more into the diode, so the tail runs well above its final current and the tank
swings ~20 % above its final amplitude; at that swing the ring no longer divides (the divided output
follows the tank). It locks again once the boost has ended and the swing has come down.

**Fix:** the stack's (the boost's size or length, or the ring's range at large swing). The startup
bench prints t90_ns and t_div_ns beside start_ns, so the two causes of a late start read apart.
