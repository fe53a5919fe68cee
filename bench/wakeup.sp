LEAF wake-up, a fast-range sample 1 us after enable
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1}

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
* active, then 1 us of power-down before enable
VEN eng 0 pwl(0 {vdd} 10n {vdd} 11n 0 1010n 0 1011n {vdd})
VRANGE rangeg 0 {vdd}

* the same 2 V step 10 ns before the edges 1.045 us and 2.045 us after enable; samples at a
* came within 1 uV of their value 5 us after enable by 1.55 us after it, at every corner
VGEN gen 0 pwl(0 {a} 2045n {a} 2046n {b} 2105n {b} 2106n {a} 3045n {a} 3046n {b})

* Steps of at most 2 ns: at tt the error read 8 uV higher than with 0.5 ns steps.
.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 0.5n 3.11u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
