Trim bank: Q of one unit's on branch at 2.42 GHz, per bit, with the kit's MIM and switch
* Run from bench/unit: ngspice -b bank_branch.sp
* One unit of each bit as the schematic draws it: tank_p - MIM - a - switch - b - MIM - tank_n,
* the switch's gate and both pull-downs' gates at vdd, the tank nodes at vdd. The switch width is
* the bit's width a unit, and bit 0's MIM is wider (xschem/trim_bank.sch).

.control
set num_threads=1
foreach corner tt ss_cold ff_hot
  circbyline bank branch at $corner
  circbyline .lib corners.lib $corner
  circbyline .include bank_branch.cir
  circbyline .end
  ac lin 1 2.42e9 2.42e9
  foreach bit 5 4 3 2 1 0
    let y = -i(vdrive{$bit})
    let q = imag(y)/real(y)
    let c_ff = imag(y)/(2*pi*2.42e9)/1f
    echo $corner bit $bit q = $&q c_series_ff = $&c_ff
  end
  destroy all
  remcirc
end
.endc
.end
