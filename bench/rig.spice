* SUPPLIES
* IREF comes from its own supply, so VDD's current is the block's alone. The nodesets keep the
* ideal current source from pulling its pin far off while the bias cascode lines are still at
* zero during gmin and source stepping.
VDD vdd 0 {vdd}
VREFSUP refsup 0 {vdd}
IREF refsup iref 10u
.nodeset v(iref)=0.8 v(xdut.xbias.vcn)=1.2 v(xdut.xbias.vcp)={vdd-1.2}

* SOURCE IMPEDANCES
RCLK clkg clk 200
REN eng en 200
RRANGE rangeg range 200
RGEN gen vin 100

* DEVICE AND DAC LOAD
XDUT vdd 0 vin vout clk range en iref leaf
XLOAD vout 0 cap_cmim w=36.5u l=36.5u
