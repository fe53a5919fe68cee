LEAF slow settling, 2 V steps 10 ns before the sampling edge at 1 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1} c=2.1 d=0.1 e={vdd-2.1} f={vdd-0.1}

VCLK clkg 0 pulse({vdd} 0 505n 1n 1n 499n 1u)
VEN eng 0 {vdd}
VRANGE rangeg 0 0

VGEN gen 0 pwl(0 {a} 1495n {a} 1496n {b} 2495n {b} 2496n {a} 3495n {a} 3496n {c} 4495n {c} 4496n {d}
+ 5495n {d} 5496n {e} 6495n {e} 6496n {f})

.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 1n 7.01u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
