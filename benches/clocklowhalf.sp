tapcoiltune clock stopped low for 6 periods while enabled, at half the maximum step

.param stop_high=0
* last falling edge before the stop
.param tlast='0.75/freq'
.param tafter=360u
.param tmax=5n

.include lib/clockloss_body.spice

.end
