# ilfd_high at fast, 125 C: the oscillator's band ends at 5.090 GHz, under the row's 5.1 GHz

**Seen:** the sign-off run of commit a50304a (clean clone, 2026-12-21, schematic): the ilfd bench at
fast (ff, 1.89 V) and 125 C printed `f_high_ghz` = 5.09037 with every tested point dividing
(`points_failed` = 0); the vco bench in the same run printed `f_top_ghz` = 5.09033 there. At the
other five places ilfd_high read 5.24-5.34 GHz (tt, slow and fast at -40 and 125 C but this one).

**Cause:** not the divider. The ILFD's range is claimed only between tested points, and the highest
point the oscillator reaches at fast, 125 C (code 0 at 1.35 V) is 5.090 GHz: the band itself stops
10 MHz short of the row's 5.1 GHz. At fast and hot the temperature-rising tail gives ~1.4x typical's
current and the PMOS pair's capacitance grows with current and swing (stack-fast-hot-band-top.md).

**Attempts so far:** one, on the band's top for bank_top: the pair 310 -> 290 -> 280 um
(stack-fast-hot-band-top.md), which lifted code 0 at fast, 125 C from 4.975 to 5.09 GHz. bank_top
(>= 5.0 GHz) is met; ilfd_high (>= 5.1 GHz) is not.

**Fix (not yet made):** raise the band's top at fast, hot by about 30 MHz without moving its bottom
at slow, cold above 4.8 GHz (4.574 GHz there now, so there is room): less fixed capacitance on the
tank (the bank's off-state switch capacitance, the buffer's input), or a tail current that does not
rise as far at fast, hot. The row stays open in signoff/pending with 5.090 GHz.
