# stack: a varactor divider on vvar would have collapsed it

**Seen:** the first two-group varactor bias took group B's gate voltage from a 60 kOhm res_high_po
divider on vvar (25 uA), with vvar at 1.5 V. `design/bias.spice` delivers vvar through 1.25 MOhm of
res_high_po into 7.2 pF (its noise filter), from a string whose highest tap is ~1.1 V: 25 uA there
drops 31 V, so vvar would sit near 0 V and both groups' C-V steps would leave the window.

**Cause:** vvar is a filtered, high-impedance bias meant to drive gates only.

**Fix:** vvar now feeds gate resistors only (no DC current) and sits at 0.85 V; the second group's
1.49 V comes from a 42 k / 207 k divider on vdda inside the stack, decoupled by 4.8 pF (corner ~1 MHz).
The bench models the bias block's output as 1.25 MOhm into 7.2 pF.
