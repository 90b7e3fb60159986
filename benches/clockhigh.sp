tapcoiltune clock stopped high for 6 periods while enabled, then running again

.param stop_high=1
* last rising edge before the stop
.param tlast='0.25/freq'
.param tafter=360u
.param tmax=10n

.include lib/clockloss_body.spice

.end
