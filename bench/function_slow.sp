LEAF function in the slow range, five held levels at 1 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param lo=0.1 hi={vdd-0.1} mid={vdd/2}
.param q1={lo+(hi-lo)/4} q3={lo+3*(hi-lo)/4}

VCLK clkg 0 pulse({vdd} 0 550n 1n 1n 499n 1000n)
VEN eng 0 {vdd}
VRANGE rangeg 0 0

* the function bench's levels and order, 500 ns of track for each
VGEN gen 0 pwl(0 {mid} 2050n {mid} 2051n {lo} 3050n {lo} 3051n {hi} 4050n {hi} 4051n {q1} 5050n {q1} 5051n {q3}
+ 6050n {q3} 6051n {mid})

.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 1n 7.1u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
