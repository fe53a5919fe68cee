* SUPPLY
* IREF comes from its own supply, so VDD's current is the block's alone.
VDD vdd 0 {vdd}
.include iref.spice

* SOURCE IMPEDANCES
* VIN's generator resistance is a parameter, so that signoff sim --at rsrc=... can sweep it.
.param rsrc=100
RCLK clkg clk 200
REN eng en 200
RRANGE rangeg range 200
RGEN gen vin {rsrc}

* DEVICE AND DAC LOAD
XDUT vdd 0 vin vout clk range en iref leaf
XLOAD vout 0 cap_cmim w=36.5u l=36.5u

* LATCH IN TRACK
* Every bench starts with CLK and EN high. The non-overlap latch is then in track, and these
* guesses keep Newton's first iterations from the undecided state.
.nodeset v(xdut.xclk.a)={vdd} v(xdut.xclk.b)=0 v(xdut.phi)={vdd} v(xdut.phib)=0
+ v(xdut.dum)=0 v(xdut.dumb)={vdd}

* SOLVER
* KLU factors the circuit's matrix faster than the default sparse solver: the function bench at tt
* ran in 9 % less time with the same held error to 0.1 uV. No deck that includes this rig runs
* .noise, which KLU breaks.
.options klu
