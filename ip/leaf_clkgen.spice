.subckt leaf_clkgen VDD VSS CLK EN PHI PHIB DUM DUMB

* INPUT GATING
XI0P CLKB CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
XI0N CLKB CLK VSS VSS sg13_hv_nmos w=1u l=0.6u
XT1P TRB CLK VDD VDD sg13_hv_pmos w=2u l=0.5u
XT2P TRB EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XT1N TRB CLK T1 VSS sg13_hv_nmos w=2u l=0.6u
XT2N T1 EN VSS VSS sg13_hv_nmos w=2u l=0.6u
XH1P HRB CLKB VDD VDD sg13_hv_pmos w=2u l=0.5u
XH2P HRB EN VDD VDD sg13_hv_pmos w=2u l=0.5u
XH1N HRB CLKB H1 VSS sg13_hv_nmos w=2u l=0.6u
XH2N H1 EN VSS VSS sg13_hv_nmos w=2u l=0.6u

* NON-OVERLAP LATCH
XA1P A1 DUM VDD VDD sg13_hv_pmos w=6u l=0.5u
XA2P A TRB A1 VDD sg13_hv_pmos w=6u l=0.5u
XA1N A TRB VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XA2N A DUM VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XB1P B1 PHI VDD VDD sg13_hv_pmos w=4u l=0.5u
XB2P B HRB B1 VDD sg13_hv_pmos w=4u l=0.5u
XB1N B HRB VSS VSS sg13_hv_nmos w=1u l=0.6u
XB2N B PHI VSS VSS sg13_hv_nmos w=1u l=0.6u

* PHI DRIVER
XP1P P1 A VDD VDD sg13_hv_pmos w=6u l=0.5u
XP1N P1 A VSS VSS sg13_hv_nmos w=3u l=0.6u
XP2P PHI P1 VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2
XP2N PHI P1 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2

* PHIB DRIVER
XQ1P Q1 A VDD VDD sg13_hv_pmos w=2u l=0.5u
XQ1N Q1 A VSS VSS sg13_hv_nmos w=1u l=0.6u
XQ2P Q2 Q1 VDD VDD sg13_hv_pmos w=6u l=0.5u
XQ2N Q2 Q1 VSS VSS sg13_hv_nmos w=3u l=0.6u
XQ3P PHIB Q2 VDD VDD sg13_hv_pmos w=24u l=0.5u ng=3
XQ3N PHIB Q2 VSS VSS sg13_hv_nmos w=12u l=0.6u ng=2

* DUM DRIVER
XD1P D1 B VDD VDD sg13_hv_pmos w=2u l=0.5u
XD1N D1 B VSS VSS sg13_hv_nmos w=1u l=0.6u
XD2P DUM D1 VDD VDD sg13_hv_pmos w=8u l=0.5u
XD2N DUM D1 VSS VSS sg13_hv_nmos w=4u l=0.6u

* DUMB DRIVER
XE1P E1 B VDD VDD sg13_hv_pmos w=1u l=0.5u
XE1N E1 B VSS VSS sg13_hv_nmos w=0.5u l=0.6u
XE2P E2 E1 VDD VDD sg13_hv_pmos w=3u l=0.5u
XE2N E2 E1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u
XE3P DUMB E2 VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XE3N DUMB E2 VSS VSS sg13_hv_nmos w=5u l=0.6u

* WIRE LOADS
XC1 CLKB VSS cparasitic c=5f
XC2 TRB VSS cparasitic c=5f
XC3 HRB VSS cparasitic c=5f
XC4 A VSS cparasitic c=5f
XC5 B VSS cparasitic c=5f
XC6 P1 VSS cparasitic c=5f
XC7 Q1 VSS cparasitic c=5f
XC8 Q2 VSS cparasitic c=5f
XC9 D1 VSS cparasitic c=5f
XC10 E1 VSS cparasitic c=5f
XC11 E2 VSS cparasitic c=5f
XC12 PHI VSS cparasitic c=30f
XC13 PHIB VSS cparasitic c=30f
XC14 DUM VSS cparasitic c=30f
XC15 DUMB VSS cparasitic c=30f
.ends leaf_clkgen
