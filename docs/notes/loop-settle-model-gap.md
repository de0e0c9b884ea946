# Loop bench: the settling run departs from the model and the transistors (model_match not met at tt)

**Seen:** run loop_tt_c (tt, 27 C, commit 9c7cc70, schematic; the two-run form). The model, started
from the transistor pass's state at the release, matched the transistors within 5.67 % of the
103 ps step at the ten reference edges after the release (`model_error_tran_pct`), and missed the
settling run by 36.0 % over the 346 ns window (`model_error_settle_pct`): model_match is judged on
the larger, 36.0 % against its 20 % limit. At the tenth edge after the release the phase error read
-3.4 ps on transistors, -1.0 ps in the model and +17.8 ps in the settling run; the model then
overshot to -63 ps where the settling run reached -32 ps; both settled at the same control voltage
(0.8298 V and 0.8302 V at 200 ns) and the settling run's frequency error over its last ten cycles
was 0.11 ppm. The settling run's edges before the release lay within 2.8 ps of the pass's and its
oscillator ran at the asked frequency (docs/notes/loop-settle-alignment.md).

**Cause (open):** the charge the settling run's pump delivered in each of its first cycles, read
from its filter's voltages (C1 v1 + C_vctrl vctrl across each cycle, 0.844 pF on vctrl), was
3.0-9.2 fC at phase errors of 42-100 ps and -0.8 fC at 31.6 ps, alternating from cycle to cycle;
the detector and pump measured alone (pfd_offset.sp, same run) give about 100 uA per ps of phase
from a zero at -17.0 ps, which is 6-12 fC there. The settling run's only differences on the
detector's inputs are its feedback edge (the behavioural oscillator's 1 kOhm output into the fb
wire, the detector, the lock detector and the logic-clock divider: a slower edge than the
transistor tspc_div2's) and the bias block's loads (stand-in diodes for the stack and the dividers).
Not yet separated: a run of the settling deck with the feedback through a kit buffer (the
transistor divider's edge) would tell which.

**Fix (part):** the settling deck's behavioural divided clock drives fb through a kit buffer
(sky130_fd_sc_hd__buf_2), a real edge on the detector's input, its delay taken out by the
calibration run (179 ps at tt), and the calibration's frequency is judged at its own mean vctrl
(vctrl relaxes ~2 mV toward v1 there, the pump off; the behavioural oscillator then reads 39 ppm
slow at tt, not 277). Run loop_slow (slow, 125 C, settling deck of commit 49a0c9b): the model
against the settling run 11.1 %, against the transistors 6.5 %: met. Run loop_tt (tt, 27 C,
commit 204bdc0): 21.6 % against the settling run (from 36.0 %), 5.67 % against the transistors;
freq_err_ppm -1.17 ppm, power 22.68 mW.

**Still open at tt:** at 60 ns after the release the settling run's phase error read +13.4 ps
against -1.0 ps in the model and -3.4 ps on transistors (its phase still falls more slowly than
both over the ten cycles they share); the largest gap, 22.3 ps of the 103.1 ps step, came at
178 ns, where the model's overshoot reached -62.7 ps and the settling run's -41 ps. The settling
run's vctrl also steps by several mV at about 0.28 and 0.8 us after its start at tt (0.37 and
0.97 us at slow), where the model's does not (benches/plot_lock.py on run loop_tt); what moves it is not yet
found. The figure stays open at 21.6 % (best), with both comparisons printed.

**Update (the sign-off runs of commits 95fc749 and 0b0c2d3, clean clones, 2026-12-21, schematic):**
with the settling run's calibration fitting the feedback's alternation (`grid_drift`,
loop-settle-alignment.md), the model missed the settling run by 15.3 % at tt, 10.5 % at slow and
13.1 % at fast over the comparison window, and the transistors by 5.7, 6.5 and 5.5 % over the ten
cycles after the release: model_match is met at every corner. The remaining gap in the first cycles
(the settling run's phase falling more slowly) and its vctrl steps near 0.28 and 0.8 us are not
explained yet.
