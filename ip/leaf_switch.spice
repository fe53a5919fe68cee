.subckt leaf_switch VDD VSS VIN HOLD PHI PHIB DUM DUMB

* MAIN TRANSMISSION GATE
* Minimum lengths, below the 0.6 and 0.5 um gate-rating lengths. The switch conducts with
* almost no drain-source voltage, and its 3.6 V gate-source stress at the ff corners is listed
* with the other overstressed devices by the SWSOA run.
XMN VIN PHI HOLD VSS sg13_hv_nmos w=24u l=0.45u ng=6 $ Ron 250 ohm peak at ss_hot with XMP; minimum L since charge times Ron goes as L^2
XMP VIN PHIB HOLD VDD sg13_hv_pmos w=48u l=0.4u ng=6 $ twice XMN to hold the Ron peak near 2 V down; minimum L as XMN

* DUMMY
* Half-size dummies take the half of the channel charge that goes to the hold side. The split is
* even only if both sides of the switch look alike while the gates fall: behind 100 ohm alone
* the VIN pin dips and the hold side takes about two thirds, so VIN gets a capacitor of the hold
* node's size, and the clock generator lets PHI and PHIB switch together.
XDN HOLD DUM HOLD VSS sg13_hv_nmos w=12u l=0.45u ng=3 $ half of XMN, in its finger width and length
XDP HOLD DUMB HOLD VDD sg13_hv_pmos w=24u l=0.4u ng=3 $ half of XMP, in its finger width and length
XCIN VIN VSS cap_cmim w=30u l=30u $ 1.35 pF plus fringe: the channel charge splits evenly near 30 um at tt, ss_hot, ff_hot, ff_cold

XWIN VIN VSS cparasitic c=5f $ input wiring
.ends leaf_switch
