LEAF wake-up, a fast-range sample 1 us after enable
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1}

* active, then 1 us of power-down before enable. CLK stays high until its first falling edge
* 45 ns after enable: with EN low the clock generator holds both phases off whatever CLK does,
* so from enable on the circuit sees the clock that ran through the power-down before (at every
* corner the figure read the same as with that clock, to 0.1 uV).
VCLK clkg 0 pulse({vdd} 0 1055n 1n 1n 49n 100n)
VEN eng 0 pwl(0 {vdd} 10n {vdd} 11n 0 1010n 0 1011n {vdd})
VRANGE rangeg 0 {vdd}

* the same 2 V step 10 ns before the edges 1.045 us and 1.545 us after enable; the second sample
* read the same as one 5.045 us after enable to 0.1 uV at every corner
VGEN gen 0 pwl(0 {a} 2045n {a} 2046n {b} 2105n {b} 2106n {a} 2545n {a} 2546n {b})

* Steps of at most 2 ns: at tt the error read 8 uV higher than with 0.5 ns steps.
.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 0.5n 2.61u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
