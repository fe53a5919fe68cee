.include leaf_input.spice
.include leaf_output.spice

.subckt leaf_amp VDD VSS INP INN OUT EN RANGE BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4
XIN VDD VSS INP INN X1 X2 Y1 Y2 BN1 BP1 EN ENB RANGE RANGEB leaf_input
XOUT VDD VSS X1 X2 Y1 Y2 OUT RANGE RANGEB EN ENB BP2 BP3 BP4 BN2 BN3 BN4 leaf_output

* CONTROL INVERTERS
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u
XMI2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XMI3 RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=0.6u
XMI4 RANGEB RANGE VDD VDD sg13_hv_pmos w=2u l=0.5u
.ends leaf_amp
