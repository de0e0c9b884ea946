# stack: the ring stopped dividing once the tank reached full swing

**Seen:** `benches/stack.sp` at tt (schematic), code 5: the ring ran while the tank was small, then its
differential output fell to zero once the tank reached 0.35 V; only the tank's common-mode ripple was
left on div_ip/div_in.

**Cause:** each stage's single tail switch had its gate on a tank node (DC at ctap), so the full tank
swing cut the stage's current off for part of every cycle; with its gain gone half the time the ring
could not hold its state.

**Fix:** tail gates AC-coupled to the tank through MIM and biased at ctap through res_high_po, so the
injection depth is set by the coupling ratio; then the stage topology of `stack-ilfd-corners.md`.
