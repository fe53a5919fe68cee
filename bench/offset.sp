LEAF input offset of the follower over the input range, both ranges
* The switch conducts at DC and adds no offset, so the deck holds the bias and the amplifier alone
* and keeps the clock generator's latch out of the operating point.

.param fast=1
.csparam supply={vdd}

VDD vdd 0 {vdd}
.include iref.spice
VEN en 0 {vdd}
VRANGE range 0 {fast*vdd}
VGEN gen 0 {vdd/2}
RGEN gen vin 100

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 vin vout vout en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD vout 0 cap_cmim w=36.5u l=36.5u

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
