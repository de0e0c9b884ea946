# cpump: the preset switch's lvt PMOS leaked 0.5 nA out of vctrl at ff, 125 °C, 1.71 V

**Seen:** `benches/cpump.sp` in the crossing run (`signoff sim benches/crossings/crossings.toml
cpump --corner fast_hot_lv`, 2026-12-21, design files of commit 7c5a79d, schematic): i_leak_na_1p35 =
−0.504 (up and dn off, vctrl held at 1.35 V) against the cell header's "< 35 pA at 125 C"; −0.021 and
−0.023 nA at 0.35 and 0.85 V. At the locked slow corner (ss, 125 °C) the same bench read −0.021,
−0.023, −0.030 nA: inside 35 pA, by 5 pA at 1.35 V.

**Cause:** an operating point of the same deck with each device's current printed (the pump's
circuit at fast_hot_lv, vctrl 1.35 V): 0.500 nA through the preset switch's PMOS half
(pfet_01v8_lvt 4/0.35 µm), 0.021 nA through the up switch, nothing else above 1 pA. Off, its gate
sits at vdda (presetb) and its source at vctrl: at 1.71 V and vctrl = 1.35 V that is only 0.36 V
of gate drive the wrong way, little for an lvt device at ff and 125 °C. No locked corner has fast
devices hot (fast is at −40 °C), so only the crossing shows it. The loop would take it as a static
charge of 0.5 nA × 6.4 ns = 3.2 aC a cycle, about 1 % of one trim step (0.31 fC): harmless to the
spur, but the header's figure did not hold.

**Fix:** the PMOS half regular-Vt (pfet_01v8, same 4/0.35 µm). The NMOS half stays lvt: its gate
sees the full 1.71 V over vpreset whatever vctrl is, so it carries the settling alone, as
docs/notes/bias-lvt-switches.md requires at ss, −40 °C. Two checks:

1. `benches/cpump.sp` at tt, slow, fast and the four crossings (`python3 benches/crossings/run.py
   --corners tt,slow,fast,slow_cold,fast_hot_lv,ss_rc_low,ff_rc_high --benches cpump,...`,
   2026-12-21, schematic): every row of the crossings configuration met at every corner; leakage
   within −2.0 ... +22.9 pA (the largest at fast_hot_lv, 1.35 V); currents, mismatch and residual
   charge as before to the printed digits (slow: q_net_fc 0.325 / 0.501 / −0.275 before, 0.319 /
   0.499 / −0.293 after at 0.85 / 0.35 / 1.35 V).
2. A probe of the preset switch alone, `benches/crossings/cpump_preset.sp` (the bench's circuit;
   leakage, the step its release leaves on vctrl with the pumps idle, and the settling from 1.35 V;
   `signoff sim benches/crossings/crossings.toml cpump_preset --corner C`, same day, schematic),
   before (lvt PMOS, commit 7c5a79d's cell) and after:

| corner | leakage at 0.35 / 0.85 / 1.35 V (pA) | release step at 0.35 / 0.85 / 1.35 V (mV) | settling from 1.35 V (ns) |
|---|---|---|---|
| tt | 2.3 / 0.2 / −1.8 → 2.3 / 0.2 / −1.8 | −0.84 / −0.14 / +1.85 → −0.72 / −0.27 / +0.50 | 1111 → 1142 |
| slow | −21.3 / −23.4 / −30.5 → 5.9 / 3.8 / 2.5 | −0.89 / +0.15 / +2.79 → −0.77 / −0.14 / +1.32 | 1530 → 1659 |
| fast | 2.7 / 0.4 / −1.6 → 2.7 / 0.4 / −1.6 | −0.77 / −0.22 / +1.44 → −0.66 / −0.31 / +0.20 | 812 → 819 |
| slow_cold | 2.1 / 0.0 / −2.0 → 2.1 / 0.0 / −2.0 | −0.75 / −0.37 / +1.48 → −0.62 / −0.19 / +0.41 | 1514 → 2098 |
| fast_hot_lv | −20.8 / −23.4 / −504.3 → 6.5 / 3.8 / 22.9 | −0.71 / +0.53 / +2.61 → −0.69 / −0.16 / +0.96 | 911 → 945 |
| ss_rc_low | −21.3 / −23.4 / −30.5 → 5.9 / 3.8 / 2.5 | −0.66 / +0.10 / +1.95 → −0.57 / −0.12 / +0.92 | 933 → 1034 |
| ff_rc_high | 2.7 / 0.4 / −1.6 → 2.7 / 0.4 / −1.6 | −1.07 / −0.32 / +2.04 → −0.92 / −0.43 / +0.28 | 1357 → 1367 |

**What it costs:** the settling from 1.35 V is slower where the lvt PMOS had helped: +3 % at tt, +8 %
at slow, +1 % at fast, +39 % at slow_cold (2.10 µs). Every value stays well inside the controller's
first START window (256 clock cycles, 3.3 µs, with preset high throughout: rtl/pll_ctrl.sv). The
release steps are smaller at 1.35 V everywhere and within 0.16 mV of before elsewhere. Tried and not
kept: the lvt PMOS at l 1 µm (leakage −7 pA at fast_hot_lv but −25 pA at slow, release step at 1.35 V
up to 6.1 mV); the regular PMOS with a 3 µm NMOS half (settling back to 1.82 µs at slow_cold, but the
release step at 0.35 V grew to −1.05 ... −1.52 mV).
