# lpf: the varactor wells doubled C2

**Seen:** the model bench at tt before this fix (`signoff sim signoff/ebepll.toml model --corner tt`,
`benches/pll.py`, schematic): the stack's load on vctrl read
0.65 pF (`benches/loop/stack_cv.sp`, an AC point at the lock point's operating point), so the
capacitance on vctrl was 1.35 pF (`c_vctrl_pf`) against the filter's own 0.67 pF C2. The model's
margin at the 5.00 GHz lock point fell to 50.9 deg (`pm_5g_deg`), against 61.7 deg for the filter
alone.

**Cause:** the varactor wells sit on vctrl by design (R3); at the loop's frequencies each varactor's
gate is held at its bias through 8 kOhm, so its whole gate-to-well capacitance, in series with its
coupling MIM, loads vctrl. The filter's C2 had been sized as if nothing else were on the node.

**Fix:** C2 is sized for all the capacitance on vctrl: the cell's MIM drops to ~0.05 pF, and the
wells, the pump and the wiring supply the rest. The loop bench adds the measured stack and pump
loads to the filter's C2 in the model (`c_vctrl_pf`), so bandwidth and margin follow the real node.
After the fix, in the sign-off run of commit 2391017 (schematic, tt): `c_vctrl_pf` 0.765 pF,
`bw_5g_mhz` 2.53 MHz, `pm_5g_deg` 59.9 deg.
