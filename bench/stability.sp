LEAF follower loop stability, double injection at OUT, both ranges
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

* INJECTION AT OUT
* The loop stays closed at DC, so OUT carries both the DAC load and the INN gates.
VINJ inn out dc 0 ac 0
IINJ 0 out dc 0 ac 0

.control
set num_threads=1
save v(out) v(inn) i(VINJ)
set pm_fast = 360
set pm_slow = 360
set spread_max = 0
let levels = floor((supply - 0.2)/0.05 + 0.5) + 1

* TABLE FOR THE DATASHEET
* One row per level and range, written beside the printed figures; the reference run adds none.
echo "range level_v ugf_hz pm_deg" > stability.txt

* FAST, THEN SLOW
* Index -1 is the mid-supply reference of the fast range. Results are kept in control variables,
* which outlive each destroyed plot, and a measure that finds nothing leaves an undefined vector,
* which stops the run with an error.
foreach mode 1 0
  alterparam fast=$mode
  reset
  let index = -$mode
  while index < levels
    if index < 0
      let level = supply/2
    else
      let level = 0.1 + 0.05*index
    end
    alter VIN dc = $&level

    * voltage injection
    alter VINJ acmag = 1
    alter IINJ acmag = 0
    ac dec 50 100k 1G
    set voltage_plot = $curplot

    * current injection
    alter VINJ acmag = 0
    alter IINJ acmag = 1
    ac dec 50 100k 1G

    * Middlebrook's combination of the two return ratios
    let voltage_ratio = -{$voltage_plot}.v(out)/{$voltage_plot}.v(inn)
    let through = -i(VINJ)
    let current_ratio = (1 - through)/through
    let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
    let gain_db = db(loop)
    let phase_deg = 180/pi*cph(loop)
    meas ac ugf when gain_db=0
    meas ac phase_at_ugf find phase_deg when gain_db=0
    let margin = 180 + phase_at_ugf

    if index < 0
      set ugf_mid = $&ugf
    else
      echo "$mode $&level $&ugf $&margin" >> stability.txt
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
    end
    destroy all
    let index = index + 1
  end
end

echo "pm_fast_deg = $pm_fast"
echo "pm_slow_deg = $pm_slow"
echo "ugf_spread_pct = $spread_max"
.endc
.end
