# sram_core layout: 16 x 16 cells, footer and clamp, drawn in Magic
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sram_core.tcl
# Writes build/layout/sram_core.gds. All lengths are in um.

# device sizes
set pg_w 0.42
set pg_l 0.15
set pd_w 0.64
set pd_l 0.15
set pu_w 0.42
set pu_l 0.35
set footer_w 12.0
set footer_fingers 5
set footer_l 0.15
set clamp_w 0.42
set clamp_l 0.15

set rows 16
set columns 16
set out_dir build/layout

# drawing helpers
proc um {value} {
    return [format "%.3fum" $value]
}

# Paint a rectangle; in a mirrored cell x is mirrored about the cell's vertical centre line.
set mirror 0
proc rect {layer x0 y0 x1 y1} {
    global mirror cell_w
    if {$mirror} {
        lassign [list [expr {$cell_w - $x1}] [expr {$cell_w - $x0}]] x0 x1
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint a rectangle and its image under a half turn about the cell centre.
proc pair {layer x0 y0 x1 y1} {
    global cell_w cell_h
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$cell_w - $x1}] [expr {$cell_h - $y1}] [expr {$cell_w - $x0}] [expr {$cell_h - $y0}]
}

proc to_um {values} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

proc layer_bbox {layers} {
    select top cell
    select clear
    select area $layers
    set bbox [to_um [select bbox]]
    select clear
    return $bbox
}

