LEAF follower output noise by device, both ranges, from .noise in track
.include ../ip/leaf_bias.spice
.include ../ip/leaf_amp.spice
.include iref.spice

* KLU gives wrong .noise results, so this deck takes the sparse solver.
.options sparse

.param fast=1
.csparam supply={vdd}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VRANGE range 0 {fast*vdd}
VIN inp 0 dc {vdd/2} ac 1

* FOLLOWER AND DAC LOAD, as the model bench's follower deck
XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 inp out out en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

foreach mode 1 0
  if $mode = 1
    set name = fast
  else
    set name = slow
  end
  alterparam fast=$mode
  reset

  * 1 kHz to 10 GHz, 20 points a decade; the summary count of 1 keeps every device's share
  noise v(out) VIN dec 20 1k 10G 1
  setplot noise1
  wrdata spectrum_{$name}.txt onoise_spectrum
  setplot noise2
  write devices_{$name}.raw
  let total_uv = onoise_total*1e6
  echo "noise_{$name}_uv = $&total_uv"
  destroy all
end
.endc
.end
