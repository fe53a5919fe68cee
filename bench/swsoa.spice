* LEAF safe operating area, track and hold in both ranges, power-down and wake-up
.include ../ip/leaf.spice
.include rig.spice

* SOA WARNINGS
* The kit's hv models carry VGS_MAX and the other limits but switch their check off with SWSOA = 0.
* This later definition turns it on. The check prints a line at every model evaluation over a limit.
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

* MARKS
* The model's warnings carry no time, so the run stops every 10 ns and prints a mark. A warning
* printed after the mark for T was raised after T and at or before the next mark. An integer count
* ends the loop, because a resume after the last stop would start the run again.
let marks = 610
let count = 1
stop when time > 10n
tran 0.5n 6.1u
while count < marks
  let mark_ns = count*10
  echo "soa mark $&mark_ns"
  let count = count + 1
  let next = count*10n
  delete all
  stop when time > $&next
  resume
end
echo "soa mark end"

set wr_singlescale
set wr_vecnames
wrdata soa_wave.txt v(clk) v(range) v(en) v(vin) v(vout)
.endc
