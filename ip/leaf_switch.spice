.subckt leaf_switch VDD VSS VIN HOLD PHI PHIB DUM DUMB

* MAIN TRANSMISSION GATE
* Minimum lengths, below the 0.6 and 0.5 um gate-rating lengths. The switch conducts with
* almost no drain-source voltage, and its 3.6 V gate-source stress at the ff corners is listed
* with the other overstressed devices by the SWSOA run.
XMN VIN PHI HOLD VSS sg13_hv_nmos w=24u l=0.45u ng=6 $ Ron 250 ohm peak at ss_hot with XMP; minimum L since charge times Ron goes as L^2
XMP VIN PHIB HOLD VDD sg13_hv_pmos w=48u l=0.4u ng=6 $ twice XMN to hold the Ron peak near 2 V down; minimum L as XMN

* DUMMY
* The dummies are 0.69 and 0.65 of the main devices, not half. With the 100 ohm source the
* VIN pin dips while the gates fall and the hold node follows it, so the hold side takes about
* two thirds of the channel charge at every corner.
XDN HOLD DUM HOLD VSS sg13_hv_nmos w=16.5u l=0.45u ng=4 $ 0.69 of XMN, sets the pedestal below 1.5 V
XDP HOLD DUMB HOLD VDD sg13_hv_pmos w=31.2u l=0.4u ng=4 $ 0.65 of XMP, sets the pedestal above 2 V

XWIN VIN VSS cparasitic c=5f $ input wiring
.ends leaf_switch
