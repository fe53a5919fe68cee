* LEAF safe operating area, track and hold in both ranges, power-down and wake-up
.include ../ip/leaf.spice
.include rig.spice

* SOA WARNINGS
* The kit's hv models carry VGS_MAX and the other limits but switch their check off with SWSOA = 0.
* This later definition turns it on. The check prints a line at every model evaluation over a limit,
* Newton iterations included.
.param SWSOA=1
.option warn=1

.param lo=0.1 hi={vdd-0.1}

* CLOCK
* Three sources in series: 12 fast periods, 3 slow periods after RANGE falls, and 10 fast periods
* after wake-up. Each returns to its first value, so CLK rests high (track) between them.
VCLKF clkg clks pulse({vdd} 0 55n 1n 1n 49n 100n 12)
VCLKS clks clkw pulse(0 {-vdd} 1255n 1n 1n 499n 1000n 3)
VCLKW clkw 0 pulse(0 {-vdd} 5055n 1n 1n 49n 100n 10)

* RANGE AND ENABLE
* Slow range from 1.2 us, power-down from 4 us to 5 us, then the fast range again.
VRANGE rangeg 0 pwl(0 {vdd} 1200n {vdd} 1201n 0 5000n 0 5001n {vdd})
VEN eng 0 pwl(0 {vdd} 4000n {vdd} 4001n 0 5000n 0 5001n {vdd})

* INPUT
* Full-swing square wave at 270 ns, so its edges fall in track, in hold and in power-down.
VGEN gen 0 pulse({lo} {hi} 85n 1n 1n 134n 270n)

.control
set num_threads=1
save v(clk) v(range) v(en) v(vin) v(vout)

* TIME
* The model's warnings carry no time. A trace prints each accepted time point after its
* evaluations, and the last warning of a device before it holds the converged value.
trace v(vout)
tran 0.5n 6.1u

set wr_singlescale
set wr_vecnames
wrdata soa_wave.txt v(clk) v(range) v(en) v(vin) v(vout)
.endc
