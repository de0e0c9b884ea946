# spur: one sample, several processes: the mismatch draw follows the deck's order

**Seen:** a run of the spur bench is one mismatch sample (the header sets MC_MM_SWITCH = 1 and
`.option seed=N`), and the bench runs ~7 ngspice processes per sample. Hand decks of the bias block
(tt, seed 1, schematic) with the same header: `Xben, Xbias` first and the pump and detector after
gave vpreset 0.87714 V, vvar 0.87343 V in both orders of what followed; the pump placed before
`Xbias` gave 0.83378 V and 0.83209 V; the diodes after the pump took other draws (v(i_vco) 0.49021
against 0.48936 V). Seed 2 gave 0.82732 V.

**Cause:** the kit's mismatch is an AGAUSS term in each device's model parameters, evaluated
instance by instance as ngspice expands the deck: a device's draw is its place in the sequence, not
its name. Two decks that differ before a device give it different mismatch.

**Fix:** every deck of the spur bench includes `benches/spur/circuit.inc` before any transistor of
its own (the steady runs add the detector after it, the trim deck sources in its place), so the
bias, pump, filter, vwin, buffers and dividers get the same draws in every process; en's kit buffer
and the bias block come first, as in the stack's bench circuit (benches/stackrun.py), so the
bias block has the same draw in the stack's transients too. The bench reads vpreset, vvar, va,
i_cp and the pump's nbp line at every operating point and stops if they differ by more than
20 uV between processes of one run (run spur_final_mm: tt, 27 C, samples 1 and 2, each in
agreement across all its processes; the two samples differ: vctrl at 5.00 GHz 0.956 and
0.876 V, the pump's static imbalance at code 4 -11.5 and -1.0 %).
