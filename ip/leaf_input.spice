.subckt leaf_input VDD VSS INP INN X1 X2 Y1 Y2 BN BP EN ENB RANGE RANGEB

* NMOS INPUT PAIR AND STEERING PAIR
XMN1 X1 INP TN VSS sg13_hv_nmos w=14.4u l=1.8u ng=2 $ W/L 8: gm at the full tail within 5 % of XMP1's; 26 um^2 and short L for the hold-node kick
XMN2 X2 INN TN VSS sg13_hv_nmos w=14.4u l=1.8u ng=2 $ matches XMN1
XMN3 VDD REF TN VSS sg13_hv_nmos w=43.2u l=1.8u ng=6 $ three times XMN1, dumps 3*Io at mid-supply
XMN4 VDD REF TN VSS sg13_hv_nmos w=43.2u l=1.8u ng=6 $ matches XMN3
XMN5 TN BN VSS VSS sg13_hv_nmos w=36u l=2u ng=4 $ tail 4*Io = 180 uA, 36 times XMN6
XMN6 BN BN VSS VSS sg13_hv_nmos w=1u l=2u $ takes BN, 5 uA

* PMOS INPUT PAIR AND STEERING PAIR
XMP1 Y1 INP TP VDD sg13_hv_pmos w=25.6u l=0.8u ng=4 $ W/L 32 for XMN1's gm; the slow kick goes as L^2, and L below 0.8 um costs offset from the length spread
XMP2 Y2 INN TP VDD sg13_hv_pmos w=25.6u l=0.8u ng=4 $ matches XMP1
XMP3 VSS REF TP VDD sg13_hv_pmos w=76.8u l=0.8u ng=12 $ three times XMP1
XMP4 VSS REF TP VDD sg13_hv_pmos w=76.8u l=0.8u ng=12 $ matches XMP3
XMP5 TP BP VDD VDD sg13_hv_pmos w=72u l=2u ng=8 $ tail 4*Io, 36 times XMP6
XMP6 BP BP VDD VDD sg13_hv_pmos w=2u l=2u $ takes BP, 5 uA

* STEERING REFERENCE AT MID-SUPPLY
XR1 VDD REF VSS rhigh w=0.5u l=14u $ 41 kohm, 40 uA: REF recovers in ns when the steering gates kick it
XR2 REF RB VSS rhigh w=0.5u l=14u $ matches XR1
XMR RB EN VSS VSS sg13_hv_nmos w=2u l=0.6u $ opens the divider in power-down
* A step moves TN and TP by up to 0.7 V and kicks REF through the steering gates (about 2.5 pF)
* by 0.2 to 0.3 V. In the fast range REF must be back within a few mV 50 ns later, so a second
* divider (10 kohm Thevenin, tau near 25 ns) is switched in; the slow range has 400 ns and keeps
* the 41 kohm one alone.
XMRT RT RANGEB VDD VDD sg13_hv_pmos w=16u l=0.5u $ fast range only, 0.1 kohm against 11 kohm
XR3 RT REF VSS rhigh w=1u l=7.5u $ 11 kohm, 150 uA in the fast range
XR4 REF RF VSS rhigh w=1u l=7.5u $ matches XR3
XMRF RF RANGE RS VSS sg13_hv_nmos w=8u l=0.6u $ fast range only
XMRE RS EN VSS VSS sg13_hv_nmos w=8u l=0.6u $ open in power-down

* POWER-DOWN CLAMPS
XMC1 BN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMC2 BP EN VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends leaf_input
