* filter bench of the loop script: the loop filter's admittance at three frequencies, from which
* R1, C1 and C2 follow (measure/filter.py).
* Filled in by benches/pll.py: @HEADER@ @NETLIST@
.include @HEADER@
.include @NETLIST@
Vac vctrl 0 dc 0.85 ac 1
Xlpf vctrl 0 lpf
.control
foreach f 1e3 1e6 4e6 20e6
  ac lin 1 $f $f
  let yr = real(-i(Vac))
  let yi = imag(-i(Vac))
  echo "lpf_y_re_$f = $&yr"
  echo "lpf_y_im_$f = $&yi"
end
.endc
.end
