LEAF input offset over the input range, CLK high, both ranges
.include ../ip/leaf.spice
.include rig.spice

.param fast=1
.csparam supply={vdd}

VCLK clkg 0 {vdd}
VEN eng 0 {vdd}
VRANGE rangeg 0 {fast*vdd}
VGEN gen 0 {vdd/2}

.control
set num_threads=1
save v(vout) v(gen)
set vos_max = -1e9
set vos_min = 1e9
let stop = supply - 0.1
foreach mode 1 0
  alterparam fast=$mode
  reset
  dc VGEN 0.1 $&stop 0.05
  if $mode = 1
    set wr_singlescale
    set wr_vecnames
    wrdata offset.txt v(gen) v(vout)
  end
  let vos_mv = 1e3*(v(vout) - v(gen))
  let highest = vecmax(vos_mv)
  let lowest = vecmin(vos_mv)
  if highest > $vos_max
    set vos_max = $&highest
  end
  if lowest < $vos_min
    set vos_min = $&lowest
  end
  destroy all
end
echo "vos_max_mv = $vos_max"
echo "vos_min_mv = $vos_min"
.endc
.end
