LEAF function, five held levels at 10 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param lo=0.1 hi={vdd-0.1} mid={vdd/2}
.param q1={lo+(hi-lo)/4} q3={lo+3*(hi-lo)/4}

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}

* two warm-up samples, then a new level at each rising CLK edge
VGEN gen 0 pwl(0 {mid} 205n {mid} 206n {lo} 305n {lo} 306n {hi} 405n {hi} 406n {q1} 505n {q1} 506n {q3} 605n {q3} 606n {mid})

* Steps of at most 2 ns: at tt the held error read the same as with 0.5 ns steps to within 1 uV.
.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 0.5n 710n 0 2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
