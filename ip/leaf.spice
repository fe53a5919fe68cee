.subckt leaf VDD VSS VIN VOUT CLK RANGE EN IREF
XBIAS VDD VSS IREF EN RANGE BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 leaf_bias
XCLK VDD VSS CLK EN PHI PHIB DUM DUMB leaf_clkgen
XSW VDD VSS VIN HOLD PHI PHIB DUM DUMB leaf_switch
XHOLD HOLD VSS leaf_hold
XAMP VDD VSS HOLD VOUT VOUT EN RANGE BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 leaf_amp
.ends leaf
