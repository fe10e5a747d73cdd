# model pull-in at the end of a tuning table

The first estimate of the longest pull-in of a reachable target put the target just inside the end of an end band's table. The model holds a band's frequency flat past the table's ends at 0.4 and 1.4 V, so a loop that overshoots there has no gain until vctrl comes back, and the pull-in grew without bound as the target neared the table's end (878 cycles 0.5 MHz inside band 0 at tt and over 6,000 cycles 0.1 MHz inside with vctrl unclipped). That is the table's edge, not the loop. The model's Loop now takes extrapolate, which continues each band's end slopes past the table, and the longest pull-in is taken with it for lock points 1 mV inside lock_detect's window (274 cycles). The logic bench keeps the flat table and puts its end-band targets 2 MHz inside and outside the table's end, where the pull-in is at most 221 cycles.
