.subckt leaf_clkgen VDD VSS CLK EN PHI PHIB DUM DUMB

* INPUT GATING
XCKP CLKB CLK VDD VDD sg13_hv_pmos w=2u l=0.5u $ receiver, rated length, small load on the CLK pin
XCKN CLKB CLK VSS VSS sg13_hv_nmos w=1u l=0.6u $ receiver, rated length
XTCP TRB CLK VDD VDD sg13_hv_pmos w=4u l=0.5u $ sampling edge, sized for the 1 ns delay budget
XTEP TRB EN VDD VDD sg13_hv_pmos w=2u l=0.5u $ EN low forces TRB high
XTCN TRB CLK TRN VSS sg13_hv_nmos w=2u l=0.6u $ series pair at twice the inverter width
XTEN TRN EN VSS VSS sg13_hv_nmos w=2u l=0.6u $ series pair at twice the inverter width
XHCP HRB CLKB VDD VDD sg13_hv_pmos w=2u l=0.5u $ hold request, same as the track gate
XHEP HRB EN VDD VDD sg13_hv_pmos w=2u l=0.5u $ EN low forces HRB high
XHCN HRB CLKB HRN VSS sg13_hv_nmos w=2u l=0.6u $ series pair at twice the inverter width
XHEN HRN EN VSS VSS sg13_hv_nmos w=2u l=0.6u $ series pair at twice the inverter width

* NON-OVERLAP LATCH
* Each NOR senses the far phase at the switch gate line, so the gap includes every driver delay.
XAUP AUP DUM VDD VDD sg13_hv_pmos w=6u l=0.5u $ series pull-up sets the PHI rise after DUM falls
XATP A TRB AUP VDD sg13_hv_pmos w=6u l=0.5u $ series pull-up, off the sampling edge
XATN A TRB VSS VSS sg13_hv_nmos w=3u l=0.6u $ sampling edge, drives both phase tapers
XADN A DUM VSS VSS sg13_hv_nmos w=1.5u l=0.6u $ holds A low while the dummy is on
XBUP BUP PHI VDD VDD sg13_hv_pmos w=4u l=0.5u $ dummy path, not timing critical
XBHP B HRB BUP VDD sg13_hv_pmos w=4u l=0.5u $ dummy path, not timing critical
XBHN B HRB VSS VSS sg13_hv_nmos w=1u l=0.6u $ dummy path, not timing critical
XBPN B PHI VSS VSS sg13_hv_nmos w=1u l=0.6u $ dummy path, not timing critical

* PHI DRIVER AT THE SWITCH
XP1P P1 A VDD VDD sg13_hv_pmos w=3u l=0.5u $ light, so that PHI falls as PHIB rises, one stage later
XP1N P1 A VSS VSS sg13_hv_nmos w=1.5u l=0.6u $ light, with XP1P
XP2P PHI P1 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2 $ PHI rise about 0.14 ns at tt into the NMOS gates and 30 fF
XP2N PHI P1 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2 $ PHI fall about 0.1 ns at tt into the NMOS gates and 30 fF

* PHIB DRIVER AT THE SWITCH
* PHIB has one stage more than PHI, and the light first PHI stage takes it back: PHIB rises 30 to
* 70 ps before PHI falls. With PHIB a stage late, the NMOS charge left on the hold node flowed
* back to VIN through the PMOS still on, and a half-size NMOS dummy took too much.
XQ1P Q1 A VDD VDD sg13_hv_pmos w=4u l=0.5u $ light first stage keeps the load on A low
XQ1N Q1 A VSS VSS sg13_hv_nmos w=2u l=0.6u $ light first stage keeps the load on A low
XQ2P Q2 Q1 VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 $ taper of 3
XQ2N Q2 Q1 VSS VSS sg13_hv_nmos w=6u l=0.6u $ taper of 3
XQ3P PHIB Q2 VDD VDD sg13_hv_pmos w=24u l=0.5u ng=3 $ PHIB rise about 0.1 ns at tt into the PMOS gates and 30 fF
XQ3N PHIB Q2 VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2 $ PHIB fall about 0.1 ns at tt

* DUM DRIVER AT THE SWITCH
XD1P D1 B VDD VDD sg13_hv_pmos w=2u l=0.5u $ minimum practical inverter
XD1N D1 B VSS VSS sg13_hv_nmos w=1u l=0.6u $ minimum practical inverter
XD2P DUM D1 VDD VDD sg13_hv_pmos w=8u l=0.5u $ dummy edges are not critical
XD2N DUM D1 VSS VSS sg13_hv_nmos w=4u l=0.6u $ DUM falls before PHI rises

* DUMB DRIVER AT THE SWITCH
XE1P E1 B VDD VDD sg13_hv_pmos w=1u l=0.5u $ light first stage
XE1N E1 B VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ light first stage
XE2P E2 E1 VDD VDD sg13_hv_pmos w=3u l=0.5u $ taper of 3
XE2N E2 E1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u $ taper of 3
XE3P DUMB E2 VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2 $ DUMB rises before PHIB falls
XE3N DUMB E2 VSS VSS sg13_hv_nmos w=5u l=0.6u $ dummy edges are not critical

* WIRE LOADS
XW1 CLKB VSS cparasitic c=5f
XW2 TRB VSS cparasitic c=5f
XW3 HRB VSS cparasitic c=5f
XW4 A VSS cparasitic c=5f
XW5 B VSS cparasitic c=5f
XW6 P1 VSS cparasitic c=5f
XW7 Q1 VSS cparasitic c=5f
XW8 Q2 VSS cparasitic c=5f
XW9 D1 VSS cparasitic c=5f
XW10 E1 VSS cparasitic c=5f
XW11 E2 VSS cparasitic c=5f
XW12 PHI VSS cparasitic c=30f $ switch gate line
XW13 PHIB VSS cparasitic c=30f $ switch gate line
XW14 DUM VSS cparasitic c=30f $ switch gate line
XW15 DUMB VSS cparasitic c=30f $ switch gate line
.ends leaf_clkgen
