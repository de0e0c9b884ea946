# vwin: start-up of the threshold reference

The reference is a current-mode bandgap (two PNPs, Ra across each, an OTA holding V(na) = V(nb)); it
has a zero-current state and a low-current state with the PNPs off, where Ra alone carries the
current on both sides and the OTA sees no difference. Three start-up circuits failed before the
one in `design/vwin.spice`. Runs: probe decks in the run folder (not kept) and `benches/vwin.sp`
through `signoff sim`, schematic, 2026-12-21.

**Seen 1:** with en low, vdda drew 20.9 µA (operating point, tt, 27 °C). The start-up comparator's
output z was forced to vdda while en was low; with its tail off, z fed its PMOS pair backwards into
the diode-connected NMOS load.
**Fix 1:** z is held at vss while en is low (every device of the comparator is then off); 0.11 nA
with en low at tt, 27 °C after the fix.

**Seen 2:** the core never started in the bench (thia 0.16 V, vdda 1.3 nA, tt, 27 °C): z drifted
high, "released", within ~100 ns of en rising, before any current flowed. **Fix 2:** a timer (a weak
PMOS into a MIM) holds the kick for a few hundred ns after en rises, whatever z says: ys = not(tm and z).

**Seen 3:** `signoff sim ... vwin --corner tt`: vhi rose at vctrl = 0.515 V and vlo never fell. The
kick pulled pg to 0.29 V (the core at ~100x its current, nb 0.7 V above na); on release the OTA,
whose tail follows the core current, drove pg past its wanted level to 1.49 V, the current fell into
the low-current state (thia 0.16 V, ~0.12 µA) and stayed there for ~17 µs, below the NMOS-pair
comparator's input range (it needs ~0.3 V at its gates). The same deck with a 10 ns maximum step
started (thia 1.205 V at 5.5 µs); with 20 ns it did not.
**Cause:** a kick to the rail and an OTA whose drive collapses with the current it controls.
**Fix 3:** the kick now switches an 8-unit PMOS diode onto pg while it pulls (pg settles at ~0.92 V,
the core at a few times its current), pg carries 0.8 pF (was 0.2 pF) and na 0.45 pF more than nb
(so that V(na) - V(nb) has the sign that raises the current while the PNPs are off, and the loop
stays negative at high frequency). After the fix the same deck starts with a 20 ns and a 5 ns
maximum step alike (pg 0.92 V during the kick, then monotonic to 1.082 V; thia within 2 mV of its
final value 2 µs after en), and a probe starts at tt, slow, fast, each at -40 and 125 °C, vctrl 0.3 V
and 0.85 V (thia at 8 µs 1.1996-1.2006 V). The mirror units later went to l 16
(docs/notes/vwin-mismatch.md); start-up transients at the same nine points still settle on the
wanted point (docs/notes/vwin-trim.md), and every `signoff sim` run of the bench starts from en low.
