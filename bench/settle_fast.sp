LEAF fast settling, 2 V steps 10 ns before the sampling edge at 10 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1} c=2.1 d=0.1 e={vdd-2.1} f={vdd-0.1}
.param long=0 normal={1-long}
.param track={50n+long*100n} hold={50n+long*950n}

VCLK clkg 0 pulse({vdd} 0 {track+5n} 1n 1n {hold-1n} {track+hold})
VEN eng 0 {vdd}
VRANGE rangeg 0 {vdd}

* STEPS AT 10 MS/S
* Every step starts 10 ns before a falling CLK edge: up and down about mid-supply, then down
* to 0.1 V and up to VDD-0.1 V, each from its own start level. The sample after each step is
* taken again with no step, for the static held error at that level.
VSTEP gen long_gen pwl(0 {normal*a} 145n {normal*a} 146n {normal*b} 345n {normal*b} 346n {normal*a}
+ 545n {normal*a} 546n {normal*c} 745n {normal*c} 746n {normal*d} 945n {normal*d} 946n {normal*e}
+ 1145n {normal*e} 1146n {normal*f})

* THE SAME STEPS WITH A 1 US HOLD
* 150 ns of track: a new start level is set 5 ns after the rising edge and has settled by the step.
VLONG long_gen 0 pwl(0 {long*a} 145n {long*a} 146n {long*b} 1295n {long*b} 1296n {long*a}
+ 2310n {long*a} 2311n {long*c} 2445n {long*c} 2446n {long*d} 3460n {long*d} 3461n {long*e}
+ 3595n {long*e} 3596n {long*f})

* Steps of at most 2 ns: at tt the error read 16 uV higher than with 0.5 ns steps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(vout)
tran 0.5n 1.31u 0 2n
wrdata wave.txt v(clk) v(gen) v(vout)

destroy all
alterparam long=1
reset
save v(clk) v(gen) v(vout)
tran 0.5n 4.61u 0 2n
wrdata long.txt v(clk) v(gen) v(vout)
.endc
.end
