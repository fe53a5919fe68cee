LEAF SFDR, 2.8 Vpp coherent tone near 1 MHz at 10 MS/s
.include ../ip/leaf.spice
.include rig.spice

* cycles in 128 samples: 13 (1.015625 MHz) for the row; 63 (4.921875 MHz) outside CI
.param cycles=13
.param ftone={cycles/128*10meg}

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}
VGEN gen 0 sin({vdd/2} 1.4 {ftone})

* Three warm-up samples, then the 128 of the spectrum (the post skips 3). Steps of at most 2 ns:
* at ss_hot the figure read the same as with 0.5 ns steps to within 0.001 dB, in 77 % of the time.
.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 0.5n 13.11u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
