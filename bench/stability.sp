LEAF follower loop stability, double injection at OUT, both ranges
.include loop.spice

.control
set ranges = ( 1 0 )
.include loop_gain.control
.endc
.end
