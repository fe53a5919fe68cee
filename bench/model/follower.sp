LEAF model figures of the follower: static transfer, loop, noise and slew in both ranges
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line.
.include ../iref.spice

.param fast=1 step=0
.csparam supply={vdd}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VRANGE range 0 {fast*vdd}

* INPUT
* VIN sets the level for .dc, .ac and .noise; VSTEP adds the 2 V steps of the slew run.
VIN inp0 0 {vdd/2}
VSTEP inp inp0 pwl(0 {-step} 20n {-step} 21n {step} 1.02u {step} 1.021u {-step})

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 inp inn out en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD out 0 cap_cmim w=36.5u l=36.5u

* INJECTION AT OUT, as in the stability bench
VINJ inn out dc 0 ac 0
IINJ 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mid = supply/2
let top = supply - 0.1

foreach mode 1 0
  if $mode = 1
    set name = fast
  else
    set name = slow
  end
  alterparam fast=$mode
  alterparam step=0
  reset

  * STATIC TRANSFER, finite gain and offset together
  dc VIN 0.1 $&top 0.05
  let error = v(out) - v(inp)
  wrdata offset_{$name}.txt error
  destroy all

  * LOOP AT MID-SUPPLY, Middlebrook's double injection
  alter VIN dc = $&mid
  alter VINJ acmag = 1
  alter IINJ acmag = 0
  ac dec 50 10k 1G
  set voltage_plot = $curplot
  alter VINJ acmag = 0
  alter IINJ acmag = 1
  ac dec 50 10k 1G
  let voltage_ratio = -{$voltage_plot}.v(out)/{$voltage_plot}.v(inn)
  let through = -i(VINJ)
  let current_ratio = (1 - through)/through
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac ugf when gain_db=0
  meas ac phase_at_ugf find phase_deg when gain_db=0
  let margin = 180 + phase_at_ugf
  echo "ugf_{$name}_hz = $&ugf"
  echo "pm_{$name}_deg = $&margin"
  alter IINJ acmag = 0
  destroy all

  * OUTPUT NOISE, 1 kHz to 10 GHz
  reset
  alter VIN dc = $&mid
  alter VIN acmag = 1
  op
  noise v(out) VIN dec 20 1k 10G
  setplot noise2
  let rms = onoise_total
  echo "noise_{$name}_v = $&rms"
  alter VIN acmag = 0
  destroy all

  * SLEW, 2 V up at 20 ns and down at 1.02 us, 20 to 80 % of the swing
  alterparam step=1
  reset
  tran 0.5n 2.2u
  let low = mid - 1 + 0.4
  let high = mid + 1 - 0.4
  meas tran up_low when v(out)=$&low rise=1 from=20n
  meas tran up_high when v(out)=$&high rise=1 from=20n
  meas tran down_high when v(out)=$&high fall=1 from=1.02u
  meas tran down_low when v(out)=$&low fall=1 from=1.02u
  let slew_up = 1.2/(up_high - up_low)
  let slew_down = 1.2/(down_low - down_high)
  echo "slew_up_{$name} = $&slew_up"
  echo "slew_down_{$name} = $&slew_down"
  destroy all
end
.endc
.end
