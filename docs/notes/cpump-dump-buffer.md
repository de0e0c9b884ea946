# cpump: dump buffer lost vctrl at the top of the window, and coupled into vctrl

**Seen (headroom):** `benches/cpump.sp`, residual run started at vctrl = 1.35 V, tt, schematic:
-13 fC a cycle and vctrl drifting 24 mV in 10 cycles; the dump node sat at 1.148 V instead of 1.35 V.
**Cause:** the NMOS-input half of the buffer had a regular-Vt PMOS mirror (Vsg ~1.05 V at 19 uA), so
its diode node (~0.75 V) fell below the input pair's source and the pair cut off.
**Fix:** lvt mirror loads (PMOS 48/2 um, NMOS 24/2 um) with lvt input pairs; dump_offset_mv_max 6.2 (tt),
8.2 (slow), 6.9 (fast) over the whole window, residual at 1.35 V -0.36 fC (tt).

**Seen (coupling):** same bench, one pump pulsing alone with vctrl held, tt: the up current reached
only 90 uA in a 1 ns pulse (turn-on 826 ps) with 1-2 uA flowing between pulses, while the switch
itself carried 100 uA.
**Cause:** 16/2 um and 32/2 um input pairs, gates on vctrl: the dump sagged ~70 mV with one pump away,
the OTAs' tail nodes moved and their gate capacitance pushed current through vctrl.
**Fix:** input pairs back to L = 1 um (8/1, 16/1 um) and the dump reservoir doubled to 1.6 pF:
turn-on 91 ps up, 97 ps down (tt).
