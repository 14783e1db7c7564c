Bitcell read current, one mismatch sample
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl q qb vdd 0 bitcell
* the cell holds 0 on the BL side
.nodeset v(q)=0 v(qb)={vdd}
.control
op
let read_ua = -1e6 * i(vbl)
echo "read_ua = $&read_ua"
rusage all
.endc
.end
