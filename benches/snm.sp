Read static noise margin of bitcell, butterfly with the wordline and both bitlines at vdd

* Each copy has one storage node forced by the sweep, which breaks its loop, and
* the other node gives the half-cell's transfer curve under read
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vsweep sweep 0 0

* Q from QB
xleft bl blb wl q_left qb_left vdd 0 bitcell
vforce_left qb_left sweep 0

* QB from Q
xright bl blb wl q_right qb_right vdd 0 bitcell
vforce_right q_right sweep 0

.dc vsweep 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.txt v(q_left) v(qb_right)
rusage all
.endc

.end
