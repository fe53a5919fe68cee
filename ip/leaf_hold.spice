.subckt leaf_hold HOLD VSS
XC HOLD VSS cap_cmim w=31.6u l=31.6u $ 1.50 pF at 1.5 fF/um^2 plus fringe
XW HOLD VSS cparasitic c=30f $ hold node wiring
.ends leaf_hold
