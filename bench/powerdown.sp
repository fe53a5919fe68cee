LEAF power-down current, entered from operation
.include ../ip/leaf.spice
.include rig.spice

VCLK clkg 0 {vdd}
VEN eng 0 pwl(0 {vdd} 100n {vdd} 101n 0)
VRANGE rangeg 0 {vdd}
VGEN gen 0 {vdd/2}

.control
set num_threads=1
save i(VDD)
tran 1n 2.2u
meas tran ipd_a avg i(VDD) from=2.1u to=2.2u
let ipd_ua = -ipd_a*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
