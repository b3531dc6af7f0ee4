* SUPPLY RAMP
* Set rise, in ns, first. Both supplies rise from 0 at 1 ns to their full levels at 1 ns + rise,
* and the bias current and the code and round drivers, which come from the vdd domain, rise with
* vdd. Each source keeps its DC value as its full level.
let ramp_end = (1 + $rise)*1e-9
foreach source v_vddo v_vdd i_bias v_code5 v_code4 v_code3 v_code2 v_code1 v_code0 v_round
  let source_full = @{$source}[dc]
  alter @{$source}[pwl] = [ 0 0 1e-9 0 $&ramp_end $&source_full ]
end
