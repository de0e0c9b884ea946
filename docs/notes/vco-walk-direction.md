# vco bench: the walk over codes stopped one code early at -40 C

**Seen:** the first vco bench run at tt, -40 C (`signoff sim signoff/ebepll.toml vco --corner tt`,
schematic, commit 3978886, 2026-12-21) ran the 50 mV staircase on codes 8 and 7 only and printed
`bench failed: no adjacent pair among the codes that touch 4.80-5.00 GHz`. Code 9's high end read
5.170 GHz at 1.35 V and the walk took it for a code outside 4.70-5.10 GHz, though its band
(4.966-5.170 GHz) crosses it.

**Cause:** the walk probed a new code at one end of its window and asked that end to lie inside
4.70-5.10 GHz. At -40 C the whole bank sits ~340 MHz higher than at 125 C, so walking toward lower
frequencies from code 8 moves toward the window, not away from it, and a band can touch it with
its probed end above 5.10 GHz.

**Fix:** `benches/vco.py` and `benches/ilfd.py` decide from the end that faces away from code 8: a
band above the last one touches while its low end (0.35 V) is at most 5.10 GHz, a band below
while its high end (1.35 V) is at least 4.70 GHz. The -40 C run was made again with the fix.
