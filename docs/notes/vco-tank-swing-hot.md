# vco bench: at 125 C the tank swings 0.16-0.30 V a side at typical process (open)

**Seen:** vco bench at tt, 125 C (`signoff sim signoff/ebepll.toml vco --corner tt`, schematic,
benches of commit 3978886 on the stack and bias of commit f5d19a1, 2026-12-21): `tank_swing_vpk`
= 0.163 V (code 9 at 0.45 V) against the project row tank_swing's 0.3 V; on the codes the loop can
use (3-9) the least single-ended peak swing runs from 0.163 V at the bottom of the window to
0.30 V at its top. The buffer still gives 0.565 Vppd into 200 fF (out_swing, >= 0.5, met), the
ILFD's plain 1:2 count holds on every plateau, and `startup_margin` = 1.09 (code 9, 0.35 V:
-gm/2 = 5.09 mS over a tank loss of 4.67 mS at 4.62 GHz; 1.16 at 0.85 V, 1.22 at 1.35 V). The
stack drew 3.95 mA. At 27 C the same runner read 0.354-0.357 V a side on code 7 at 0.60-0.70 V
(run-folder deck settle1), and at -40 C 0.403-0.428 V on code 8 over the whole window (vco bench).

**Cause:** the pair's gm barely exceeds the tank's loss when hot (a start-up margin of 1.09-1.22
at the operating point), so the oscillation limits at a small amplitude; the loss is highest at the
bottom of the window (coil loss grows as 1/f^2, the varactors are lossiest mid-step), where the
swing is least. Same cause as `stack-slow-swing.md` and `stack-hot-startup.md`.

**Not fixed here:** the stack's tail current and pair are the stack's (a larger tail for the slow
corner is on its way). The vco bench prints the margin beside the swing at every corner and
temperature end; row tank_swing stands open with this figure.
