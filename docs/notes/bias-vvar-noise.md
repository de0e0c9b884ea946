# bias: vvar noise, and the bypass that lets it settle

**Seen:** `.noise` on `benches/bias.sp` at tt, 27 °C (schematic), first design (string tap through
106 kΩ into 3.6 pF): vvar 73 nV/√Hz at 1 MHz; the tap itself 199 nV/√Hz. With the varactor gates as
sensitive as vctrl (Kvco 200 MHz/V) that is, by hand, about −100 dBc/Hz at 1 MHz, above the −110 dBc/Hz bar.

**Cause:** the tap carries the mirror's and the core's current noise times ~70 kΩ; a 250 kHz RC barely
touches it at 1 MHz.

**Fix:** vvt is buffered by a unity-gain OTA and low-passed by 1.25 MΩ of res_high_po into 7.2 pF
(~18 kHz). vvar now reads 5.0 nV/√Hz at 1 MHz at tt, 27 °C (3.9–6.6 nV/√Hz over tt/slow/fast at −40,
27, 125 °C). So that vvar still settles with the block, a transmission gate bypasses the resistor until
a timer (weak PMOS into 25 × 25 µm of MIM, held reset during start-up) runs out.

**Two follow-ups met on the way:**
- With a 15 × 15 µm timer capacitor the bypass opened 0.9 µs after power-up, with vvar still 5.6 mV short
  (tt, 27 °C); it would then have crept in with the 9 µs filter time constant. The 25 × 25 µm capacitor
  opens it 2.3 µs after power-up at tt, 27 °C (vvar within 1 mV at 1.4 µs) and ~1.4 µs at ff, −40 °C
  (vvar within 1 mV at 0.99 µs).
- The first filter resistor was xhigh_po. In tt_mm mismatch runs (seeds 2 and 4) its voltage-coefficient body
  overflowed during the operating-point search (`Error: ... out of range for ^` in xrf2) — an ngspice
  error that voids a sign-off run. res_high_po is a plain resistor, and the error is gone from all
  eight seeds.
