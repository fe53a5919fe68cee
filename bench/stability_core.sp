LEAF amplifier core loop stability, double injection at OUT, fast range
* The drawn core's row reads the fast range's phase margin alone, so the slow range is not run.
.include loop.spice

.control
set ranges = ( 1 )
.include loop_gain.control
.endc
.end
