LEAF slow settling, 2 V steps 10 ns before the sampling edge at 1 MS/s
.include ../ip/leaf.spice
.include rig.spice

.param a={vdd/2-1} b={vdd/2+1} c=2.1 d=0.1 e={vdd-2.1} f={vdd-0.1}
.param long=0 normal={1-long}
.param track=500n hold={500n+long*4500n}

VCLK clkg 0 pulse({vdd} 0 {track+5n} 1n 1n {hold-1n} {track+hold})
VEN eng 0 {vdd}
VRANGE rangeg 0 0

* STEPS AT 1 MS/S
* The fast bench's steps, each taken again with no step for the static held error at its level
VSTEP gen long_gen pwl(0 {normal*a} 1495n {normal*a} 1496n {normal*b} 3495n {normal*b} 3496n {normal*a}
+ 5495n {normal*a} 5496n {normal*c} 7495n {normal*c} 7496n {normal*d} 9495n {normal*d} 9496n {normal*e}
+ 11495n {normal*e} 11496n {normal*f})

* THE SAME STEPS WITH A 5 US HOLD
* A new start level is set 5 ns after the rising edge and settles in the 500 ns of track.
VLONG long_gen 0 pwl(0 {long*a} 495n {long*a} 496n {long*b} 5995n {long*b} 5996n {long*a}
+ 11010n {long*a} 11011n {long*c} 11495n {long*c} 11496n {long*d} 16510n {long*d} 16511n {long*e}
+ 16995n {long*e} 16996n {long*f})

* Steps of at most 5 ns: at tt the figures read the same as with 1 ns steps to within 2 uV, in
* half the time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(gen) v(vout)
tran 1n 13.01u 0 5n
wrdata wave.txt v(clk) v(gen) v(vout)

destroy all
alterparam long=1
reset
save v(clk) v(gen) v(vout)
tran 1n 22.01u 0 5n
wrdata long.txt v(clk) v(gen) v(vout)
.endc
.end
