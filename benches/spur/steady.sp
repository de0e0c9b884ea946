* spur bench, steady lock (benches/spur.py): the circuit of benches/spur/circuit.inc with the detector,
* clocked by the reference and by the feedback at a fixed offset to it, vctrl free on the filter with
* the stack's capacitance on vctrl beside it (measured by the same run at the 5.00 GHz lock point;
* the stack itself is not simulated). Started at the lock point's vctrl (both filter nodes), vctrl
* held there for the first cycles, then free until @TSTOP@; the script reads vctrl's ripple, its
* drift and the pump's net charge over the last cycles.
* Filled in by benches/spur.py: @HEADER@ @NETLIST@ @CIRCUIT@ @FREF@ @TREF0@ @TFB0@ @VT2@ @VT1@ @VT0@
* @CSTACK@ @VC@ @TREL@ @TSTOP@ @TMAX@ @OUT@ @VDD@
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@
.param tref={1/@FREF@}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}
Vpre preset 0 0
Vpfden pfd_en 0 {vdd}
* trim t2 t1 t0 (code 4 = 100 nominal), boost low: the pump at its normal current
Vt2 t2 0 @VT2@
Vt1 t1 0 @VT1@
Vt0 t0 0 @VT0@
Vbst boost 0 0
* the reference's source, and the feedback divider's clock at twice its rate: fb toggles on every
* second rising clock edge, @TFB0@ places them (which of the two is fb's is the divider's starting
* state; the script reads the offset from the edges)
Vclkr cr 0 pulse(0 {vdd} @TREF0@ 80p 80p {tref/2-80p} {tref})
Vclkf cf 0 pulse(0 {vdd} @TFB0@ 80p 80p {tref/4-80p} {tref/2})
* the stack's capacitance on vctrl (varactor wells and the 150 um route), at the lock point
c_stack vctrl 0 @CSTACK@
* the run-in: vctrl held at its start through 100 Ohm until @TREL@ (the quiet part of a cycle), so
* that the detector's and pump's first cycles from the operating point (their nodes' charges not yet
* periodic) do not kick the filter; the hold fades over 100 ps and is exactly zero after
Bhold vctrl 0 I = {1e-2 * max(0, min(1, (@TREL@ - time) / 100p))} * (v(vctrl) - @VC@)
Xpfd vddd 0 ref_in fb pfd_en_b up upb dn dnb pfd
* the filter at the lock point; the feedback divider's stored state set so that fb is low at the
* operating point and rises on the first clock edge (its dynamic node nd is otherwise whatever the
* operating point leaves); the logic-clock dividers' states likewise, so that every run of the bench
* has the same cycle-to-cycle pattern of their loads on ref_in and fb
.ic v(vctrl)=@VC@ v(xlpf.nz)=@VC@ v(xtspc2.nd)=@VDD@ v(xtspc_ref.nd)=@VDD@ v(xtspc_fb.nd)=@VDD@
.options method=trap
* @TMAX@ largest step: the pump's ~300 ps pulses resolved (docs/notes/spur-time-step.md)
.tran 1p @TSTOP@ 0 @TMAX@
.control
set wr_vecnames
set wr_singlescale
save v(ref_in) v(fb) v(vctrl) v(xlpf.nz) v(up) v(dn) i(vm_cp) v(vpreset) v(vvar) v(va) v(i_cp) v(xcp.nbp)
run
wrdata @OUT@ v(ref_in) v(fb) v(vctrl) v(xlpf.nz) v(up) v(dn) i(vm_cp) v(vpreset) v(vvar) v(va) v(i_cp) v(xcp.nbp)
rusage totiter accept traniter trantime
.endc
.end
