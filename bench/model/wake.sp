LEAF model figure of the wake-up: time constant of the bias and amplifier current after EN rises
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line.
.include ../iref.spice

.csparam supply={vdd}

VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 200n 0 201n {vdd})
VRANGE range 0 {vdd}
VIN inp 0 {vdd/2}

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 inp out out en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
tran 0.5n 2.2u
* supply current from power-down to its final value; tau is where it has come 63 %
meas tran i_off avg i(VDD) from=100n to=190n
meas tran i_on avg i(VDD) from=2.0u to=2.2u
let i_tau = i_off + 0.632*(i_on - i_off)
let mid = supply/2
meas tran t_en when v(en)=$&mid rise=1
meas tran t_tau when i(VDD)=$&i_tau cross=1
let tau = t_tau - t_en
echo "tau_wake_s = $&tau"
.endc
.end
