LEAF fast settling, 2 V steps 10 ns before the sampling edge at 10 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1} c=2.1 d=0.1 e={vdd-2.1} f={vdd-0.1}

VCLK clkg 0 pulse({vdd} 0 55n 1n 1n 49n 100n)
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}

* every step starts 10 ns before a falling CLK edge: up and down about mid-supply, then down
* to 0.1 V and up to VDD-0.1 V, each from its own start level
VGEN gen 0 pwl(0 {a} 145n {a} 146n {b} 245n {b} 246n {a} 345n {a} 346n {c} 445n {c} 446n {d}
+ 545n {d} 546n {e} 645n {e} 646n {f})

.control
set num_threads=1
save v(clk) v(gen) v(vout)
tran 0.5n 710n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(gen) v(vout)
.endc
.end
