LEAF model figure of the hold-node kick: held error after steps 10 ns before the sampling edge
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line. The whole circuit, as the settle benches drive it.
.include ../../ip/leaf.spice
.include ../rig.spice

.param fast=1 slow={1-fast}
.param period={fast*100n+slow*1u}
.param m={vdd/2}

VCLK clkg 0 pulse({vdd} 0 {period/2+5n} 1n 1n {period/2-1n} {period})
VEN eng 0 {vdd}
VRANGE rangeg 0 {fast*vdd}

* STEPS
* Two warm-up samples at m-1, then steps of +2, -2, +1, -1, +0.5 and -0.5 V, each 10 ns before
* a sampling edge and each followed by a sample at the same level with no step.
.param e={period/2-5n}
VGEN gen 0 pwl(0 {m-1} {2*period+e} {m-1} {2*period+e+1n} {m+1} {4*period+e} {m+1}
+ {4*period+e+1n} {m-1} {6*period+e} {m-1} {6*period+e+1n} {m} {8*period+e} {m}
+ {8*period+e+1n} {m-1} {10*period+e} {m-1} {10*period+e+1n} {m-0.5} {12*period+e} {m-0.5}
+ {12*period+e+1n} {m-1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(xdut.hold) v(vout)
tran 0.5n 1.42u
wrdata kick_fast.txt v(clk) v(gen) v(xdut.hold) v(vout)
destroy all
alterparam fast=0
reset
save v(clk) v(gen) v(xdut.hold) v(vout)
tran 2n 14.2u
wrdata kick_slow.txt v(clk) v(gen) v(xdut.hold) v(vout)
.endc
.end
