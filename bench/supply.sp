LEAF supply current in both ranges, VIN at mid-supply
.include ../ip/leaf.spice
.include rig.spice

.param period=100n fast=1

VCLK clkg 0 pulse({vdd} 0 {period/2+5n} 1n 1n {period/2-1n} {period})
VEN eng 0 {vdd}
VRANGE rangeg 0 {fast*vdd}
VGEN gen 0 {vdd/2}

.control
set num_threads=1
save i(VDD)

* FAST, ten periods after one of settling
tran 0.5n 1.105u 0 2n
meas tran idd_fast_a avg i(VDD) from=105n to=1.105u
let idd_fast_ma = -idd_fast_a*1e3
echo "idd_fast_ma = $&idd_fast_ma"

* SLOW, 1 MS/s
alterparam period=1u
alterparam fast=0
reset
tran 1n 11.005u 0 5n
meas tran idd_slow_a avg i(VDD) from=1.005u to=11.005u
let idd_slow_ma = -idd_slow_a*1e3
echo "idd_slow_ma = $&idd_slow_ma"
.endc
.end
