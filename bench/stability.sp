LEAF follower loop stability, loop broken at INN, both ranges
.include ../ip/leaf_bias.spice

.param fast=1
.csparam supply={vdd}

VDD vdd 0 {vdd}
.include iref.spice
VEN en 0 {vdd}
VRANGE range 0 {fast*vdd}
VIN inp 0 {vdd/2}

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 inp inn out en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD out 0 cap_cmim w=36.5u l=36.5u

* LOOP BREAK
* Closed at DC through the inductor, driven at AC through the capacitor.
LBREAK out inn 1T
CBREAK inn probe 1
VPROBE probe 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn)
set pm_fast = 360
set pm_slow = 360
set spread_max = 0

* MID-SUPPLY REFERENCE
let level = supply/2
alter VIN dc = $&level
ac dec 50 100k 1G
let gain_db = vdb(out) - vdb(inn)
meas ac ugf when gain_db=0
set ugf_mid = $&ugf
destroy all

* FAST, THEN SLOW
* Results are kept in control variables, which outlive each destroyed plot.
foreach mode 1 0
  alterparam fast=$mode
  reset
  let level = 0.1
  while level < supply - 0.1 + 1e-6
    alter VIN dc = $&level
    ac dec 50 100k 1G
    let gain_db = vdb(out) - vdb(inn)
    let phase_deg = 180/pi*cph(-v(out)/v(inn))
    meas ac ugf when gain_db=0
    meas ac phase_at_ugf find phase_deg when gain_db=0
    let margin = 180 + phase_at_ugf
    if $mode = 1
      if margin < $pm_fast
        set pm_fast = $&margin
      end
      let spread = 100*abs(ugf/$ugf_mid - 1)
      if spread > $spread_max
        set spread_max = $&spread
      end
    else
      if margin < $pm_slow
        set pm_slow = $&margin
      end
    end
    destroy all
    let level = level + 0.05
  end
end

echo "pm_fast_deg = $pm_fast"
echo "pm_slow_deg = $pm_slow"
echo "ugf_spread_pct = $spread_max"
.endc
.end
