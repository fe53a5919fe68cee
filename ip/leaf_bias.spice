.subckt leaf_bias VDD VSS IREF EN RANGE BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4

* CONTROL INVERTERS
XMENN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.6u $ gate rating, x1 of inverter_delay
XMENP ENB EN VDD VDD sg13_hv_pmos w=2.5u l=0.5u $ gate rating, x1 of inverter_delay
XMRGN RANGEB RANGE VSS VSS sg13_hv_nmos w=1u l=0.6u $ gate rating, x1 of inverter_delay
XMRGP RANGEB RANGE VDD VDD sg13_hv_pmos w=2.5u l=0.5u $ gate rating, x1 of inverter_delay

* MASTER
* The reference side is cascoded like the outputs, so both see the same drain voltage. Every
* finger runs at 0.625 uA in both ranges, and RANGE only turns the seven-finger branch on or off.
XMREF REFD IREF VSS VSS sg13_hv_nmos w=16u l=2u ng=16 $ 10 uA in 1u/2u fingers, gm/ID 10 at 0.63 uA/um, pin 0.74 V (hv_nmos_tt)
XMREFC IREF VCN REFD VSS sg13_hv_nmos w=10u l=1u ng=16 $ 1 uA/um like every NMOS cascode, gm/ID 11 (hv_nmos_tt)
XMSLOW SLOWD IREF VSS VSS sg13_hv_nmos w=1u l=2u $ one finger, 0.625 uA
XMSLOWC PG VCN SLOWD VSS sg13_hv_nmos w=0.625u l=1u $ cascode, 1 uA/um
XMFAST FASTD IREF VSS VSS sg13_hv_nmos w=7u l=2u ng=7 $ seven fingers, 4.375 uA in the fast range
XMFASTC PG VCR FASTD VSS sg13_hv_nmos w=4.375u l=1u ng=7 $ cascode, 1 uA/um

* RANGE SWITCH
XMRPASS VCR RANGE VCN VSS sg13_hv_nmos w=1u l=0.6u $ gate rating, passes about 1 V with 3 V of drive
XMROFF VCR RANGEB VSS VSS sg13_hv_nmos w=1u l=0.6u $ gate rating

* CASCODE BIAS
* Fixed current from the master, so these lines do not depend on the range and start on their own.
XMCBSINK VCP IREF VSS VSS sg13_hv_nmos w=2u l=2u ng=2 $ two master fingers, 1.25 uA
XMCBP VCP VCP VDD VDD sg13_hv_pmos w=1.2u l=2u $ 1 uA/um, VDD-VCP = VSG of PMOS cascode + 0.3 V (hv_pmos_tt L=2)
XMCBP2 VCN VCP VDD VDD sg13_hv_pmos w=2.4u l=2u ng=2 $ twice XMCBP, 2.5 uA
XMCBN VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=2u $ 5 uA/um, VCN = VGS of NMOS cascode + 0.25 V (hv_nmos_tt L=2)

* PMOS LINE
XMPREF PGS PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ 5 uA, gm/ID 8.5 at 0.63 uA/um (hv_pmos_tt L=1), small gate load for wake-up
XMPREFC PG VCP PGS VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ cascode, gm/ID 11 at 0.63 uA/um (hv_pmos_tt L=0.5)

* NMOS LINE
XMPNG NGFS PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ copy of XMPREF
XMPNGC NG VCP NGFS VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ copy of XMPREFC
XMNREF NGS NG VSS VSS sg13_hv_nmos w=8u l=2u ng=8 $ 5 uA, master fingers, 16 um2 for about 1.8 % sigma
XMNREFC NG VCN NGS VSS sg13_hv_nmos w=5u l=1u ng=8 $ cascode, 1 uA/um, L=1 keeps the rise at VDD near 2 %

* SINKS
XMBP1 BP1S NG VSS VSS sg13_hv_nmos w=8u l=2u ng=8 $ copy of XMNREF
XMBP1C BP1 VCN BP1S VSS sg13_hv_nmos w=5u l=1u ng=8 $ copy of XMNREFC
XMBP2 BP2S NG VSS VSS sg13_hv_nmos w=8u l=2u ng=8 $ copy of XMNREF
XMBP2C BP2 VCN BP2S VSS sg13_hv_nmos w=5u l=1u ng=8 $ copy of XMNREFC
XMBP3 BP3S NG VSS VSS sg13_hv_nmos w=32u l=2u ng=32 $ four copies of XMNREF, 20 uA: the cascode gate line recovers in ns from the folding nodes' kick
XMBP3C BP3 VCN BP3S VSS sg13_hv_nmos w=20u l=1u ng=32 $ four copies of XMNREFC
XMBP4 BP4S NG VSS VSS sg13_hv_nmos w=8u l=2u ng=8 $ copy of XMNREF
XMBP4C BP4 VCN BP4S VSS sg13_hv_nmos w=5u l=1u ng=8 $ copy of XMNREFC

* SOURCES
XMBN1 BN1S PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ copy of XMPREF
XMBN1C BN1 VCP BN1S VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ copy of XMPREFC
XMBN2 BN2S PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ copy of XMPREF
XMBN2C BN2 VCP BN2S VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ copy of XMPREFC
XMBN3 BN3S PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ copy of XMPREF
XMBN3C BN3 VCP BN3S VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ copy of XMPREFC
XMBN4 BN4S PG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 $ copy of XMPREF
XMBN4C BN4 VCP BN4S VDD sg13_hv_pmos w=8u l=0.5u ng=2 $ copy of XMPREFC

* POWER-DOWN
* IREF is shorted to VSS rather than opened, so the reference current keeps a path.
XMPDREF IREF ENB VSS VSS sg13_hv_nmos w=2u l=0.6u $ gate rating, carries the 10 uA of IREF
XMPDVCN VCN ENB VSS VSS sg13_hv_nmos w=1u l=0.6u $ gate rating
XMPDNG NG ENB VSS VSS sg13_hv_nmos w=1u l=0.6u $ gate rating
XMPDVCP VCP EN VDD VDD sg13_hv_pmos w=1u l=0.5u $ gate rating
XMPDPG PG EN VDD VDD sg13_hv_pmos w=1u l=0.5u $ gate rating

* WIRING
XCIREF IREF VSS cparasitic c=5f
XCVCN VCN VSS cparasitic c=5f
XCVCR VCR VSS cparasitic c=5f
XCVCP VCP VSS cparasitic c=5f
XCPG PG VSS cparasitic c=5f
XCNG NG VSS cparasitic c=5f
XCENB ENB VSS cparasitic c=5f
XCRANGEB RANGEB VSS cparasitic c=5f

.ends leaf_bias
