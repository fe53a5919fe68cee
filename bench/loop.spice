* LOOP RIG of the stability benches: the bias and the amplifier core as a follower, with the DAC
* load and Middlebrook's two injection sources at OUT, both off until the control block sets one.
.include ../ip/leaf_bias.spice

.param fast=1
.csparam supply={vdd}

VDD vdd 0 {vdd}
.include iref.spice
VEN en 0 {vdd}
VRANGE range 0 {fast*vdd}
VIN inp 0 {vdd/2}

XBIAS vdd 0 iref en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_bias
XAMP vdd 0 inp inn out en range bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 leaf_amp
XLOAD out 0 cap_cmim w=36.5u l=36.5u

* OPERATING POINTS
* Each AC analysis finds its own operating point. At the levels tried (0.1, 1.65, 2.05 and 3.2 V,
* extracted core, tt) the direct Newton iteration failed and dynamic gmin stepping found it;
* noopiter skips that attempt, about a sixth of the iterations. KLU factors the matrix faster than
* the default sparse solver: at tt the bench ran in 12 % less time with every level's unity-gain
* frequency the same to 2 parts per million and its phase margin to 0.0001 degrees.
.options noopiter klu

* INJECTION AT OUT
* The loop stays closed at DC, so OUT carries both the DAC load and the INN gates.
VINJ inn out dc 0 ac 0
IINJ 0 out dc 0 ac 0
