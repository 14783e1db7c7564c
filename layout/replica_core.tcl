# Layout of replica_core from the kit's device generators, written to build/layout/replica_core.gds

# Sizes that follow cells/replica_core.spice
set replica_cells 8
set mim_w 1.8
set mim_l 1.8
set precharge_w 1.26
set trip_n_w 0.42
set trip_p_w 3.36
set buffer1_n_w 2.1
set buffer1_p_w 1.68
set buffer2_n_w 1.08
set buffer2_p_w 4.3
set switch_w {0.84 1.68 3.36}
set lift_w 0.42

set out_dir build/layout

snap internal
drc off

# Drawing helpers, in um
proc u {value} {return [expr {round($value * 200)}]}

proc at {x1 y1 x2 y2} {box values [u $x1] [u $y1] [u $x2] [u $y2]}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {x y half} {at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc mcon {x y} {centred $x $y 0.085; sky130::mcon_draw}
proc via1 {x y} {centred $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {centred $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.16; sky130::via3_draw}

# Places a device by the centre of its gates, which the generator
# shifts off the cell's origin when it draws one gate contact only
proc place {cell x y} {
    global gate_centre
    set dx 0
    set dy 0
    if {[dict exists $gate_centre $cell]} {lassign [dict get $gate_centre $cell] dx dy}
    getcell $cell child $dx $dy parent [u $x] [u $y]
}

proc tag {text layer x y} {
    centred $x $y 0.005
    label $text c $layer
}

set gate_centre [dict create]
set extent [dict create]
proc device {name type params} {
    global gate_centre extent
    set here [cellname list self]
    cellname create $name
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    select top cell
    dict set extent $name [lmap value [box values] {expr {$value / 200.0}}]
    if {[regexp {_(n|p)fet_} $type -> kind]} {
        box values -100000 -100000 100000 100000
        select area ${kind}fet
        lassign [select bbox] x1 y1 x2 y2
        select clear
        dict set gate_centre $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    if {$here ne "" && $here ne "(UNNAMED)"} {load $here}
}

# Taps along a rail, with contacts every 0.5 um
proc rail {tap contact x1 y1 x2 y2 {metal 1}} {
    rect $tap $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        centred $x $yc 0.085
        paint $contact
        if {$metal} {mcon $x $yc}
    }
    if {$metal} {rect m1 $x1 $y1 $x2 $y2}
}

# Devices
set no_vias {viasrc 0 viadrn 0 viagate 0 guard 0}
device access sky130_fd_pr__nfet_01v8 {w 0.42 topc 0 botc 1 viasrc 0 viadrn 0 guard 0}
device pulldown sky130_fd_pr__nfet_01v8 [dict merge $no_vias {w 0.84 topc 0 botc 0}]
device pullup sky130_fd_pr__pfet_01v8 [dict merge $no_vias {w 0.42 topc 0 botc 0}]

proc nmos {w} {
    set name nmos_[string map {. p} $w]
    if {[cellname list exists $name] eq "0"} {
        device $name sky130_fd_pr__nfet_01v8 [list w $w topc 1 botc 0 guard 0]
    }
    return $name
}

proc pmos {w} {
    set name pmos_[string map {. p} $w]
    if {[cellname list exists $name] eq "0"} {
        device $name sky130_fd_pr__pfet_01v8 [list w $w topc 0 botc 1 guard 0]
    }
    return $name
}

device mim sky130_fd_pr__cap_mim_m3_1 [list w $mim_w l $mim_l]
lassign [dict get $extent mim] mim_left - mim_right mim_half_height
set mim_plate_x [expr {$mim_left + 0.2 + $mim_w / 2.0}]

# 6T cell, drawn with Q on the left and the access devices at the bottom,
# then placed turned a quarter clockwise, so that the bitlines cross its
# short side. The access devices stand below the pull-downs rather than
# beside them, because the generator draws each device on its own
# diffusion. Each cross-coupled gate takes its contact outside the storage
# node columns and reaches the far node in metal1. Both bitline contacts
# lie on one line across the turned cell, so BLB jogs in metal1 to a via
# beside the pull-downs, and the bitlines are drawn in the column.
set cell_w 2.32
set access_y 1.22
set wl_y [expr {$access_y - 0.485}]
set diff_y [expr {$access_y + 0.48}]
set row1_top [expr {$diff_y + 0.84}]
set band_b [expr {$row1_top + 0.25}]
set band_a [expr {$band_b + 0.37}]
set row2_y [expr {$band_a + 0.41}]
set cell_h [expr {$row2_y + 1.26}]
set bl_contact_x -0.44
set blb_contact_x 1.32
set blb_via_y [expr {$access_y + 0.6}]

cellname create bitcell_6t
load bitcell_6t
place access -0.22 $access_y
place access 1.1 $access_y
place pulldown 0.22 [expr {$diff_y + 0.42}]
place pulldown 0.66 [expr {$diff_y + 0.42}]
place pullup 0.22 [expr {$row2_y + 0.21}]
place pullup 0.66 [expr {$row2_y + 0.21}]

# storage nodes
rect li -0.085 $access_y 0.085 $row2_y
rect li 0.795 $access_y 0.965 $row2_y

# cross-coupled gates
rect poly 0.145 $row1_top 0.295 $row2_y
rect poly 0.585 $row1_top 0.735 $row2_y
foreach {gate pad band node} [list 0.22 -0.345 $band_a 0.88 0.66 1.225 $band_b 0] {
    set pad_y [expr {$band + 0.085}]
    rect poly [expr {$pad - 0.135}] [expr {$band - 0.08}] [expr {$pad + 0.135}] [expr {$band + 0.25}]
    rect poly [expr {min($pad, $gate)}] [expr {$pad_y - 0.075}] [expr {max($pad, $gate)}] [expr {$pad_y + 0.075}]
    rect pc [expr {$pad - 0.085}] $band [expr {$pad + 0.085}] [expr {$band + 0.17}]
    rect li [expr {$pad - 0.085}] [expr {$band - 0.08}] [expr {$pad + 0.085}] [expr {$band + 0.25}]
    mcon $pad $pad_y
    mcon $node $pad_y
    rect m1 [expr {min($pad, $node) - 0.145}] [expr {$pad_y - 0.115}] [expr {max($pad, $node) + 0.145}] [expr {$pad_y + 0.115}]
}

# supplies and taps
rect li 0.355 0.08 0.525 $diff_y
rect li 0.355 [expr {$row2_y + 0.42}] 0.525 [expr {$row2_y + 1.02}]
rail psd psc -0.66 0.08 1.54 0.41 0
rail nsd nsc -0.66 [expr {$row2_y + 0.69}] 1.54 [expr {$row2_y + 1.02}] 0
rect nwell -0.85 [expr {$row2_y - 0.18}] 1.73 [expr {$row2_y + 1.2}]

# wordline between the access gates, bitline contacts
rect m1 -0.365 [expr {$wl_y - 0.115}] 1.245 [expr {$wl_y + 0.115}]
mcon $bl_contact_x $access_y
via1 $bl_contact_x $access_y
mcon $blb_contact_x $access_y
rect m1 [expr {$blb_contact_x - 0.145}] $access_y [expr {$blb_contact_x + 0.145}] $blb_via_y
via1 $blb_contact_x $blb_via_y

# Replica column. A cell point (x, y) lands at (column_x + y, row_y - x)
# of the parent, where row_y steps by the cell width. RBL comes down at
# x = -0.44 onto the periphery's precharge and trip inverter.
cellname create replica_core
load replica_core
set column_x [expr {-0.44 - $access_y}]
set row0_y 1.75
proc turned {k x y} {
    global column_x row0_y cell_w
    return [list [expr {$column_x + $y}] [expr {$row0_y + $k * $cell_w - $x}]]
}
proc turned_rect {layer k x1 y1 x2 y2} {
    lassign [turned $k $x1 $y1] a b
    lassign [turned $k $x2 $y2] c d
    rect $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}
set rbl_x [expr {$column_x + $access_y}]
set vdd_bitline_x [expr {$column_x + $blb_via_y}]
set rwl_x [expr {$column_x + $wl_y}]
set column_bottom [expr {$row0_y - 1.54}]
set column_top [expr {$row0_y + ($replica_cells - 1) * $cell_w + 0.66}]
set vss_x1 -2.1
set vss_x2 -1.85

for {set k 0} {$k < $replica_cells} {incr k} {
    getcell bitcell_6t 90 child 0 0 parent [u $column_x] [u [expr {$row0_y + $k * $cell_w}]]
    # QB high through the BLB contact
    turned_rect li $k 0.88 [expr {$access_y - 0.1}] $blb_contact_x [expr {$access_y + 0.1}]
    lassign [turned $k $blb_contact_x $blb_via_y] - vdd_via_y
    via1 $vdd_bitline_x $vdd_via_y
    lassign [turned $k $bl_contact_x $access_y] - rbl_via_y
    via1 $rbl_x $rbl_via_y
    lassign [turned $k 0.44 $wl_y] - rwl_y
    via1 $rwl_x $rwl_y
    via2 $rwl_x $rwl_y
    if {$k == 0} {set rwl_bottom $rwl_y}
    lassign [turned $k 0.44 0.245] - tap_y
    rect li $vss_x1 [expr {$tap_y - 0.165}] [expr {$column_x + 0.41}] [expr {$tap_y + 0.165}]
    mcon [expr {($vss_x1 + $vss_x2) / 2.0}] $tap_y
    lassign [turned $k 0 [expr {$row1_top + 0.1}]] q_x q_y
    tag Q$k li $q_x $q_y
}
rect m3 [expr {$rwl_x - 0.15}] [expr {$rwl_bottom - 0.15}] [expr {$rwl_x + 0.15}] [expr {$rwl_y + 0.15}]
tag RWL m3 $rwl_x $rwl_bottom
rect m2 [expr {$rbl_x - 0.13}] 0 [expr {$rbl_x + 0.13}] [expr {$rbl_via_y + 0.13}]
rect m2 [expr {$vdd_bitline_x - 0.13}] 0 [expr {$vdd_bitline_x + 0.13}] [expr {$vdd_via_y + 0.13}]

# tap rails run the column's length, VDD's joins the periphery rail in metal1
rect psd [expr {$column_x + 0.08}] $column_bottom [expr {$column_x + 0.41}] $column_top
rect li [expr {$column_x + 0.08}] $column_bottom [expr {$column_x + 0.41}] $column_top
set nsd_x1 [expr {$column_x + $row2_y + 0.69}]
set nsd_x2 [expr {$column_x + $row2_y + 1.02}]
rect nsd $nsd_x1 $column_bottom $nsd_x2 $column_top
rect li $nsd_x1 $column_bottom $nsd_x2 $column_top
rect m1 $nsd_x1 -1.33 $nsd_x2 $column_top
for {set y [expr {$column_bottom + 0.3}]} {$y < $column_top - 0.2} {set y [expr {$y + 1.0}]} {
    mcon [expr {($nsd_x1 + $nsd_x2) / 2.0}] $y
}
# the pull-ups' own wells reach past the drawn well, so the strip covers them
rect nwell [expr {$column_x + $row2_y - 0.31}] -0.84 [expr {$column_x + $row2_y + 1.2}] $column_top

# Periphery rows below the column, PMOS over NMOS with a gate gap between
set max_p [tcl::mathfunc::max $precharge_w $trip_p_w $buffer1_p_w $buffer2_p_w $lift_w]
set max_n [tcl::mathfunc::max $trip_n_w $buffer1_n_w $buffer2_n_w {*}$switch_w]
set p_bottom [expr {-1.63 - $max_p}]
set n_top [expr {$p_bottom - 1.0}]
set vss_top [expr {$n_top - $max_n - 0.3}]
set vss_bottom [expr {$vss_top - 0.33}]
set right_edge 13.0
set n_pad [expr {$n_top + 0.275}]
set p_pad [expr {$p_bottom - 0.32}]

rail nsd nsc -1.7 -1.33 $right_edge -1.02
rail psd psc $vss_x1 $vss_bottom $right_edge $vss_top
rect nwell -1.9 [expr {$p_bottom - 0.55}] [expr {$right_edge + 0.2}] -0.84
tag VDD m1 0 -1.175
tag VSS m1 0 [expr {($vss_bottom + $vss_top) / 2.0}]
rect m1 $vss_x1 $vss_bottom $vss_x2 $column_top

proc p_device {x w {source_up 1}} {
    global p_bottom
    place [pmos $w] $x [expr {$p_bottom + $w / 2.0}]
    if {$source_up} {
        rect m1 [expr {$x - 0.335}] [expr {$p_bottom + $w - 0.01}] [expr {$x - 0.105}] -1.02
    }
}

proc n_device {x w {source_down 1}} {
    global n_top vss_top
    place [nmos $w] $x [expr {$n_top - $w / 2.0}]
    if {$source_down} {
        rect m1 [expr {$x - 0.335}] $vss_top [expr {$x - 0.105}] [expr {$n_top - $w + 0.01}]
    }
}

# N and P gates joined across the gap
proc gate_line {x} {
    global n_top p_bottom
    rect poly [expr {$x - 0.165}] [expr {$n_top + 0.11}] [expr {$x + 0.165}] [expr {$p_bottom - 0.155}]
    rect m1 [expr {$x - 0.145}] [expr {$n_top + 0.16}] [expr {$x + 0.145}] [expr {$p_bottom - 0.205}]
}

# an inverter slice at gate x, input from the left at in_x, output in metal2 at x + 0.22
proc inverter {x n_w p_w in_x} {
    global n_top p_bottom n_pad
    p_device $x $p_w
    n_device $x $n_w
    gate_line $x
    rect m1 [expr {$x - 0.7}] [expr {$n_pad - 0.13}] $x [expr {$n_pad + 0.13}]
    via1 [expr {$x - 0.55}] $n_pad
    rect m2 [expr {$in_x - 0.13}] [expr {$n_pad - 0.13}] [expr {$x - 0.42}] [expr {$n_pad + 0.13}]
    set out_x [expr {$x + 0.22}]
    set n_mid [expr {$n_top - $n_w / 2.0}]
    set p_mid [expr {$p_bottom + $p_w / 2.0}]
    via1 $out_x $n_mid
    via1 $out_x $p_mid
    rect m2 [expr {$out_x - 0.13}] $n_mid [expr {$out_x + 0.13}] $p_mid
    return $out_x
}

# PRE_N in metal3 along the gap, dropped onto a gate pad through a tab to its left
proc pre_n_drop {gate_x} {
    global p_pad
    rect m1 [expr {$gate_x - 0.7}] [expr {$p_pad - 0.115}] [expr {$gate_x + 0.145}] [expr {$p_pad + 0.115}]
    via1 [expr {$gate_x - 0.55}] $p_pad
    via2 [expr {$gate_x - 0.55}] $p_pad
}

# RBL precharge, its drain on the column's RBL line
set precharge_x [expr {$rbl_x - 0.22}]
p_device $precharge_x $precharge_w
via1 $rbl_x [expr {$p_bottom + $precharge_w / 2.0}]
pre_n_drop $precharge_x
rect m2 [expr {$rbl_x - 0.13}] [expr {$n_pad - 0.13}] [expr {$rbl_x + 0.13}] 0
rect m2 [expr {$vdd_bitline_x - 0.13}] -1.33 [expr {$vdd_bitline_x + 0.13}] 0
via1 $vdd_bitline_x -1.175
tag RBL m2 $rbl_x -0.2

# skewed inverter and SAE buffer
set rbl_trip [inverter 1.6 $trip_n_w $trip_p_w $rbl_x]
set sae_n [inverter 3.4 $buffer1_n_w $buffer1_p_w $rbl_trip]
set sae [inverter 5.2 $buffer2_n_w $buffer2_p_w $sae_n]
tag SAE m2 $sae [expr {$n_top - $buffer2_n_w / 2.0}]

# trim switches and plate lifts, PRE_N on the left lift and TRIMi on the right
set trim_x {7.4 9.6 11.8}
set plate_x {}
for {set i 0} {$i < 3} {incr i} {
    set x [lindex $trim_x $i]
    set w [lindex $switch_w $i]
    set lift_a [expr {$x - 0.5}]
    set lift_b [expr {$x + 0.5}]
    set lift_mid [expr {$p_bottom + $lift_w / 2.0}]
    p_device $lift_a $lift_w
    p_device $lift_b $lift_w 0
    rect m1 [expr {$lift_a + 0.105}] [expr {$lift_mid - 0.1}] [expr {$lift_b - 0.105}] [expr {$lift_mid + 0.1}]
    pre_n_drop $lift_a
    n_device $lift_b $w
    gate_line $lift_b
    tag TRIM$i m1 $lift_b [expr {$n_top + 0.5}]
    set b_x [expr {$lift_b + 0.22}]
    via1 $b_x [expr {$n_top - $w / 2.0}]
    via1 $b_x $lift_mid
    lappend plate_x $b_x
}
rect m3 [expr {$precharge_x - 0.7}] [expr {$p_pad - 0.15}] [expr {[lindex $trim_x 2] - 0.9}] [expr {$p_pad + 0.15}]
tag PRE_N m3 [expr {$precharge_x - 0.55}] $p_pad

# Trim loads, one column of units in the order below, so that each load's
# centroid is the centre unit and every unit has a neighbour above and below.
# The generator joins the top plates. The end units are dummies with both
# plates on RBL.
set mim_order {dummy 2 1 2 0 2 1 2 dummy}
set mim_units [llength $mim_order]
device trim_loads sky130_fd_pr__cap_mim_m3_1 [list w $mim_w l $mim_l nx 1 ny $mim_units tconnect 1 bconnect 0]
set mim_pitch [expr {2 * $mim_half_height + 1.2}]
set mim_x 4.85
set mim_y0 [expr {$mim_half_height + 1.4}]
place trim_loads $mim_x [expr {$mim_y0 + ($mim_units - 1) * $mim_pitch / 2.0}]
set plate_top [dict create]
set strip_x [expr {$mim_x + $mim_plate_x}]
set strip_x1 [expr {$strip_x - 0.26}]
set pad_x2 [expr {$mim_x + $mim_right - 0.06}]
for {set j 0} {$j < $mim_units} {incr j} {
    set y [expr {$mim_y0 + $j * $mim_pitch}]
    set load [lindex $mim_order $j]
    if {$load eq "dummy"} {
        set side [expr {$j == 0 ? -1 : 1}]
        set near [expr {$y + $side * ($mim_half_height - 0.09)}]
        set far [expr {$y + $side * ($mim_half_height + 0.4)}]
        rect m4 $strip_x1 [expr {min($near, $far)}] $pad_x2 [expr {max($near, $far)}]
    } else {
        set x [lindex $plate_x $load]
        rect m3 [expr {$mim_x + $mim_right - 0.05}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via2 $x $y
        dict set plate_top $load $y
    }
}
rect m4 $strip_x1 -0.75 [expr {$strip_x + 0.26}] [expr {$mim_y0 - $mim_pitch / 2.0 + 0.1}]
via3 $strip_x -0.55
rect m3 [expr {$rbl_x - 0.15}] -0.7 [expr {$strip_x + 0.2}] -0.4
via2 $rbl_x -0.55
for {set i 0} {$i < 3} {incr i} {
    set x [lindex $plate_x $i]
    rect m2 [expr {$x - 0.13}] [expr {$n_top - [lindex $switch_w $i] / 2.0}] [expr {$x + 0.13}] [dict get $plate_top $i]
}

select top cell
puts "replica_core bbox um: [lmap v [box values] {expr {$v / 200.0}}]"
puts "bitcell pitch um: $cell_h along the wordline x $cell_w along the bitline"
file mkdir $out_dir
gds write $out_dir/replica_core.gds
quit -noprompt