# Draw one device into a cell of its own and note where its parts are, relative to the
# lower left corner of its diffusion: bbox, diff, gate contact and both diffusion contacts.
proc device {name model w l {gate_contact 1}} {
    global geometry
    load $name
    box values 0 0 0 0
    set params [sky130::${model}_defaults]
    foreach {key value} [list w $w l $l guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc $gate_contact] {
        dict set params $key $value
    }
    sky130::${model}_draw $params
    select top cell
    set bbox [to_um [box values]]
    set diff [layer_bbox "ndiff,pdiff"]
    set contacts [layer_bbox "ndiffc,pdiffc"]
    set gate [layer_bbox "polycont"]
    lassign $diff x0 y0
    set shifted {}
    foreach box_um [list $bbox $diff $contacts $gate] {
        lassign $box_um a b c d
        lappend shifted [list [expr {$a - $x0}] [expr {$b - $y0}] [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    dict set geometry $name [dict create bbox [lindex $shifted 0] diff [lindex $shifted 1] \
        contacts [lindex $shifted 2] gate [lindex $shifted 3]]
}

proc part {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

# Place a device cell with its diffusion's lower left corner at x, y; rotated places its
# image under the cell's half turn instead.
proc place {name x y {rotated 0}} {
    global cell_w cell_h mirror
    lassign [part $name bbox] bx0 by0 bx1 by1
    if {$mirror} {
        lassign [part $name diff] - - dx
        set x [expr {$cell_w - $x - $dx}]
    }
    if {$rotated} {
        set px [um [expr {$cell_w - $x - $bx1}]]
        set py [um [expr {$cell_h - $y - $by1}]]
        box values $px $py $px $py
        set instance [getcell $name 180]
    } else {
        set px [um [expr {$x + $bx0}]]
        set py [um [expr {$y + $by0}]]
        box values $px $py $px $py
        set instance [getcell $name]
    }
    flatten -doinplace $instance
}

proc place_pair {name x y} {
    place $name $x $y 0
    place $name $x $y 1
}

# device cells
device sram_pu sky130_fd_pr__pfet_01v8_hvt $pu_w $pu_l 0
device sram_foot sky130_fd_pr__nfet_01v8 $footer_w $footer_l
device sram_clamp sky130_fd_pr__nfet_01v8 $clamp_w $clamp_l

# Cell floorplan. Each half's access device and pull-down share one horizontal n-diffusion
# strip: VSSV end, pull-down gate, storage node, access gate, bit-line end. The VSSV end
# lies on the cell's side and is shared with the neighbouring column, which is drawn
# mirrored. The pull-down's gate runs down and across in poly to the pull-up's gate in
# the n-well. The right half is the left half turned 180 degrees about the cell centre.
set cell_w 4.83
set cell_h 3.37
set edge 0.30
set end_len 0.29
set node_len 0.33
set strip_y 1.15
set run_y0 0.88
set run_y1 1.03
set q_y0 0.44
set q_y1 0.67
set pu_x 1.63
set pu_y 1.13
set well_x0 [expr {$pu_x - 0.18}]
set vdd_x [expr {$cell_w / 2.0}]
set tap_x 0.55
set ptap_top 0.47
set contact_x 1.31
set stack_x 1.65
set spine_x0 [expr {$stack_x - 0.30}]

# strip positions along x: VSSV contact centred on the cell's side
set pd_x0 [expr {$end_len / 2.0}]
set pd_x1 [expr {$pd_x0 + $pd_l}]
set pg_x0 [expr {$pd_x1 + $node_len}]
set pg_x1 [expr {$pg_x0 + $pg_l}]
set strip_x1 [expr {$pg_x1 + $end_len}]
set bl_c [expr {$pg_x1 + $end_len / 2.0}]
set node_x [expr {($pd_x1 + $pg_x0) / 2.0}]

# The storage node keeps the pull-down's width for 0.25 um past its gate (poly.7), then
# narrows to the access device's width 0.075 um short of the access gate's end cap.
set step_x [expr {$pd_x1 + 0.25}]
set strip_top [expr {$strip_y + $pd_w}]
set pg_y0 [expr {$strip_top - $pg_w}]
set contact_y [expr {($pg_y0 + $strip_top) / 2.0}]
set vssv_y [expr {$strip_y + $pd_w / 2.0}]
set pad_y [expr {$strip_top + 0.275}]
set run_y [expr {($run_y0 + $run_y1) / 2.0}]

lassign [part sram_pu diff] - - pu_dx pu_dy
lassign [part sram_pu contacts] pu_cx0 pu_cy0 pu_cx1 pu_cy1
set pu_gx0 [expr {($pu_dx - $pu_l) / 2.0}]
set pu_gx1 [expr {$pu_gx0 + $pu_l}]
set pu_drain_x [expr {$pu_x + $pu_cx0 + 0.085}]
set pu_source_x [expr {$pu_x + $pu_cx1 - 0.085}]
set pu_contact_y [expr {$pu_y + ($pu_cy0 + $pu_cy1) / 2.0}]

# Paint a square centred on x, y and its image.
proc square {layer x y half} {
    pair $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a cell, plain or mirrored, and note its lower left corner for placing it.
proc draw_cell {name mirrored} {
    uplevel #0 [list set mirror $mirrored]
    uplevel #0 [list load $name]
    uplevel #0 draw_cell_body
    global cell_origin
    select top cell
    lassign [to_um [box values]] x0 y0
    dict set cell_origin $name [list $x0 $y0]
}

proc draw_cell_body {} {
    uplevel #0 {
        # shared strip, its three contacts and the two gates
        pair ndiff [expr {-$pd_x0}] $strip_y $step_x $strip_top
        pair ndiff $step_x $pg_y0 $strip_x1 $strip_top
        pair poly $pd_x0 $run_y0 $pd_x1 [expr {$strip_top + 0.13}]
        pair poly $pg_x0 [expr {$pg_y0 - 0.13}] $pg_x1 $pad_y
        foreach {x y} [list $node_x $contact_y $bl_c $contact_y] {
            square ndiffc $x $y 0.085
            pair li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
            square mcon $x $y 0.085
        }

        # The VSSV end carries both columns' read current, so it has two cuts.
        pair ndiffc -0.085 [expr {$vssv_y - 0.255}] 0.085 [expr {$vssv_y + 0.255}]
        pair li -0.085 [expr {$vssv_y - 0.335}] 0.085 [expr {$vssv_y + 0.335}]
        square mcon 0 $vssv_y 0.085

        # access gate contact, in local interconnect to the word-line stack on the cell's side
        set pad_x [expr {$pg_x0 + 0.085}]
        pair poly [expr {$pad_x - 0.165}] [expr {$pad_y - 0.135}] [expr {$pad_x + 0.165}] [expr {$pad_y + 0.135}]
        square polycont $pad_x $pad_y 0.085
        pair li -0.085 [expr {$pad_y - 0.085}] [expr {$pad_x + 0.165}] [expr {$pad_y + 0.085}]
        square mcon 0 $pad_y 0.085
        pair m1 -0.13 [expr {$pad_y - 0.16}] 0.13 [expr {$pad_y + 0.16}]
        square via1 0 $pad_y 0.13
        pair m2 -0.16 [expr {$pad_y - 0.19}] 0.16 [expr {$pad_y + 0.19}]
        square via2 0 $pad_y 0.14
        rect m3 -0.25 [expr {$cell_h - $pad_y - 0.2}] [expr {$cell_w + 0.25}] [expr {$pad_y + 0.2}]

        # pull-down gate down to the run across to the pull-up, and the opposite node's
        # contact on the run
        pair poly $pd_x0 $run_y0 [expr {$pu_x + $pu_gx1}] $run_y1
        pair poly [expr {$pu_x + $pu_gx0}] $run_y0 [expr {$pu_x + $pu_gx1}] [expr {$pu_y + 0.01}]
        pair poly [expr {$contact_x - 0.165}] [expr {$run_y - 0.135}] [expr {$contact_x + 0.165}] [expr {$run_y + 0.135}]
        square polycont $contact_x $run_y 0.085
        pair li [expr {$contact_x - 0.085}] [expr {$run_y - 0.165}] [expr {$contact_x + 0.085}] [expr {$run_y + 0.165}]
        square mcon $contact_x $run_y 0.085
        pair m1 [expr {$contact_x - 0.115}] [expr {$run_y - 0.145}] [expr {$contact_x + 0.115}] [expr {$cell_h - $q_y1}]

        # pull-ups and the n-well down the cell's middle
        place_pair sram_pu $pu_x $pu_y
        rect nwell $well_x0 0 [expr {$cell_w - $well_x0}] $cell_h

        # substrate tie and VSS rail in local interconnect
        pair psd [expr {$tap_x - 0.28}] 0.06 [expr {$tap_x + 0.29}] $ptap_top
        pair psc $tap_x 0.18 [expr {$tap_x + 0.17}] 0.35
        pair li $tap_x 0 [expr {$tap_x + 0.17}] 0.43
        pair li 0 0 $cell_w 0.17

        # well tie under the left pull-up, in local interconnect to its source
        pair nsd [expr {$pu_source_x - 0.205}] 0.30 [expr {$pu_source_x + 0.205}] 0.75
        square nsc $pu_source_x 0.505 0.085
        pair li [expr {$pu_source_x - 0.085}] 0.34 [expr {$pu_source_x + 0.085}] [expr {$pu_contact_y + 0.085}]

        # VDD: pull-up source to the metal2 column down the cell's middle
        square mcon $pu_source_x $pu_contact_y 0.085
        pair m1 [expr {$vdd_x - 0.145}] [expr {$pu_contact_y - 0.115}] [expr {$vdd_x + 0.145}] [expr {$pu_contact_y + 0.115}]
        pair via1 [expr {$vdd_x - 0.13}] [expr {$pu_contact_y - 0.13}] [expr {$vdd_x + 0.13}] [expr {$pu_contact_y + 0.13}]
        pair m1 [expr {$vdd_x - 0.13}] [expr {$pu_contact_y - 0.16}] [expr {$vdd_x + 0.13}] [expr {$pu_contact_y + 0.16}]
        rect m2 [expr {$vdd_x - 0.13}] 0 [expr {$vdd_x + 0.13}] $cell_h

        # BL: access drain up to the metal2 column over it
        pair m1 [expr {$bl_c - 0.13}] [expr {$contact_y - 0.16}] [expr {$bl_c + 0.13}] [expr {$contact_y + 0.16}]
        square via1 $bl_c $contact_y 0.13
        pair m2 [expr {$bl_c - 0.13}] 0 [expr {$bl_c + 0.13}] $cell_h

        # VSSV: strip end down to the metal1 strap on the cell's edge, and a stack from the
        # strap to the metal4 spine over the column
        pair m1 -0.115 0 0.115 [expr {$vssv_y + 0.145}]
        pair m1 0 [expr {$cell_h - 0.30}] $cell_w $cell_h
        pair via1 [expr {$stack_x - 0.13}] [expr {$cell_h - 0.28}] [expr {$stack_x + 0.13}] [expr {$cell_h - 0.02}]
        pair m2 [expr {$stack_x - 0.20}] [expr {$cell_h - 0.40}] [expr {$stack_x + 0.20}] $cell_h
        pair via2 [expr {$stack_x - 0.14}] [expr {$cell_h - 0.34}] [expr {$stack_x + 0.14}] [expr {$cell_h - 0.06}]
        pair m3 [expr {$stack_x - 0.25}] [expr {$cell_h - 0.50}] [expr {$stack_x + 0.25}] $cell_h
        pair via3 [expr {$stack_x - 0.16}] [expr {$cell_h - 0.34}] [expr {$stack_x + 0.16}] [expr {$cell_h - 0.02}]
        rect m4 [expr {$stack_x - 0.30}] 0 [expr {$cell_w - $stack_x + 0.30}] $cell_h

        # Q: the strip's middle contact down to a metal1 run along the bottom, up to the
        # left pull-up's drain and on to the right half's gate run. Its image is QB.
        pair m1 [expr {$node_x - 0.115}] $q_y0 [expr {$node_x + 0.115}] [expr {$contact_y + 0.145}]
        set climb_x [expr {$cell_w - $contact_x}]
        pair m1 [expr {$node_x - 0.115}] $q_y0 [expr {$climb_x + 0.115}] $q_y1
        pair li [expr {$pu_drain_x - 0.085}] [expr {$pu_contact_y - 0.165}] [expr {$pu_drain_x + 0.085}] [expr {$pu_contact_y + 0.165}]
        square mcon $pu_drain_x $pu_contact_y 0.085
        pair m1 [expr {$pu_drain_x - 0.115}] $q_y0 [expr {$pu_drain_x + 0.115}] [expr {$pu_contact_y + 0.145}]

        # storage node names, kept by the extraction
        set label_y [expr {($q_y0 + $q_y1) / 2.0}]
        box values [um [xmap 1.00]] [um $label_y] [um [xmap 1.00]] [um $label_y]
        label Q c m1
        box values [um [xmap [expr {$cell_w - 1.00}]]] [um [expr {$cell_h - $label_y}]] [um [xmap [expr {$cell_w - 1.00}]]] [um [expr {$cell_h - $label_y}]]
        label QB c m1
    }
}

# Mirror x in the column drawn mirrored.
proc xmap {x} {
    global mirror cell_w
    if {$mirror} {
        return [expr {$cell_w - $x}]
    }
    return $x
}

set mirror 0
draw_cell sram_cell 0
draw_cell sram_cell_m 1
puts [format "sram_cell: %.3f x %.3f um" $cell_w $cell_h]

# The array. Odd columns are mirrored so that neighbouring columns share the VSSV ends.
set mirror 0
load sram_core
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set name [expr {$c % 2 ? "sram_cell_m" : "sram_cell"}]
        lassign [dict get $cell_origin $name] ox oy
        set px [um [expr {$c * $cell_w + $ox}]]
        set py [um [expr {$r * $cell_h + $oy}]]
        box values $px $py $px $py
        getcell $name
        identify xr${r}c${c}
    }
}
set array_w [expr {$columns * $cell_w}]
set array_h [expr {$rows * $cell_h}]

# Footer: fingers laid along x under the array, evenly spread right of the clamp. Drain row on top, stacked up
# to a metal4 plate that joins the spines; source row below, on a plate down to the VSS bus;
# gates from the fingers' right ends up to the FOOT_EN bus in metal2. Fingers narrower than
# 7 um fall in a leakier bin of the kit's nfet_01v8 model (16 of 3 um leak 5.6 times the
# schematic's one 48 um device off at tt, 85 C), so the footer is a few wide fingers.
lassign [part sram_foot diff] - - foot_dx foot_dy
lassign [part sram_foot contacts] foot_cx0 foot_cy0 foot_cx1 foot_cy1
lassign [part sram_foot gate] foot_gx0 foot_gy0 foot_gx1 foot_gy1
lassign [part sram_foot bbox] fbx0 fby0 fbx1 fby1
set foot_y -1.40
set foot_en_y0 -0.50
set foot_en_y1 -0.20
set vss_top -1.90
set vss_bottom -2.90
set drain_y0 [expr {$foot_y + $foot_dx - $foot_cx0 - 0.17}]
set drain_y1 [expr {$drain_y0 + 0.17}]
set source_y0 [expr {$foot_y + $foot_dx - $foot_cx1}]
set source_y1 [expr {$source_y0 + 0.17}]
set pad_y [expr {$foot_y + $foot_dx - ($foot_gx0 + $foot_gx1) / 2.0}]
set spine_x1 [expr {$cell_w - $spine_x0}]
set foot_en_x0 3.00
set pitch [expr {($array_w - $foot_en_x0) / $footer_fingers}]

for {set f 0} {$f < $footer_fingers} {incr f} {
    set x [expr {$foot_en_x0 + ($f + 0.5) * $pitch - $footer_w / 2.0}]
    box values [um [expr {$x + $fby0}]] [um $foot_y] [um [expr {$x + $fby0}]] [um $foot_y]
    flatten -doinplace [getcell sram_foot 90]
    set row_x0 [expr {$x + $foot_cy0}]
    set row_x1 [expr {$x + $foot_cy1}]

    rect mcon $row_x0 $drain_y0 $row_x1 $drain_y1
    rect m1 $x [expr {$drain_y0 - 0.06}] [expr {$x + $footer_w}] [expr {$drain_y1 + 0.06}]
    rect via1 $row_x0 [expr {$drain_y0 - 0.045}] $row_x1 [expr {$drain_y1 + 0.045}]
    rect m2 [expr {$row_x0 - 0.03}] [expr {$drain_y0 - 0.06}] [expr {$row_x1 + 0.03}] [expr {$drain_y1 + 0.06}]
    rect via2 [expr {$row_x0 + 0.045}] [expr {$drain_y0 - 0.055}] [expr {$row_x1 - 0.045}] [expr {$drain_y1 + 0.055}]
    rect m3 [expr {$row_x0 - 0.03}] [expr {$drain_y0 - 0.10}] [expr {$row_x1 + 0.03}] [expr {$drain_y1 + 0.10}]
    rect via3 $row_x0 [expr {$drain_y0 - 0.075}] $row_x1 [expr {$drain_y1 + 0.075}]

    rect mcon $row_x0 $source_y0 $row_x1 $source_y1
    rect m1 $x $vss_top [expr {$x + $footer_w}] [expr {$source_y1 + 0.03}]

    set gate_x [expr {$x + ($foot_gy0 + $foot_gy1) / 2.0 - 0.085}]
    rect mcon $gate_x [expr {$pad_y - 0.085}] [expr {$gate_x + 0.17}] [expr {$pad_y + 0.085}]
    rect m1 [expr {$gate_x - 0.045}] [expr {$pad_y - 0.145}] [expr {$gate_x + 0.215}] [expr {$foot_en_y0 + 0.31}]
    rect via1 [expr {$gate_x - 0.045}] [expr {$foot_en_y0 + 0.02}] [expr {$gate_x + 0.215}] [expr {$foot_en_y0 + 0.28}]
}
rect m2 $foot_en_x0 $foot_en_y0 $array_w $foot_en_y1

# metal4 plate under the array joining every column's spine and every finger's drain
rect m4 [expr {$spine_x0}] [expr {$drain_y0 - 0.10}] [expr {$array_w - $spine_x0}] 0

# Clamp: two diode-connected devices in series from VSSV through MID to VSS, under the
# first column, left of the footer
lassign [part sram_clamp diff] - - clamp_dx clamp_dy
lassign [part sram_clamp contacts] clamp_cx0 clamp_cy0 clamp_cx1 clamp_cy1
lassign [part sram_clamp gate] clamp_gx0 clamp_gy0 clamp_gx1 clamp_gy1
lassign [part sram_clamp bbox] cbx0 cby0
set clamp_top [expr {$foot_y + $foot_dx}]
set clamp_y [expr {$clamp_top - $clamp_dy}]
set k0 [expr {$clamp_y + $clamp_cy0}]
set k1 [expr {$clamp_y + $clamp_cy1}]
set clamp_gate_y [expr {$clamp_y + ($clamp_gy0 + $clamp_gy1) / 2.0}]
set upper_x 0.50
set lower_x 1.70
foreach x [list $upper_x $lower_x] {
    box values [um [expr {$x + $cbx0}]] [um [expr {$clamp_y + $cby0}]] [um [expr {$x + $cbx0}]] [um [expr {$clamp_y + $cby0}]]
    flatten -doinplace [getcell sram_clamp]
    set drain [expr {$x + $clamp_cx0}]
    rect li $drain $k1 [expr {$drain + 0.27}] [expr {$clamp_y + $clamp_gy1}]
}

set gate_x [expr {$upper_x + $clamp_dx / 2.0 - 0.085}]
rect mcon $gate_x [expr {$clamp_gate_y - 0.085}] [expr {$gate_x + 0.17}] [expr {$clamp_gate_y + 0.085}]
rect m1 [expr {$gate_x - 0.03}] [expr {$clamp_gate_y - 0.145}] [expr {$gate_x + 0.20}] $edge

set mid_x0 [expr {$upper_x + $clamp_cx1 - 0.17}]
set mid_x1 [expr {$lower_x + $clamp_cx0}]
rect mcon $mid_x0 $k0 [expr {$mid_x0 + 0.17}] $k1
rect mcon $mid_x1 $k0 [expr {$mid_x1 + 0.17}] $k1
rect m1 [expr {$mid_x0 - 0.03}] [expr {$k0 - 0.03}] [expr {$mid_x1 + 0.20}] [expr {$k1 + 0.03}]

set clamp_source [expr {$lower_x + $clamp_cx1 - 0.17}]
rect mcon $clamp_source $k0 [expr {$clamp_source + 0.17}] $k1
rect m1 [expr {$clamp_source - 0.03}] $vss_top [expr {$clamp_source + 0.20}] [expr {$k1 + 0.06}]

# VSS: substrate tie strip and bus under the footer row, and a bus up the array's left edge
# that takes every row's tie rail. The bus under the footer carries a row's whole read
# current to the port, so it is metal1 to metal3 in parallel.
set tie_x1 $array_w
rect psd -1.00 [expr {$vss_top + 0.10}] $tie_x1 [expr {$vss_top - 0.50}]
rect psc -0.90 [expr {$vss_top - 0.285}] [expr {$tie_x1 - 0.10}] [expr {$vss_top - 0.115}]
rect li -0.90 [expr {$vss_top - 0.365}] [expr {$tie_x1 - 0.10}] [expr {$vss_top - 0.035}]
rect mcon -0.85 [expr {$vss_top - 0.285}] [expr {$tie_x1 - 0.15}] [expr {$vss_top - 0.115}]
foreach layer {m1 m2 m3} {
    rect $layer -0.90 $vss_bottom $tie_x1 $vss_top
}
rect via1 -0.80 [expr {$vss_bottom + 0.10}] [expr {$tie_x1 - 0.10}] [expr {$vss_top - 0.10}]
rect via2 -0.80 [expr {$vss_bottom + 0.10}] [expr {$tie_x1 - 0.10}] [expr {$vss_top - 0.10}]
rect m1 -0.90 $vss_bottom -0.40 [expr {$array_h + 0.10}]
for {set r 0} {$r <= $rows} {incr r} {
    set y0 [expr {max($r * $cell_h - 0.17, 0)}]
    set y1 [expr {min($r * $cell_h + 0.17, $array_h)}]
    rect li -0.90 $y0 0.05 $y1
    set m0 [expr {min(max($r * $cell_h - 0.085, 0), $array_h - 0.17)}]
    rect mcon -0.82 $m0 -0.48 [expr {$m0 + 0.17}]
}

# Bit-line x in the array; a mirrored column has BLB on its left.
proc bit_line_x {line c} {
    global cell_w bl_c
    set left [expr {$c * $cell_w + $bl_c}]
    set right [expr {($c + 1) * $cell_w - $bl_c}]
    if {($line eq "BL") == ($c % 2 == 0)} {
        return $left
    }
    return $right
}

# VDD: a metal3 strap beyond the last row takes every column's metal2 line
set vdd_y0 [expr {$array_h + 0.50}]
set vdd_y1 [expr {$array_h + 1.50}]
rect m3 0 $vdd_y0 $array_w $vdd_y1
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_w + $vdd_x}]
    rect m2 [expr {$x - 0.20}] $array_h [expr {$x + 0.20}] [expr {$vdd_y1 - 0.20}]
    rect via2 [expr {$x - 0.14}] [expr {$vdd_y0 + 0.20}] [expr {$x + 0.14}] [expr {$vdd_y0 + 0.48}]
    foreach x [list [bit_line_x BL $c] [bit_line_x BLB $c]] {
        rect m2 [expr {$x - 0.13}] $array_h [expr {$x + 0.13}] [expr {$vdd_y1 + 0.30}]
    }
}

# ports, in the schematic's order
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
for {set c 0} {$c < $columns} {incr c} {
    port_label BL$c m2 [bit_line_x BL $c] [expr {$vdd_y1 + 0.20}]
}
for {set c 0} {$c < $columns} {incr c} {
    port_label BLB$c m2 [bit_line_x BLB $c] [expr {$vdd_y1 + 0.20}]
}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $cell_h + $cell_h / 2.0}]
    rect m3 0 [expr {$y - 0.15}] 0.30 [expr {$y + 0.15}]
    port_label WL$r m3 0.15 $y
}
port_label FOOT_EN m2 [expr {$foot_en_x0 + 0.20}] [expr {($foot_en_y0 + $foot_en_y1) / 2.0}]
port_label VSSV m4 [expr {$spine_x0 + 0.50}] [expr {($drain_y0 - 0.10) / 2.0}]
port_label VDD m3 0.30 [expr {($vdd_y0 + $vdd_y1) / 2.0}]
port_label VSS m1 -0.65 -2.00

select top cell
lassign [to_um [box values]] x0 y0 x1 y1
puts [format "sram_core: %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]

file mkdir $out_dir
gds write $out_dir/sram_core.gds
