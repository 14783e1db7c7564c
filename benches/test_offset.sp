Test column sense amplifier input offset, one mismatch sample
.param vd=0 drop=0.05
vdd vdd 0 {vdd}

* bitlines near VDD, then left floating on their own load before SAE rises
* Release them through the bench's own ideal switches, because a transistor switch
* would add its charge injection and its mismatch to the figure.
vbl bl_source 0 {vdd - drop + vd/2}
vblb blb_source 0 {vdd - drop - vd/2}
vhold hold 0 pwl(0 1 0.2n 1 0.22n 0)
sbl bl_source bl hold 0 bitline_switch
sblb blb_source blb hold 0 bitline_switch
.model bitline_switch sw vt=0.5 vh=0 ron=100 roff=1e12
cbl bl 0 25f
cblb blb 0 25f

* SAE buffer, loaded by the seven other amplifiers and the wire
vstart start 0 pwl(0 0 0.3n 0 0.38n {vdd})
xm1 sae_n start 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 sae_n start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 sae sae_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
csae sae 0 45f

xsense bl blb sae vdd out outb vdd 0 test_sense_amp
xlatch out outb dout vdd 0 output_latch
cdout dout 0 10f

* Bisect the differential input (BL minus BLB) from -600 to +100 mV in twelve steps (0.2 mV).
* The mismatch draw is kept across alterparam and reset, so every step sees one die.
.control
save out outb bl blb
set low = -0.6
set high = 0.1
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vd = $middle
  reset
  tran 5p 1.2n
  let last = length(time) - 1
  * larger bitline drop after SAE
  let drop_bl = 1000 * (v(bl)[0] - vecmin(v(bl)))
  let drop_blb = 1000 * (v(blb)[0] - vecmin(v(blb)))
  let kick = drop_bl
  if drop_blb > drop_bl
    let kick = drop_blb
  end
  if v(out)[last] > v(outb)[last]
    set high = $middle
  else
    set low = $middle
  end
  set kick = "$&kick"
  destroy all
end
let offset = 1000 * ($low + $high) / 2
echo "offset_mv = $&offset"
echo "bitline_drop_mv = $kick"
rusage all
.endc
.end
