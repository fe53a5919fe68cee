.subckt leaf_switch VDD VSS VIN HOLD PHI PHIB DUM DUMB

* MAIN TRANSMISSION GATE
XMN VIN PHI HOLD VSS sg13_hv_nmos w=25u l=0.45u ng=4 $ WNOTE
XMP VIN PHIB HOLD VDD sg13_hv_pmos w=50u l=0.4u ng=6 $ WNOTE

* HALF-SIZE DUMMY
XDN HOLD DUM HOLD VSS sg13_hv_nmos w=12.5u l=0.45u ng=2 $ half the main fingers, same finger width
XDP HOLD DUMB HOLD VDD sg13_hv_pmos w=25u l=0.4u ng=3 $ half the main fingers, same finger width

XWIN VIN VSS cparasitic c=5f
.ends leaf_switch
