* START TIME AFTER THE SUPPLY RAMP
* Set rise and wait_ns, both in ns, first; supply_ramp.inc ramps v_vdd and v_vddo from 0 at 1 ns to
* their DC levels at 1 ns + rise. Leaves in en_at the time wait_ns after the later of the two enters
* its range (vdd 1.14 V, vddo 1.425 V, the specification's lower ends). A supply whose level lies
* below its range never enters it, which is an error.
let vdd_share = 1.14/@v_vdd[dc]
let vddo_share = 1.425/@v_vddo[dc]
let supply_share = vddo_share
if vdd_share > vddo_share
  let supply_share = vdd_share
end
if supply_share > 1
  echo "Error: a supply set below its range never enters it"
end
let en_at = (1 + $rise*supply_share + $wait_ns)*1e-9
