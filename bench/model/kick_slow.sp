LEAF model figure of the hold-node kick, slow range: held VOUT after ramps into the sampling edge
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line and writes the generator, VGEN, into kick_slow_source.spice:
* at each level, ramps up and down at two slopes into the sampling edge and on, and a still sample.
* The model without a kick runs on the same ramps. The whole circuit, as the sfdr_slow bench drives it.
.include ../../ip/leaf.spice
.include ../rig.spice
.include kick_slow_source.spice

VCLK clkg 0 pulse({vdd} 0 505n 1n 1n 499n 1u)
VEN eng 0 {vdd}
VRANGE rangeg 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(vout)
tran 2n $&stop 0 5n
wrdata kick_slow.txt v(clk) v(gen) v(vout)
.endc
.end
