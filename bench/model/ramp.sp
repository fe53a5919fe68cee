LEAF held-sample ramp of the model bench, fast range
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line and writes the generator, VGEN, into source.spice: a
* staircase from 0.1 V to VDD-0.1 V, a new level 5 ns after each rising CLK edge. The model runs
* on the same staircase.
.include ../../ip/leaf.spice
.include ../rig.spice
.include source.spice

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(vout)
tran 0.5n $&stop 0 2n
wrdata ramp.txt v(clk) v(gen) v(vout)
.endc
.end
