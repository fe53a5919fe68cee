LEAF model figures of the switch: on-resistance, hold-node kT/C, pedestal and clock delay
* Run by the model bench (python3 -m leaf.model_bench), which puts the corner's models and the
* blocks' netlists after this title line. Wired as the switch bench: the hold node carries the
* amplifier as a follower with its bias, and VOUT the 2 pF DAC.
.include ../iref.spice

.param stair=0
.csparam supply={vdd}

VDD vdd 0 {vdd}
VCLK clks 0 PULSE({vdd} 0 55n 1n 1n 49n 100n)
RCLK clks clk 200
VEN en 0 {vdd}
VRANGE range 0 {vdd}

* GENERATOR
* Two warm-up samples at 0.1 V, then 16 levels 2d apart from 0.1 V + d/2 and last VDD-0.1 V, each
* set 5 ns after a rising CLK edge. d is the step of the model bench's ramp (32 levels from 0.1 V
* to VDD-0.1 V), so between the ends of the range the levels lie between the ramp's.
.param d={(vdd-0.2)/31}
VGEN gen 0 PWL(0 0.1
+ 205n 0.1 206n {0.1+stair*0.5*d}  305n {0.1+stair*0.5*d} 306n {0.1+stair*2.5*d}
+ 405n {0.1+stair*2.5*d} 406n {0.1+stair*4.5*d}  505n {0.1+stair*4.5*d} 506n {0.1+stair*6.5*d}
+ 605n {0.1+stair*6.5*d} 606n {0.1+stair*8.5*d}  705n {0.1+stair*8.5*d} 706n {0.1+stair*10.5*d}
+ 805n {0.1+stair*10.5*d} 806n {0.1+stair*12.5*d}  905n {0.1+stair*12.5*d} 906n {0.1+stair*14.5*d}
+ 1005n {0.1+stair*14.5*d} 1006n {0.1+stair*16.5*d}  1105n {0.1+stair*16.5*d} 1106n {0.1+stair*18.5*d}
+ 1205n {0.1+stair*18.5*d} 1206n {0.1+stair*20.5*d}  1305n {0.1+stair*20.5*d} 1306n {0.1+stair*22.5*d}
+ 1405n {0.1+stair*22.5*d} 1406n {0.1+stair*24.5*d}  1505n {0.1+stair*24.5*d} 1506n {0.1+stair*26.5*d}
+ 1605n {0.1+stair*26.5*d} 1606n {0.1+stair*28.5*d}  1705n {0.1+stair*28.5*d} 1706n {0.1+stair*30.5*d}
+ 1805n {0.1+stair*30.5*d} 1806n {0.1+stair*(vdd-0.2)})
RGEN gen vin 100

XCLK vdd 0 clk en phi phib dum dumb leaf_clkgen
XSW vdd 0 vin hold phi phib dum dumb leaf_switch
XHOLD hold 0 leaf_hold
XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 hold vout vout en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XDAC vout 0 cap_cmim w=36.5u l=36.5u

* RON PROBE: a second switch held closed, 10 mV across it
XRON vdd 0 ron_in ron_out vdd 0 0 vdd leaf_switch
VRON ron_in 0 0
VRONP ron_out ron_in 10m

.nodeset v(phi)={vdd} v(phib)=0 v(dum)=0 v(dumb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mid = supply/2
let top = supply - 0.1

* ON-RESISTANCE AGAINST THE INPUT LEVEL
dc VRON 0.1 $&top 0.1
let ron = 10m/abs(i(VRONP))
wrdata ron.txt ron
destroy all

* HOLD-NODE NOISE IN TRACK at mid-supply: kT/C of all that the hold node carries
alter VGEN dc = $&mid
alter VGEN acmag = 1
op
noise v(hold) VGEN dec 20 1k 10G
setplot noise2
let rms = onoise_total
echo "noise_hold_v = $&rms"
alter VGEN acmag = 0
destroy all

* PEDESTAL: held hold node against the input, and the CLK to switch delay
alterparam stair=1
reset
tran 0.1n 1.92u 0 2n
wrdata pedestal.txt v(clk) v(gen) v(hold)
meas tran clk_to_switch trig v(clk) val=$&mid fall=3 targ v(phi) val=$&mid fall=3
echo "clk_to_switch_s = $&clk_to_switch"
.endc
.end
