leaf_bias outputs, compliance, wake-up and supply current
.include ../ip/leaf_bias.spice

* SUPPLIES
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 10u

* CONTROLS
* The DC values hold EN and RANGE high for the compliance sweeps. The transient starts in
* power-down, enables at 2.2 us and drops to the slow range at 4 us.
VEN en_drive 0 dc {vdd} pulse(0 {vdd} 2.2u 1n 1n 1 2)
REN en_drive en 200
VRANGE range_drive 0 dc {vdd} pulse({vdd} 0 4u 1n 1n 1 2)
RRANGE range_drive range 200

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias

* AMPLIFIER LOADS
* Each load has a zero-volt source as an ammeter. The sweeps below drive BP1 and BN1
* through theirs.
XLP1 lp1 lp1 vdd vdd sg13_hv_pmos w=2u l=1u
VBP1 lp1 bp1 0
XLP2 lp2 lp2 vdd vdd sg13_hv_pmos w=2u l=1u
VBP2 lp2 bp2 0
XLP3 lp3 lp3 vdd vdd sg13_hv_pmos w=2u l=1u
VBP3 lp3 bp3 0
XLP4 lp4 lp4 vdd vdd sg13_hv_pmos w=2u l=1u
VBP4 lp4 bp4 0
XLN1 ln1 ln1 0 0 sg13_hv_nmos w=2u l=1u
VBN1 bn1 ln1 0
XLN2 ln2 ln2 0 0 sg13_hv_nmos w=2u l=1u
VBN2 bn2 ln2 0
XLN3 ln3 ln3 0 0 sg13_hv_nmos w=2u l=1u
VBN3 bn3 ln3 0
XLN4 ln4 ln4 0 0 sg13_hv_nmos w=2u l=1u
VBN4 bn4 ln4 0

.control
set num_threads=1
save v(vdd) v(en) v(bp1) v(bn1) i(vdd) i(vbp1) i(vbp2) i(vbp3) i(vbp4) i(vbn1) i(vbn2) i(vbn3) i(vbn4)
op
set supply = "$&v(vdd)"

* COMPLIANCE
* The ammeter in series with the load sets the pin voltage, while the diode keeps its 5 uA.
dc VBP1 -1.6 $supply 0.01
meas dc bp_at_top find i(vbp1) when v(bp1)=$supply
meas dc bp_at_mid find i(vbp1) when v(bp1)=2.0
meas dc bp_at_low find i(vbp1) when v(bp1)=0.6
let currents = vector(3)
let currents[0] = bp_at_top
let currents[1] = bp_at_mid
let currents[2] = bp_at_low
let ibp_compliance_pct = 100 * (vecmax(currents) - vecmin(currents)) / bp_at_mid
set ibp_compliance_pct = "$&ibp_compliance_pct"

let sweep_top = $supply - 1
dc VBN1 -1.6 $&sweep_top 0.01
let pin_top = $supply - 0.6
meas dc bn_at_top find i(vbn1) when v(bn1)=$&pin_top
meas dc bn_at_mid find i(vbn1) when v(bn1)=2.0
meas dc bn_at_low find i(vbn1) when v(bn1)=0
let currents = vector(3)
let currents[0] = bn_at_top
let currents[1] = bn_at_mid
let currents[2] = bn_at_low
let ibn_compliance_pct = 100 * (vecmax(currents) - vecmin(currents)) / bn_at_mid
set ibn_compliance_pct = "$&ibn_compliance_pct"

* TRANSIENT
tran 1n 5.8u 0 2n
meas tran ipd avg i(vdd) from=2.0u to=2.2u
meas tran vdd_fast avg i(vdd) from=3.6u to=3.8u
meas tran vdd_slow avg i(vdd) from=5.6u to=5.8u
meas tran enable_edge when v(en)=$supply/2 rise=1

* Entries 0 to 3 are the BP outputs and 4 to 7 the BN outputs.
let fast = vector(8)
let slow = vector(8)
let wake = vector(8)
let index = 0
foreach output vbp1 vbp2 vbp3 vbp4 vbn1 vbn2 vbn3 vbn4
  meas tran fast_$output avg i($output) from=3.6u to=3.8u
  meas tran slow_$output avg i($output) from=5.6u to=5.8u
  let threshold = 0.9 * fast_$output
  meas tran ready_$output when i($output)=$&threshold rise=1
  let fast[$&index] = fast_$output
  let slow[$&index] = slow_$output
  let wake[$&index] = ready_$output - enable_edge
  let index = index + 1
end

* FIGURES
let sinks = fast[0,3]
* BP3, the PMOS cascode gate line, is four copies of a sink by design; the spread compares units
let sinks[2] = sinks[2] / 4
let sources = fast[4,7]
let ibp_fast_ua = 1e6 * fast[0]
let ibn_fast_ua = 1e6 * fast[4]
let ibp_slow_ua = 1e6 * slow[0]
let ibn_slow_ua = 1e6 * slow[4]
let ibp_spread_pct = 100 * (vecmax(sinks) - vecmin(sinks)) / mean(sinks)
let ibn_spread_pct = 100 * (vecmax(sources) - vecmin(sources)) / mean(sources)
let wake_ns = 1e9 * vecmax(wake)
let idd_bias_fast_ua = -1e6 * (vdd_fast + 8 * mean(fast))
let idd_bias_slow_ua = -1e6 * (vdd_slow + 8 * mean(slow))
let ipd_ua = -1e6 * ipd

echo "ibp_fast_ua = $&ibp_fast_ua"
echo "ibn_fast_ua = $&ibn_fast_ua"
echo "ibp_slow_ua = $&ibp_slow_ua"
echo "ibn_slow_ua = $&ibn_slow_ua"
echo "ibp_spread_pct = $&ibp_spread_pct"
echo "ibn_spread_pct = $&ibn_spread_pct"
echo "ibp_compliance_pct = $ibp_compliance_pct"
echo "ibn_compliance_pct = $ibn_compliance_pct"
echo "wake_ns = $&wake_ns"
echo "idd_bias_fast_ua = $&idd_bias_fast_ua"
echo "idd_bias_slow_ua = $&idd_bias_slow_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
