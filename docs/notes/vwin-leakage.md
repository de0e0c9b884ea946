# vwin: current with en low at ff, 125 °C

**Seen:** `signoff sim signoff/ebepll.toml vwin --corner fast --at temp=125`, 2026-12-21, schematic:
i_en_low_na = 61.0 (0.08 at -40 °C). An operating point with en low at the same corner put 43 nA
of it in three minimum inverters (w 0.42 l 0.15; ~14 nA each through the device that is off), then
~3.8 nA in each lvt mirror unit pair.

**Cause:** subthreshold leakage of minimum-length devices at ff, 125 °C.

**Fix:** every inverter and the NAND of the cell is l 0.5 (none is speed-critical): 17.6 nA at ff,
125 °C in the same probe. With the mirror units later at l 16 (docs/notes/vwin-mismatch.md) the
bench reads i_en_low_na = 7.10 at ff, 125 °C, 1.88 at tt, 125 °C and under 0.08 at -40 °C (signoff
sim, 2026-12-21). What remains is leakage of the lvt mirrors and the kit and2 cells.
