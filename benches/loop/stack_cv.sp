* load bench of the loop script: the capacitance the stack (varactor wells, wiring) puts on vctrl at
* the operating point of one code and control voltage, from an AC point at 1 MHz.
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @BENCH@
.include @HEADER@
.include @NETLIST@
.include design/coil.spice
.include @BENCH@
.control
ac lin 1 1e6 1e6
let c_vctrl = imag(-i(Vctl))/(2*pi*1e6)
echo "stack_c_vctrl_f = $&c_vctrl"
.endc
.end
