# Model bench: the temperature ends' tables from five codes (and what the rest is derived from)

**Seen:** the model bench spent about 15 of its 44 minutes at tt (run model_tt4, 2026-12-21) on the
search-and-curve transient at -40 C and at 125 C: every code at vpreset and code 8 across the
window, 431 ns of stack transient each (and a second run at 125 C for three unsettled bank steps).
At slow the bench hit its 45-minute time-out before its figures.

**Cause:** the plant needs every code at vpreset at each end (the controller's binary search may
visit any code), and each was measured; but at a temperature end the band moves as a whole. A drift
of the tank's capacitance moves an LC tank's frequency by about f^3 L dC / 2, so the codes' drifts
follow their frequencies: code 8's drift scaled by (f / f_8)^3 gave every code at -40 and 125 C
within 8.4 and 12.5 MHz (model_tt4's tables, the stack of e90f76f, schematic), the exponent that fits
best being 2.36-2.46, not 3 (the pair's capacitance is not all of the drift).

**Fix:** at each end of -40..125 C that is not the corner's own, one transient of codes 14, 12 and 8
at vpreset, code 8 across the window (1.20, 1.35, 0.50, 0.35 V) and codes 4 and 2 at vpreset
(`END_CODES`, about 295 ns against 431). Every other code at vpreset is the corner's own measured
frequency plus code 8's drift scaled by (f / f_8)^k, k fitted on codes 2 and 14 (`drift_table` in
benches/pll.py); codes 4 and 12, measured and not used in the fit, give the derivation's error,
printed as `drift_err_m40c_mhz` / `drift_err_125c_mhz` beside the exponent `drift_k_*`. The plant's
sources say which codes are measured and which derived.

Applied to model_tt4's measured tables (computed 2026-12-21, no new run): k = 2.457 at -40 C and
2.355 at 125 C; the error on the check codes -1.5 MHz (code 12) and -0.6 MHz (code 4) at -40 C,
+1.2 and -0.4 MHz at 125 C; over every derived code, within 1.1 MHz for codes 3-13 (the codes the
loop closes on between -40 and 125 C were 4-14 there) and up to 5.1 MHz at code 0 (5.76 GHz at
-40 C, 0.8 GHz from any target). One count of the controller's window is 19.5 MHz. Codes 0-15 fitted
as additive bank capacitances from five codes instead (1/f^2 linear in the bits) missed by 10-20 MHz:
the corner's own table stays measured code by code.

**Seen again** (run model_tt_a, tt, commit 0d0c013, the redesigned stack merged from main, tuning at
8 ps with trap-corrected frequencies): the drift exponent fitted on codes 2 and 14 read 3.10 at
-40 C and 3.35 at 125 C, and the derivation missed the measured codes 4 and 12 by +3.35 and
+4.15 MHz at -40 C, +1.38 and +2.50 MHz at 125 C (`drift_err_*_mhz`), against 1.5 MHz at most on
the earlier stack: a fifth of one count of the controller's window (19.5 MHz). lock_time_us
(27.2 us) and temp_hold_k (165 K) were met with these tables; the derivation stays, its error
printed at every run.
