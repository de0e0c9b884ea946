# outbuf: the kit's res_high_po ignores `m=` under ngspice

**Seen:** the first output stage used four parallel copies of a res_high_po_1p41 (l = 1.5 µm) per load,
written `m=4`, for ~156 Ω. The output common mode came out at 1.02 V instead of ~1.6 V: each load was
623 Ω. A probe at tt, schematic, ngspice 45 with the kit's combined models (1 V across each resistor):

```
XR1 a 0 0 sky130_fd_pr__res_high_po_1p41 l=1.5          -> 623.4 Ohm
XR2 b 0 0 sky130_fd_pr__res_high_po_1p41 l=1.5 m=4      -> 623.4 Ohm
XR3 c 0 0 sky130_fd_pr__res_high_po_1p41 l=1.5 mult=4   -> 623.4 Ohm
```

The same holds for res_high_po_0p69 (l = 2 µm, `m=3`: 1468 Ω, as one copy). In the same run an
nfet_01v8 with `m=160` carried 160 times one device's current, as `docs/notes/kit-mult-ignored.md` says.

**Cause:** the kit's resistor is two nested subcircuits (res_high_po_WpWW, then res_high_po with
`rhead` and `rbody` resistors); ngspice's `m=` on the outer instance does not reach them, and `mult`
only scales the mismatch term.

**Fix:** each load in `design/outbuf.spice` is one resistor whose value is set by its width and length
(res_high_po_2p85, l = 1.5 µm: 314 Ω at tt). Parallel resistors, where needed, are separate instances.
The rule in `docs/blocks.md` ("parallel copies take m=") holds for fets and MIM, not for res_high_po.
