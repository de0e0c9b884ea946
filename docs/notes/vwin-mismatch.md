# vwin: thresholds under mismatch (open)

The specification holds the thresholds to +-5 % at every corner and temperature end, which the
bench meets (`signoff sim ... vwin` at tt, slow and fast, -40 and 125 °C, 2026-12-21: 1.185-1.209 V
and 0.492-0.508 V). These probes add device mismatch, which no row asks for.
Runs: the quiet pass of `benches/vwin.sp` (or a start-up transient for the taps alone) at tt, 27 °C
with the kit's tt_mm models and seeds 1-16 (1-12 for the taps), signoff's start-up file, schematic,
2026-12-21; not kept.

**Seen:** on the first cut (core, string and reference mirrors pfet_01v8_lvt w 1 l 4, OTA pair w 16
l 2) the top tap spread 1.130-1.299 V: sigma 4.9 %.

**Cause:** the mirror units ran in weak inversion (~0.47 µA at W/L 1/4), where a threshold mismatch
of ~2 mV is a current mismatch of ~6 %, and the string's current is a mirror copy of the core's. The
OTA's offset reaches the taps times Ra/Rb ~ 11.

**Fix (partial):** mirror units w 1 l 16 (strong inversion), OTA pair w 32 l 4, OTA loads l 16:
top tap sigma 1.5 % (1.198-1.245 V, 12 seeds); twice the PNP area changed nothing. With the
comparators, 16 seeds: vhi's thresholds sigma 21.9 mV (1.8 %), vlo's 21.6 mV falling and 18.6 mV
rising (4.3 %, 3.7 %), and three seeds with ~18 mV of lo hysteresis instead of ~8 mV, where the lo
pair's offset (~30 mV) leaves its first stage saturated until well past the tap.

**Not fixed:** the lo comparator's input pair (w 1 l 0.5, 0.5 µm²) sets most of vlo's spread. A pair of
w 2 l 1 read sigma 12.5 mV (2.5 %) in the same probe, but vctrl then sees 6-17 fF instead of
2.5-7 fF (AC probe at tt, slow, fast, vctrl 0.3-1.4 V), against the "few fF" of docs/blocks.md, and
w 0.5 l 1 did no better than w 1 l 0.5. The cell keeps the small pair: at 3 sigma vlo's threshold
spreads about +-12 % (0.44-0.56 V), still inside the 0.35-1.35 V window. Narrowing it needs either
a larger input capacitance than the interface allows or an offset-cancelled comparator.
