# stack: tail delivered 3.25-3.7 mA instead of 4.0 mA

**Seen:** `benches/stack.sp` at tt (schematic): i_stack 3.25 mA (first sizing), 3.68 mA after the pair
was widened, with the tail's Vds at 0.30-0.46 V. A DC sweep of the mirror alone (run folder) gave 3.63 mA
at Vds = 0.46 V with 4/0.5 um units.

**Cause:** the 4/0.5 um lvt unit ran at ~0.3 V overdrive, so the 4 mA tail left saturation below
~0.45 V and its channel-length modulation against the diode (Vsd 0.74 V) took another few per cent.

**Fix:** unit 16/1 um (diode Vsg ~0.68 V at tt, overdrive about halved, four times the length): 3.94 mA at
tt with the same 1:160 ratio. Still 3.6-3.7 mA at ss, 1.71 V, -40 C, where the tail has ~0.2 V.
