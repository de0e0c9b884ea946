* spur bench, the pump's static currents at each trim code (benches/spur.py): the circuit of
* benches/spur/circuit.inc with static sources in place of the detector (after the circuit, so that
* every transistor of the circuit gets the same mismatch draw as in the steady runs), vctrl held
* at @VC@. The pump's current into vctrl is the ammeter Vm_cp's (positive into vctrl). With both
* switch pairs off, then up alone at each code, then down alone (code 4), each an operating point.
* It also echoes the bias block's and the pump's bias lines at the first operating point, which
* the script compares with every steady run of the same sample (one mismatch draw in all).
* Filled in by benches/spur.py: the header, the netlist, the circuit, vctrl (VC), vdd and the
* operating points (OPS)
.include @HEADER@
.include @NETLIST@
.include @CIRCUIT@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}
Vpre preset 0 0
Vpfden pfd_en 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vbst boost 0 0
Vclkr cr 0 0
Vclkf cf 0 0
* the detector's outputs held (both switch pairs off at first)
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vctl vctrl 0 dc @VC@
.control
op
echo "fp_vpreset = $&v(vpreset)"
echo "fp_vvar = $&v(vvar)"
echo "fp_va = $&v(va)"
echo "fp_i_cp = $&v(i_cp)"
echo "fp_nbp = $&v(xcp.nbp)"
let i_off = i(vm_cp)
echo "trim_i_off_a = $&i_off"
@OPS@
.endc
.end
