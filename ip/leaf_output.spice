.subckt leaf_output VDD VSS X1 X2 Y1 Y2 OUT RANGE RANGEB EN ENB BPS BPC BPA BNC BNA BNF

* TOP CURRENT SOURCES AND CASCODES
XM5 X1 BPS VDD VDD sg13_hv_pmos w=240u l=2u ng=24 $ leg 200 uA above the 180 uA tail; wide for 0.29 V VDSAT, so XM7 stays saturated at ff_hot
XM6 X2 BPS VDD VDD sg13_hv_pmos w=240u l=2u ng=24 $ matches XM5
XM5D BPS BPS VDD VDD sg13_hv_pmos w=6u l=2u $ 1/40 of XM5
XM7 A BPC X1 VDD sg13_hv_pmos w=160u l=0.5u ng=16 $ cascode, wide for headroom under XMPO's 0.63 V VSG at ff_hot
XM8 C BPC X2 VDD sg13_hv_pmos w=160u l=0.5u ng=16 $ matches XM7
XMCP BPC BPC VDD VDD sg13_hv_pmos w=9u l=2.8u ng=4 $ 20 uA, one VSG of XM7 plus 0.4 V below VDD; gm 4x for the line's recovery

* BOTTOM MIRROR AND CASCODES
XM11 Y1 D VSS VSS sg13_hv_nmos w=100u l=2.5u ng=10 $ 200 to 290 uA; area for the offset in the PMOS region, L held down by the pole at D
XM12 Y2 D VSS VSS sg13_hv_nmos w=100u l=2.5u ng=10 $ matches XM11
XM9 B BNC Y1 VSS sg13_hv_nmos w=80u l=0.5u ng=8 $ cascode, wide for headroom under XMNO's VGS
XM10 D BNC Y2 VSS sg13_hv_nmos w=80u l=0.5u ng=8 $ matches XM9
XMCN BNC BNC VSS VSS sg13_hv_nmos w=1u l=4u $ one VGS of XM9 plus 0.4 V

* CLASS-AB CONTROL
XM19 B BPA A VDD sg13_hv_pmos w=20u l=0.5u ng=2 $ overdrive 1.2 times XMPO's sets the quarter-current floor
XM20 A BNA B VSS sg13_hv_nmos w=10u l=0.6u ng=2 $ same role for XMNO
XM21 D BPA C VDD sg13_hv_pmos w=20u l=0.5u ng=2 $ floating source, matches XM19
XM22 C BNF D VSS sg13_hv_nmos w=10u l=0.6u ng=2 $ matches XM20, gate from its own stack since D sits one VGS of XM12 up
XM25 P1 P1 VDD VDD sg13_hv_pmos w=4u l=0.5u $ XMPO at 1/50
XM26 BPA BPA P1 VDD sg13_hv_pmos w=1.1u l=0.5u $ XM19 at 1/18
XM27 N1 N1 VSS VSS sg13_hv_nmos w=1.33u l=0.6u $ XMNO at 1/53
XM28 BNA BNA N1 VSS sg13_hv_nmos w=0.55u l=0.6u $ XM20 at 1/18
XM29 N2 N2 VSS VSS sg13_hv_nmos w=2.5u l=2.5u $ XM12 at 1/40
XM30 BNF BNF N2 VSS sg13_hv_nmos w=0.55u l=0.6u $ XM22 at 1/18

* OUTPUT PAIR
XMPO OUT A VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20 $ 150 uA quiescent, gm sets the output pole
XMNO OUT B VSS VSS sg13_hv_nmos w=70u l=0.6u ng=7 $ 150 uA quiescent

* MILLER CAPACITORS
XCM1 OUT R1 cap_cmim w=17.7u l=17.7u $ 0.47 pF, cascoded: about 50 MHz of loop at mid-supply with the pairs' 0.35 mS
XCM2 OUT R2 cap_cmim w=17.7u l=17.7u $ matches XCM1
XRC1 R1 X1 VSS rppd w=0.5u l=3.6u $ about 1.9 kohm, damps the pole pair at the cascode node; the zero stays out of the loop at ss_cold
XRC2 R2 Y1 VSS rppd w=0.5u l=3.6u $ matches XRC1
XCM3 OUT M1 cap_cmim w=11.4u l=11.4u $ second pair, slow range only
XCM4 OUT M2 cap_cmim w=11.4u l=11.4u
* The range switches sit on the cascode side, so in the fast range the idle capacitors hang on OUT
* and not on X1 and Y1.
XMS1 M1 RANGEB X1 VSS sg13_hv_nmos w=4u l=0.6u $ transmission gate, closed in the slow range
XMS2 M1 RANGE X1 VDD sg13_hv_pmos w=8u l=0.5u
XMS3 M2 RANGEB Y1 VSS sg13_hv_nmos w=4u l=0.6u
XMS4 M2 RANGE Y1 VDD sg13_hv_pmos w=8u l=0.5u
XMS5 M1 RANGEB VDD VDD sg13_hv_pmos w=1u l=0.5u $ parks the idle middle node at a rail
XMS6 M2 RANGE VSS VSS sg13_hv_nmos w=1u l=0.6u

* POWER-DOWN CLAMPS
XMD1 A EN VDD VDD sg13_hv_pmos w=2u l=0.5u $ output PMOS off
XMD2 B ENB VSS VSS sg13_hv_nmos w=2u l=0.6u $ output NMOS off
XMD3 BPS EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD4 BPC EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD5 BPA EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD6 BNC ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMD7 BNA ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMD9 BNF ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMD8 D ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends leaf_output
