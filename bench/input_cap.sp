LEAF input capacitance at VIN, in track and in hold, both ranges
.include ../ip/leaf.spice
.include rig.spice

.param clock=1 fast=1 level={vdd/2}
.csparam supply={vdd}

* CLK AND RANGE HELD
* CLK high holds the switch closed (track), CLK low open (hold). With CLK low the hold node keeps
* no charge in an operating point, so it settles wherever the switch's leakage puts it; the
* source sees it only through the open switch.
VCLK clkg 0 {clock*vdd}
VEN eng 0 {vdd}
VRANGE rangeg 0 {fast*vdd}
VGEN gen 0 dc {level} ac 1

.control
set num_threads=1
let top = supply - 0.1
let mid = supply/2

foreach mode 1 0
  if $mode = 1
    set range = fast
  else
    set range = slow
  end
  foreach state 1 0
    if $state = 1
      set phase = track
    else
      set phase = hold
    end
    foreach place 1 2 3
      if $place = 1
        set where = lo
        let at = 0.1
      end
      if $place = 2
        set where = mid
        let at = mid
      end
      if $place = 3
        set where = hi
        let at = top
      end
      alterparam fast=$mode
      alterparam clock=$state
      alterparam level=$&at
      reset

      op
      let phi_level = v(xdut.phi)
      let hold_level = v(xdut.hold)
      echo "phi_{$phase}_{$range}_{$where}_v = $&phi_level"
      echo "hold_{$phase}_{$range}_{$where}_v = $&hold_level"
      destroy all

      * VIN's admittance at 1 MHz, far below the switch's track pole
      ac lin 1 1meg 1meg
      let admittance = -i(VGEN)/v(vin)
      let cin_pf = imag(admittance)/(2*pi*real(frequency))*1e12
      echo "cin_{$phase}_{$range}_{$where}_pf = $&cin_pf"
      destroy all
    end
  end
end
.endc
.end
