# ilfd_high at fast, 125 C: the oscillator's band ended at 5.090 GHz, under the row's 5.1 GHz

**Seen:** the sign-off run of commit a50304a (clean clone, 2026-12-21, schematic): the ilfd bench at
fast (ff, 1.89 V) and 125 C printed `f_high_ghz` = 5.09037 with every tested point dividing
(`points_failed` = 0); the vco bench in the same run printed `f_top_ghz` = 5.09033 there. At the
other five places ilfd_high read 5.24-5.34 GHz. The sign-off run of 0b0c2d3 gave the same.

**Cause:** not the divider. The ILFD's range is claimed only between tested points, and the highest
point the oscillator reached at fast, 125 C (code 0 at 1.35 V) was 5.090 GHz: the band itself
stopped 10 MHz short of the row's 5.1 GHz. At fast and hot the temperature-rising tail gives ~1.4x
typical's current, and the PMOS pair's capacitance grows with current and swing
(stack-fast-hot-band-top.md).

**The budget.** Worst top minus worst bottom was 5.090 (fast, 125 C) - 4.606 GHz (tt, -40 C, code 15
at 0.35 V) = 484 MHz against the 400 MHz that ilfd_high and ilfd_low need, so the fix is a move of
the band upward plus whatever fixed capacitance comes off the tank. Two more limits bound the
move: tank_swing at slow, 125 C (0.309 V against 0.3: code 9 at 0.35 V; code 10 at 0.35 V swings
0.298 V and would count as soon as its 1.35 V end, 4.755 GHz, reached 4.80 GHz) and the drawn
layout's wiring on the tank (about 1 % of frequency per 34 fF a side with the 1.2 nH coil: an
estimate), which will take some of the top back. The 0.309 V is the sign-off run of 0b0c2d3's
figure; the code 9 and code 10 readings are the run-folder decks of the table below.

## Attempt 1: the pair 310 -> 290 -> 280 um

For bank_top (stack-fast-hot-band-top.md, stack-reach-slow-hot.md): code 0 at fast, 125 C rose from
4.975 to 5.090 GHz. bank_top (>= 5.0 GHz) met; ilfd_high (>= 5.1 GHz) not.

## The levers compared

Run-folder decks of the vco bench's circuit (real bias block, each point from its operating point,
8 ps steps, frequency trap-corrected, schematic, 2026-12-21; they read the vco bench's figures of
the same design within 0.3 MHz: 5.0904 against 5.09033 GHz, 4.6057 against 4.60598 GHz), one
change at a time from commit 4b76085:

| change | top, fast 125 C (code 0, 1.35 V) | bottom, tt -40 C (code 15, 0.35 V) | slow 125 C: code 9 at 0.35 V swing / code 10's 1.35 V end / its 0.35 V swing |
|---|---|---|---|
| none | 5.0904 GHz | 4.6057 GHz | 0.310 V / 4.755 GHz / 0.298 V |
| pair 280 -> 260 um | 5.2056 | 4.6467 | 0.302 / 4.823 (counts) / 0.288 |
| bank switches 20 -> 16 um | 5.1167 | 4.6071 | 0.298 / 4.768 / 0.284 |
| injection MIM 20 x 20 -> 14 x 14 um | 5.1305 | 4.6330 | 0.318 / 4.784 / 0.306 |
| injection MIM 20 x 20 -> 13 x 13 um | 5.1406 | 4.6399 | - / 4.792 / 0.308 |
| injection MIM 20 x 20 -> 12 x 12 um | 5.1519 | 4.6479 | 0.322 / 4.801 (counts) / 0.310 |

The pair moves the top most, but takes the bottom and the swing with it and brings code 10 into
slow, 125 C's window at 0.288 V. The narrower bank switch only moves the codes with open switches
(the top, not the bottom), but its on-resistance costs the closed codes' Q: -12 mV of swing at
slow, 125 C, under 0.3 V. The injection capacitor (in series with two tail gates, fixed on the
tank at every code) raises the top and, with less coupling into the gates' 8.1 kOhm bias, raises
the swing too. The tail's rise with temperature was left alone: its current is the swing at slow,
125 C, and power at tt is 22.68 mW against 24. The wire loads were not touched.

## Attempt 2: injection MIM 12 x 12 um (commit 9cc27aa)

`signoff sim signoff/ebepll.toml vco`, schematic, 2026-12-21:

| run | f_top | f_bottom | tank_swing | wall |
|---|---|---|---|---|
| `build/vco_fast_125` (fast, 125 C) | 5.1519 GHz | 4.3331 GHz | 0.454 V | 4.98 min |
| `build/vco_tt_m40` (tt, -40 C) | 5.9179 | 4.6482 | 0.427 | 5.43 min |
| `build/vco_slow_125` (slow, 125 C) | 5.5497 | 4.3416 | 0.310 (code 10 counts) | 8.91 min |

