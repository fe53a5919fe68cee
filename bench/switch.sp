LEAF sampling switch bench
.include ../ip/leaf_clkgen.spice
.include ../ip/leaf_switch.spice
.include ../ip/leaf_hold.spice

.param wave=0
.param ftone=1.015625meg
.csparam vdd_bench={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd} $ clock generator supply, kept apart to read its current

* DIGITAL PINS
VCLK clks 0 PULSE({vdd} 0 60n 1n 1n 49n 100n)
RCLK clks clk 200
VEN ens 0 {vdd}
REN ens en 200

* GENERATOR
* Staircase: 0.1 V plus 50 mV at every rising CLK edge, with a 1 ns ramp.
* Tone: 2.8 Vpp at 13/128 of the clock, about mid-supply.
BGEN gen 0 V = wave < 0.5
+ ? 0.1 + 0.05*max(floor((time-110n)/100n) + min((time - 110n - 100n*floor((time-110n)/100n))/1n, 1), 0)
+ : vdd/2 + 1.4*sin(2*pi*ftone*time)
RGEN gen vin 100

* DEVICE UNDER TEST
XCLK vddc 0 clk en phi phib dum dumb leaf_clkgen
XSW vdd 0 vin hold phi phib dum dumb leaf_switch
XHOLD hold 0 leaf_hold
XLOAD hold 0 cap_cmim w=8.5u l=8.5u $ buffer input load stand-in (110 fF) until the amplifier exists

* RON PROBE
* A second switch, held on, so that the DC sweep never has to solve the latch.
XRON vdd 0 ron_in ron_out vdd 0 0 vdd leaf_switch
VRON ron_in 0 0
IRON 0 ron_out 10u

.save v(clk) v(gen) v(hold) v(ron_in) v(ron_out) v(phi) v(phib) v(dum) v(dumb) i(VDDC)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vdd_bench/2
let lo = 0.1*vdd_bench
let hi = 0.9*vdd_bench

* ON-RESISTANCE, CLK HIGH
let top = vdd_bench - 0.1
dc VRON 0.1 $&top 0.05
let ron = (v(ron_out) - v(ron_in))/10u
let ron_low = ron[0]
let ron_high = ron[length(ron)-1]
let ron_max = vecmax(ron)
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
echo "ron_max_ohm = $&ron_max"

* STAIRCASE
let levels = floor((vdd_bench - 0.2)/0.05 + 0.5) + 1
let tstop = 100n*levels + 20n
tran 0.1n $&tstop 0 0.5n
wrdata wave.txt v(clk) v(gen) v(hold)

meas tran clk_delay trig v(clk) val=$&half fall=5 targ v(phi) val=$&half fall=5
meas tran phi_fall trig v(phi) val=$&hi fall=5 targ v(phi) val=$&lo fall=5
meas tran phib_rise trig v(phib) val=$&lo rise=5 targ v(phib) val=$&hi rise=5
meas tran phi_rise trig v(phi) val=$&lo rise=5 targ v(phi) val=$&hi rise=5
meas tran phib_fall trig v(phib) val=$&hi fall=5 targ v(phib) val=$&lo fall=5
meas tran dum_gap trig v(phi) val=$&half fall=5 targ v(dum) val=$&half rise=5
meas tran dumb_gap trig v(phib) val=$&half rise=5 targ v(dumb) val=$&half fall=5
meas tran track_gap trig v(dum) val=$&half fall=6 targ v(phi) val=$&half rise=6
meas tran idd_clk avg i(VDDC) from=1u to=2u
let idd_clkgen_ua = -idd_clk/1u
echo "idd_clkgen_ua = $&idd_clkgen_ua"

* TONE
destroy all
alterparam wave=1
reset
tran 0.1n 13.85u 0 0.5n
wrdata tone.txt v(clk) v(gen) v(hold)
.endc
.end
