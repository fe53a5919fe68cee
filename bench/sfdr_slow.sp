LEAF SFDR in the slow range, 2.8 Vpp coherent tone near 100 kHz at 1 MS/s
.include ../ip/leaf.spice
.include rig.spice

* The sfdr bench's record scaled to the slow range: 13 cycles in 128 samples, three warm-up samples.
.param ftone={13/128*1meg}

VCLK clkg 0 pulse({vdd} 0 505n 1n 1n 499n 1u)
VEN eng 0 {vdd}
VRANGE rangeg 0 0
VGEN gen 0 sin({vdd/2} 1.4 {ftone})

.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 5n 131.1u
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
