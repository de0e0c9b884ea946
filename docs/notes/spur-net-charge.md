# spur: the ripple read off zero charge was ten times the ripple in lock

**Seen:** hand runs of `benches/spur/steady.sp` (tt, 27 C, trim code 4, vctrl 0.85 V, the stack as
0.7 pF, 5 ps steps; pfd, lockdet, cpump, lpf, bias, vwin as transistors, schematic), the feedback
at fixed offsets before the bench searched them: at fb 15.0 ps early the pump's net charge was
-0.18 fC a cycle and vctrl's ripple read 71.6 uV at f_ref; at 13.0 ps early, +0.007 fC and 7.0 uV.
Trim codes 0, 2 and 6 at offsets predicted from their static up currents read 81, 36 and 36 uV, and
looked like a V-shaped trim curve; each was its residual charge (-0.19, -0.07, +0.12 fC). The first
cycle after the operating point delivered -0.34 fC (the pump's nodes not yet periodic), and vctrl
relaxed from that kick over ~10 cycles (vctrl - nz from -375 uV to +31 uV).

**Cause:** a net charge q a cycle is a pulse train: after the drift is removed it still leaves
about 2 q / T_ref times the node's impedance at every harmonic, q / (pi C2) at f_ref, ~85 uV for
0.2 fC on the ~0.75 pF beside the filter's resistor. The loop in lock sits where q is zero, and its
ripple there (the pump's charge moving within the pulse, net zero) is an order smaller. Any offset
error of 0.1 ps reads as ~4 uV at f_ref.

**Fix:** the bench never reads a ripple off zero charge. vctrl is held at its start through the
first two cycles (the run-in's kick goes to the hold, not the filter); each harmonic's complex
coefficient is read against the net charge a cycle of runs at two offsets of the same code and
interpolated to zero (`measure.spur.zero_charge`); another code's single run is corrected with that
slope (its residual charge within 0.3 fC, else run again). Run spur_final_tt (tt, 27 C): code 4's
pair at 0.147 and 0.355 fC a cycle gives A1 8.67 uV at zero charge; two 30-cycle
runs at +-1 ps about zero read 8.74-8.80 uV over every window from the first cycle after the
release to the 23rd (docs/notes/spur-time-step.md). In a run of the bench before it took a single
run's residual up to 0.3 fC (run spur_tt3, tt, 27 C), code 5 corrected from 0.088 fC read A1
13.41 uV, and run again at 0.000 fC 13.50 uV.
