* lpf: second-order passive loop filter of ebepll (R1 in series with C1, C2 in parallel).
* Loop budget (fref 156.25 MHz, N = 32, Icp 125 uA, Kvco 200 MHz/V): fc ~ 2.4 MHz, gamma = 4:
* zero 1/(2 pi R1 C1) = fc/4 ~ 0.6 MHz, pole 1/(2 pi R1 C1 C2/(C1+C2)) = 4 fc ~ 9.6 MHz, where C2 is
* all the capacitance on vctrl (this cell's C2, the varactor wells, the pump, the wiring).
* R1 is res_high_po of the same width as the bias reference's resistor, so Icp*R1 tracks over corners.
* Impedance level: the pump's current and C1 are 1.25x (R1 1/1.25x) those of the first cut, and C2's
* MIM grows as below, which leaves the loop's gain and zero where they were and takes ~1 dB off R1's
* noise as the oscillator's control node sees it (4kT R1 through Kvco: the larger part of osc_pn at
* slow; docs/notes/pn-slow-r1-scaling.md)
* Ports: vctrl vss
.subckt lpf vctrl vss
* R1 ~ 21.2 kOhm at tt: 0.69 um wide, 44 um long (26.4 kOhm at 55 um; op at tt); width shared with bias
XR1 vctrl nz vss sky130_fd_pr__res_high_po_0p69 l=44
* C1 ~ 12.4 pF: six 31.95 um squares of MIM (~2.06 pF each at 2 fF/um^2); with R1 sets the zero at fc/4
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=31.95 l=31.95 m=6
* C2: the pole at 4 fc needs C1/C2 = gamma^2 - 1 = 15, i.e. ~0.66 pF on vctrl in all. The stack's
* varactor wells already put ~0.65 pF there at the tt lock point (benches/loop/stack_cv.sp) and the
* pump and wiring ~0.05 pF: with the first cut's 0.67 pF MIM as well, C2 was ~1.35 pF, the pole ~2 fc
* and the margin 51 deg (docs/notes/lpf-c2-wells.md). The MIM kept a small share, 4.85 um square
* (~0.05 pF), so that vctrl never rests on the wells alone. At the 1.25x impedance level it is 10.5 um
* square (~0.23 pF): the capacitance on vctrl at the tt lock point goes from 1.13 to 1.32 pF (the loop
* bench's c_vctrl_pf, extracted stack; 0.98 pF of it the stack's), 1.17x, so the pole sits ~7 % above
* the first cut's
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* wire from R1 to the C1 array across the ~75 um MIM field: ~75 um at 0.15 fF/um
cw_nz nz vss 11f
.ends lpf
