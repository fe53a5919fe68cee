LEAF model figure of the hold-node kick, fast range: held VOUT after ramps into the sampling edge
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line and writes the generator, VGEN, into kick_fast_source.spice:
* at each level, ramps up and down at two slopes into the sampling edge and on, and a still sample.
* The model without a kick runs on the same ramps. The whole circuit, as the sfdr bench drives it.
.include ../../ip/leaf.spice
.include ../rig.spice
.include kick_fast_source.spice

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(vout)
tran 0.5n $&stop 0 2n
wrdata kick_fast.txt v(clk) v(gen) v(vout)
.endc
.end
