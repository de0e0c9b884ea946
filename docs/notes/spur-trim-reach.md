# spur: a mismatch sample whose pump the trim cannot balance

**Seen:** run spur_final_mm (tt, 27 C, mismatch sample 1, schematic cells, extracted stack): at the
lock point (vctrl 0.956 V) the pump's static up current is 93.98 uA at trim code 4 against 106.13 uA
down, -11.5 %; the trim's top code 7 reaches 98.79 uA, -6.9 % (trim_lock.sp). The trim search
walked 4, 5, 6, 7 and stopped at the range's end: -93.6, -95.1, -96.8, -98.8 dBc. Sample 2 and
the corners read -1.2 ... -0.1 % at code 4 and choose code 3 by the spur. The
architecture's spur budget assumes an imbalance of at most 2 % after trim.

**Cause:** the trim spans -7.1 ... +3.8 % of the down current in 1.6 % steps about code 4 (tt); the
pump's mismatch (docs/notes/cpump-mismatch.md: sigma ~3 % on the cell alone) with the bias
block's i_cp and the pump's mirrors drawn together reached -11.5 % in this sample.

**Fix:** none needed for the row: the spur at the trim's end is -98.8 dBc against -40 dBc, since
the loop's offset (fb 5-7 ps late here) pays the imbalance back and the ripple in lock stays a
charge doublet. A wider trim (a fourth bit, or 2 % steps) would bring such a sample within the
budget's 2 %.

**Also seen beside it:** Kvco at the lock point read 136.8 and 126.2 MHz/V at samples 1 and 2
against 174.6 MHz/V at nominal tt (steps_fine_c8.sp of each run): the lock point moved from 0.973
to 0.956 and 0.876 V, where the stack's curve is flatter (12.3 against 16.3 MHz a 50 mV step
between 0.85 and 0.90 V), below the architecture's 140 MHz/V floor. No locked row reads Kvco with
mismatch; it lowers beta and so the spur.
