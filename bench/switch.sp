LEAF sampling switch bench
.include ../ip/leaf_clkgen.spice
.include ../ip/leaf_switch.spice
.include ../ip/leaf_hold.spice
.include ../ip/leaf_bias.spice
.include ../ip/leaf_amp.spice
.include iref.spice

.param wave=0
.param enable=1
.param ftone=1.015625meg
.csparam vdd_bench={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd} $ clock generator supply, kept apart to read its current

* DIGITAL PINS
* CLK starts high, so the operating point finds the latch in track and the hold node on VIN.
VCLK clks 0 PULSE({vdd} 0 60n 1n 1n 49n 100n)
RCLK clks clk 200
VEN ens 0 PWL(0 {vdd} 100n {vdd} 101n {enable*vdd})
REN ens en 200
VRANGE ranges 0 {vdd}
RRANGE ranges range 200

* GENERATOR
* The staircase adds 50 mV at every rising CLK edge. For the tone its delay moves it out of
* the run, so that it stays at 0.1 V.
VSTAIR stair 0 PWL(0 0.10
+ 110n 0.10 111n 0.15  210n 0.15 211n 0.20  310n 0.20 311n 0.25  410n 0.25 411n 0.30
+ 510n 0.30 511n 0.35  610n 0.35 611n 0.40  710n 0.40 711n 0.45  810n 0.45 811n 0.50
+ 910n 0.50 911n 0.55  1010n 0.55 1011n 0.60  1110n 0.60 1111n 0.65  1210n 0.65 1211n 0.70
+ 1310n 0.70 1311n 0.75  1410n 0.75 1411n 0.80  1510n 0.80 1511n 0.85  1610n 0.85 1611n 0.90
+ 1710n 0.90 1711n 0.95  1810n 0.95 1811n 1.00  1910n 1.00 1911n 1.05  2010n 1.05 2011n 1.10
+ 2110n 1.10 2111n 1.15  2210n 1.15 2211n 1.20  2310n 1.20 2311n 1.25  2410n 1.25 2411n 1.30
+ 2510n 1.30 2511n 1.35  2610n 1.35 2611n 1.40  2710n 1.40 2711n 1.45  2810n 1.45 2811n 1.50
+ 2910n 1.50 2911n 1.55  3010n 1.55 3011n 1.60  3110n 1.60 3111n 1.65  3210n 1.65 3211n 1.70
+ 3310n 1.70 3311n 1.75  3410n 1.75 3411n 1.80  3510n 1.80 3511n 1.85  3610n 1.85 3611n 1.90
+ 3710n 1.90 3711n 1.95  3810n 1.95 3811n 2.00  3910n 2.00 3911n 2.05  4010n 2.05 4011n 2.10
+ 4110n 2.10 4111n 2.15  4210n 2.15 4211n 2.20  4310n 2.20 4311n 2.25  4410n 2.25 4411n 2.30
+ 4510n 2.30 4511n 2.35  4610n 2.35 4611n 2.40  4710n 2.40 4711n 2.45  4810n 2.45 4811n 2.50
+ 4910n 2.50 4911n 2.55  5010n 2.55 5011n 2.60  5110n 2.60 5111n 2.65  5210n 2.65 5211n 2.70
+ 5310n 2.70 5311n 2.75  5410n 2.75 5411n 2.80  5510n 2.80 5511n 2.85  5610n 2.85 5611n 2.90
+ 5710n 2.90 5711n 2.95  5810n 2.95 5811n 3.00  5910n 3.00 5911n 3.05  6010n 3.05 6011n 3.10
+ 6110n 3.10 6111n 3.15  6210n 3.15 6211n 3.20  6310n 3.20 6311n 3.25  6410n 3.25 6411n 3.30
+ 6510n 3.30 6511n 3.35  6610n 3.35 6611n 3.40  6710n 3.40 6711n 3.45  6810n 3.45 6811n 3.50) td={wave*1}
VTONE gen stair SIN({wave*(vdd/2 - 0.1)} {wave*1.4} {ftone})
RGEN gen vin 100

* DEVICE UNDER TEST
XCLK vddc 0 clk en phi phib dum dumb leaf_clkgen
XSW vdd 0 vin hold phi phib dum dumb leaf_switch
XHOLD hold 0 leaf_hold

* BUFFER AND DAC LOAD
* The hold node's next stage, wired as in the whole circuit: the amplifier as a follower with its
* bias, and 2 pF of cap_cmim for the ADC's DAC on VOUT.
XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 hold vout vout en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XDAC vout 0 cap_cmim w=36.5u l=36.5u

* RON PROBE
XRON vdd 0 ron_in ron_out vdd 0 0 vdd leaf_switch
VRON ron_in 0 0
VRONP ron_out ron_in 10m

.nodeset v(phi)={vdd} v(phib)=0 v(dum)=0 v(dumb)={vdd}

.save v(clk) v(gen) v(hold) v(vout) i(VRONP) v(phi) v(phib) v(dum) v(dumb) i(VDDC)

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
let ron = 10m/abs(i(VRONP))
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
wrdata wave.txt v(clk) v(gen) v(hold) v(vout)

meas tran clk_delay trig v(clk) val=$&half fall=5 targ v(phi) val=$&half fall=5
meas tran phi_fall trig v(phi) val=$&hi fall=5 targ v(phi) val=$&lo fall=5
meas tran phib_rise trig v(phib) val=$&lo rise=5 targ v(phib) val=$&hi rise=5
meas tran phi_rise trig v(phi) val=$&lo rise=5 targ v(phi) val=$&hi rise=5
meas tran phib_fall trig v(phib) val=$&hi fall=5 targ v(phib) val=$&lo fall=5
meas tran phase_skew trig v(phi) val=$&half fall=5 targ v(phib) val=$&half rise=5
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
wrdata tone.txt v(clk) v(gen) v(hold) v(vout)

* POWER-DOWN FROM 100 NS, TONE ON VIN
* EN low holds PHI at VSS, PHIB at VDD and both dummies off; hold_pp is what of the 2.8 Vpp tone
* reaches the open switch's hold node, and idd_clk_off the clock generator's idle current.
destroy all
alterparam enable=0
reset
tran 0.1n 2.2u 0 0.5n
meas tran phi_max max v(phi) from=0.3u to=2.2u
meas tran phib_min min v(phib) from=0.3u to=2.2u
meas tran dum_max max v(dum) from=0.3u to=2.2u
meas tran dumb_min min v(dumb) from=0.3u to=2.2u
meas tran hold_pp pp v(hold) from=0.3u to=2.2u
meas tran idd_clk_off avg i(VDDC) from=1.2u to=2.2u
let hold_pp_mv = hold_pp*1e3
let idd_clkgen_off_ua = -idd_clk_off/1u
echo "hold_pp_mv = $&hold_pp_mv"
echo "idd_clkgen_off_ua = $&idd_clkgen_off_ua"
.endc
.end
