# logic: a tracking step makes lk unclean at low oscillator gain with a large band step

**Seen:** `python3 benches/logic/step_hit.py` (model/plant.py alone, commit 3acb105; the synthetic
tt tables with Kvco and the band step changed; model): the loop locked on code 7 at 156.25 MHz
with vctrl at a vwin threshold, then stepped one code toward the drift as pll_ctrl does. Largest
detector offset |fb - ref| after the step (the lockdet's clean window here is +-0.89 ns: t_lockdet
1.1 ns less the reset 0.21 ns):

| Kvco (MHz/V) | 55 MHz step | 60 MHz step | 65 MHz step |
|---|---|---|---|
| 140 | 787 ps, clean | 858 ps, clean | 930 ps, 26 unclean samples (step down), 20 (step up) |
| 210 | 585 ps | 638 ps | 691 ps |
| 290 | 464 ps | 506 ps | 549 ps |

With the controller in the loop (`benches/logic/api.py` temp_hold, 156.25 MHz, 1.65 K/us, same
commit): at 140 MHz/V and 65 MHz steps lock was held over 13.9 K from -40 C and 26.4 K from 125 C,
where the first step left lk unclean. Sweeping up, the controller saw four unclean cycles in sixteen,
dropped lock and searched again (lock low for 67 us of the 100 us sweep, 178 unclean samples);
sweeping down its lock stayed high, but 50 lk samples were unclean (the controller samples every
other reference cycle and saw fewer than four in sixteen), and held means lk clean. At 140 MHz/V with
60 MHz steps, and on the typical tables (210 MHz/V, 60 MHz), lock held over the whole 165 K both
ways (`temp_sweep_up`, `temp_sweep_down`: 0 unclean samples, largest offset 625 and 627 ps).

**Cause:** the loop takes a code step as a frequency step of one band step at the output. A
second-order loop with damping near 1 answers a frequency step with a phase error peaking near
dw / (wn e); wn goes as the square root of Kvco, so the hit grows as step / sqrt(Kvco): 0.93 ns at
the low-gain end of design review R1's range (140 MHz/V) with a 65 MHz step, past the detector's
clean window. Nothing the controller drives changes it: the step is one LSB of a binary bank, cp_trim
moves the up current by 1.6 % a code, and opening the loop during a step lets the phase run further.

**Fix:** the second below was made (docs/notes/model-temp-hold-slow.md, attempt 2); the others were
the choices:
- a finer step for tracking: a half-weight bank bit (~30 MHz) stepped by the controller halves the
  hit (~0.47 ns at 140 MHz/V and 65 MHz);
- a pump boost while stepping: twice Icp for ~2 us after a step raises wn by sqrt(2) (a mode input
  on cpump and an output of pll_ctrl);
- a wider clean window: lockdet's delay from 1.1 to ~1.3 ns (+-1.09 ns); a loop railed 0.3 % off
  then stays clean at most ~57 clk cycles by the open-loop count (2.18 ns at 19.2 ps a reference
  cycle), under the 64 that assert lock, so case S1 still holds, with less margin (today's window:
  26.5 clk cycles at most in `railed_fast`, where the pump's pulses off the rail speed the beat);
- keeping Kvco >= ~150 MHz/V or the band step <= 60 MHz at every lock point (the stack's design).
The figure stays open until the corners' measured tables say where each lock point sits; the model
bench's `temp_hold` row judges it with them.

**Made:** the pump boost: `boost` from pll_ctrl for 128 clk cycles after each step, `cpump` at twice
its current while it is high. On the synthetic tt tables (make logic, working tree of 2026-12-21,
model) the sweeps' largest offsets read 389 ps (from -40 C) and 392 ps (from 125 C), each step with
its boost (the temp_sweep cases check that the boost rises with each step, lasts 128 clk cycles and
is never high otherwise). The wider window was tried and left (attempt 1 of the same note).
