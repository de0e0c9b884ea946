# pn bench: vctrl's noise read at 1 and 10 MHz grew as 1/f^3 below 1 MHz

**Seen:** run pn_a1 (slow, 125 C, code 6, vctrl 0.808 V): the filter's R1 noise on vctrl,
23.6 nV/rtHz at 1 MHz, was written as W + F/f through its densities at 1 and 10 MHz; it fell
faster than 1/f between them, so the term was all F: vctrl's L(f) rose as 1/f^3 below 1 MHz and
read -53 dBc/Hz at 10 kHz in the plot by source, 20 dB over the sum of the rest.

**Cause:** R1's thermal noise is white; on vctrl it rolls off at the pole of R1 with the
capacitance there (the lpf's C2, the pump and the stack's wells, ~1 pF: ~6 MHz). A roll-off read
between two frequencies that straddle it looks like 1/f.

**Fix:** every bias node's density is read at 1 MHz and 100 kHz, below the pole, and the fit is
exact at 1 MHz (measure.isf.white_flicker): vctrl's term is then nearly white (run pn_a2). Above
1 MHz it ignores the pole, so the term over-states vctrl's share there (conservative).