`build/ilfd_fast_125` (fast, 125 C, 14.9 min): `f_high_ghz` 5.1517, `f_low_ghz` 4.6237, but 2 of
32 points failed: codes 8 and 9 at 0.35 V (4.58, 4.54 GHz), where the ring stayed in its
symmetric state (stack-ilfd-injection-weak.md). `build/ilfd_tt_m40` (tt, -40 C, 12.0 min):
`f_low_ghz` 4.6491, `f_high_ghz` 5.2719, 25 points, none failed. Did not hold: the rows were met,
but the divider lost points it had divided before.

## Attempt 3: injection MIM 14 x 14 um (commit 84dab02)

The ring's tail gates see 68 % of the tank's swing at tt (code 6, 0.85 V) and 62 % at fast, 125 C
(code 8, 0.35 V), against 81 % and 78 % with 20 x 20 um and 61 % and 55 % with 12 x 12 um (run-folder
decks, schematic, 2026-12-21); the ilfd bench's failing transient of attempt 2, rerun on this stack,
divided at both points (stack-ilfd-injection-weak.md). `signoff sim signoff/ebepll.toml`, one place
a run, schematic, 2026-12-21, design files of 84dab02:

| run | figures | wall |
|---|---|---|
| `build/vco_fast_125_c14` (vco, fast, 125 C) | f_top 5.1306 GHz, f_bottom 4.3202, tank_swing 0.454 V, out_swing 0.793 Vppd, lock point code 0 at 0.820 V | 3.91 min |
| `build/ilfd_fast_125_c14` (ilfd, fast, 125 C) | f_high 5.1304 GHz, f_low 4.5304, 32 points, none failed, worst phase 0.55 deg pp | 10.57 min |
| `build/vco_tt_m40_c14` (vco, tt, -40 C) | f_bottom 4.6332 GHz, f_top 5.8929, tank_swing 0.425 V | 5.32 min |
| `build/vco_slow_125_c14` (vco, slow, 125 C) | tank_swing 0.317 V, f_top 5.5275, f_bottom 4.3271, startup_margin 1.21 | 6.04 min |
| `build/ilfd_fast_m40_c14` (ilfd, fast, -40 C) | f_high 5.3106 GHz, f_low 4.5697, 37 points, none failed, worst phase 0.80 deg pp | 15.91 min |
| `build/ilfd_tt_m40_c14` (ilfd, tt, -40 C) | f_low 4.6340 GHz, f_high 5.3231, 27 points, none failed, worst phase 0.45 deg pp | 9.16 min |
| `build/ilfd_slow_125_c14` (ilfd, slow, 125 C) | f_low 4.5479 GHz, f_high 5.2797, 27 points, none failed, worst phase 0.52 deg pp | 8.62 min |
| `build/vco_slow_m40_c14` (vco, slow, -40 C) | tank_swing 0.3205 V on code 15 at 0.35 V, whose band now reaches 4.80 GHz (0.3234 on code 14 in the sign-off run of 0b0c2d3; code 14 now 0.328), f_bottom 4.6034, f_top 6.2267 | 4.71 min |
| `build/startup_slow_m40_c14` (startup, slow, -40 C) | start_ns 274 (275 in the sign-off run of 0b0c2d3), divides from 258 ns | 4.67 min |
| `build/startup_slow_125_c14` (startup, slow, 125 C) | start_ns 357 (358 in the sign-off run of 0b0c2d3) | 3.09 min |
| `build/vco_fast_m40_c14` (vco, fast, -40 C) | f_top 5.5728 GHz, f_bottom 4.5683, tank_swing 0.497 V | 3.81 min |
| `build/vco_tt_125_c14` (vco, tt, 125 C) | f_top 5.3136 GHz, f_bottom 4.3446, tank_swing 0.387 V (0.391 in the sign-off run of 0b0c2d3) | 3.47 min |

The 5.00 GHz lock point at tt, 27 C (vco bench, schematic): before (commit 4b76085's design files, run
`vco_tt_27_base`) code 6 at 0.822 V, Kvco 214.4 MHz/V, 0.479 V a side, band 4.452-5.540 GHz; after
(84dab02, run `vco_tt_27_c14`) code 7 at 0.932 V, Kvco 222.3 MHz/V, 0.484 V a side, band
4.478-5.581 GHz. At tt, -40 C: code 10 at 0.959 V, 231.4 MHz/V before (run `vco_tt_before`), code
10 at 0.828 V, 220.8 MHz/V after. The loop's and the model's tables follow these.

**Fix (held):** ilfd_high at fast, 125 C 5.090 -> 5.130 GHz (+40 MHz), every point dividing; the bottom
at tt, -40 C 4.606 -> 4.633 GHz (ilfd_low's margin 67 MHz); the least swing at slow, 125 C up
8 mV. The top's margin over 5.1 GHz, 30 MHz, is about 20 fF a side of wiring that the layout may
add: the lower end of the 40-60 MHz aimed at. 12 x 12 um would have given 52 MHz, but the divider's
start needs the coupling (stack-ilfd-injection-weak.md); a further lift would have to come from
another lever, of those above each costing the swing at slow, 125 C.
