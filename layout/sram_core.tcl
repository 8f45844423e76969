# sram_core layout: 16 x 16 cells, footer and clamp, drawn from the kit's device generators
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

proc rect {layer x0 y0 x1 y1} {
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
proc device {name model w l} {
    global geometry
    load $name
    box values 0 0 0 0
    set params [sky130::${model}_defaults]
    foreach {key value} [list w $w l $l guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1] {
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
    global cell_w cell_h
    lassign [part $name bbox] bx0 by0 bx1 by1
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
device sram_pg sky130_fd_pr__nfet_01v8 $pg_w $pg_l
device sram_pd sky130_fd_pr__nfet_01v8 $pd_w $pd_l
device sram_pu sky130_fd_pr__pfet_01v8_hvt $pu_w $pu_l
device sram_foot sky130_fd_pr__nfet_01v8 $footer_w $footer_l
device sram_clamp sky130_fd_pr__nfet_01v8 $clamp_w $clamp_l

# Cell floorplan. Column A holds the access device under the pull-down, the n-well in the
# middle holds the pull-ups, and the right half is the left half turned about the cell centre.
set edge 0.30
set xa 0.55
set ptap_top 0.47
set diff_space 0.27

lassign [part sram_pg diff] - - pg_dx pg_dy
lassign [part sram_pg gate] pg_gx0 pg_gy0 pg_gx1 pg_gy1
lassign [part sram_pg bbox] - pg_by0 - pg_by1
lassign [part sram_pd diff] - - pd_dx pd_dy
lassign [part sram_pd gate] pd_gx0 pd_gy0 pd_gx1 pd_gy1
lassign [part sram_pd bbox] - pd_by0 - pd_by1
lassign [part sram_pd contacts] pd_cx0 pd_cy0 pd_cx1 pd_cy1
lassign [part sram_pg contacts] pg_cx0 pg_cy0 pg_cx1 pg_cy1
lassign [part sram_pu diff] - - pu_dx pu_dy
lassign [part sram_pu gate] pu_gx0 pu_gy0 pu_gx1 pu_gy1
lassign [part sram_pu contacts] pu_cx0 pu_cy0 pu_cx1 pu_cy1

set pg_y [expr {$ptap_top + $diff_space}]
set pd_y [expr {$pg_y + $pg_by1 + 0.21 - $pd_by0}]
set qb_y [expr {$pd_y + ($pd_gy0 + $pd_gy1) / 2.0}]
set q_y [expr {$edge + 0.14 + 0.145}]
set cell_h [expr {$qb_y + $q_y}]

set well_x0 [expr {$xa + $pd_dx + 0.34}]
set pu_x [expr {$well_x0 + 0.18}]
set vdd_x [expr {$pu_x + ($pu_cx1 - 0.085)}]
set cell_w [expr {2 * $vdd_x}]
set pu_top [expr {($cell_h - 0.56) / 2.0 - 0.055}]
set pu_y [expr {$pu_top - $pu_dy}]

# contact columns, absolute
set a_left0 [expr {$xa + $pd_cx0}]
set a_right0 [expr {$xa + $pd_cx1 - 0.17}]
set pu_left0 [expr {$pu_x + $pu_cx0}]
set pu_right0 [expr {$pu_x + $pu_cx1 - 0.17}]
set pg_gate_y [expr {$pg_y + ($pg_gy0 + $pg_gy1) / 2.0}]
set pu_gate_y [expr {$pu_y + ($pu_gy0 + $pu_gy1) / 2.0}]
set pd_pad_x1 [expr {$xa + $pd_dx / 2.0 + 0.165}]

# The cell
load sram_cell
place_pair sram_pg $xa $pg_y
place_pair sram_pd $xa $pd_y
place_pair sram_pu $pu_x $pu_y

rect nwell $well_x0 0 [expr {$cell_w - $well_x0}] $cell_h

# substrate tie and VSS rail in local interconnect
set tap_x [expr {$xa + $pd_dx / 2.0 - 0.085}]
pair psd [expr {$tap_x - 0.28}] 0.06 [expr {$tap_x + 0.29}] $ptap_top
pair psc $tap_x 0.18 [expr {$tap_x + 0.17}] 0.35
pair li $tap_x 0 [expr {$tap_x + 0.17}] 0.43
pair li 0 0 $cell_w 0.17

# well tie under the left pull-up, in local interconnect to its source
set vdd_li0 [expr {$vdd_x - 0.085}]
set vdd_li1 [expr {$vdd_x + 0.085}]
pair nsd [expr {$vdd_x - 0.205}] 0.30 [expr {$vdd_x + 0.205}] [expr {$pu_y - $diff_space}]
pair nsc $vdd_li0 0.42 $vdd_li1 0.59
pair li $vdd_li0 0.34 $vdd_li1 [expr {$pu_y + $pu_cy1}]

# VDD: pull-up source to the metal2 column down the cell's middle
pair mcon $vdd_li0 [expr {$pu_y + $pu_cy0}] $vdd_li1 [expr {$pu_y + $pu_cy1}]
pair m1 [expr {$vdd_x - 0.145}] [expr {$pu_y + $pu_cy0 - 0.03}] [expr {$vdd_x + 0.145}] [expr {$pu_y + $pu_cy1 + 0.03}]
pair via1 [expr {$vdd_x - 0.13}] [expr {$pu_y + $pu_cy0}] [expr {$vdd_x + 0.13}] [expr {$pu_y + $pu_cy1}]
rect m2 [expr {$vdd_x - 0.13}] 0 [expr {$vdd_x + 0.13}] $cell_h

# BL: access drain through metal1 to the metal2 column at the cell's left edge
set contact_bottom [expr {$pg_y + $pg_cy0}]
pair mcon $a_left0 $contact_bottom [expr {$a_left0 + 0.17}] [expr {$contact_bottom + 0.17}]
pair m1 0.07 [expr {$contact_bottom - 0.075}] [expr {$a_left0 + 0.20}] [expr {$contact_bottom + 0.245}]
pair via1 0.07 [expr {$contact_bottom - 0.045}] 0.33 [expr {$contact_bottom + 0.215}]
pair m2 0.07 0 0.33 $cell_h

# WL: access gate through a stack to the metal3 strap across the cell
set pad_y0 [expr {$pg_y + $pg_gy0}]
set pad_y1 [expr {$pg_y + $pg_gy1}]
pair li $a_left0 $pad_y0 [expr {$xa + $pg_dx / 2.0}] $pad_y1
pair mcon $a_left0 $pad_y0 [expr {$a_left0 + 0.17}] $pad_y1
set wl_x0 [expr {$a_left0 - 0.03}]
pair m1 $wl_x0 [expr {$pg_gate_y - 0.16}] [expr {$wl_x0 + 0.26}] [expr {$pg_gate_y + 0.16}]
pair via1 $wl_x0 [expr {$pg_gate_y - 0.13}] [expr {$wl_x0 + 0.26}] [expr {$pg_gate_y + 0.13}]
pair m2 [expr {$wl_x0 - 0.03}] [expr {$pg_gate_y - 0.19}] [expr {$wl_x0 + 0.29}] [expr {$pg_gate_y + 0.19}]
pair via2 [expr {$wl_x0 - 0.01}] [expr {$pg_gate_y - 0.14}] [expr {$wl_x0 + 0.27}] [expr {$pg_gate_y + 0.14}]
set wl_y0 [expr {$pg_gate_y - 0.2}]
rect m3 0 $wl_y0 $cell_w [expr {$cell_h - $wl_y0}]

# VSSV: pull-down source up to the metal1 strap on the cell's edge, and a stack from the
# strap to the metal4 spine over the column
set pd_c0 [expr {$pd_y + $pd_cy0}]
set pd_c1 [expr {$pd_y + $pd_cy1}]
pair mcon $a_left0 $pd_c0 [expr {$a_left0 + 0.17}] $pd_c1
pair m1 [expr {$a_left0 - 0.03}] [expr {$pd_c0 - 0.06}] [expr {$a_left0 + 0.20}] $cell_h
pair m1 0 [expr {$cell_h - $edge}] $cell_w $cell_h
set stack_x 1.50
pair via1 [expr {$stack_x - 0.13}] [expr {$cell_h - 0.28}] [expr {$stack_x + 0.13}] [expr {$cell_h - 0.02}]
pair m2 [expr {$stack_x - 0.20}] [expr {$cell_h - 0.40}] [expr {$stack_x + 0.20}] $cell_h
pair via2 [expr {$stack_x - 0.14}] [expr {$cell_h - 0.34}] [expr {$stack_x + 0.14}] [expr {$cell_h - 0.06}]
pair m3 [expr {$stack_x - 0.25}] [expr {$cell_h - 0.50}] [expr {$stack_x + 0.25}] $cell_h
pair via3 [expr {$stack_x - 0.16}] [expr {$cell_h - 0.34}] [expr {$stack_x + 0.16}] [expr {$cell_h - 0.02}]
set spine_x0 [expr {$stack_x - 0.30}]
rect m4 $spine_x0 0 [expr {$cell_w - $spine_x0}] $cell_h

# Q: both left drains, the left pull-up's drain and both right gates. Its image is QB.
set a_right1 [expr {$a_right0 + 0.17}]
pair mcon $a_right0 [expr {$pg_y + $pg_cy0}] $a_right1 [expr {$pg_y + $pg_cy1}]
pair mcon $a_right0 $pd_c0 $a_right1 [expr {$pd_c0 + 0.17}]
pair m1 [expr {$a_right0 - 0.03}] [expr {$q_y - 0.145}] [expr {$a_right1 + 0.03}] [expr {$pd_c0 + 0.23}]
set right_pad_x0 [expr {$cell_w - $a_right1 - 0.08}]
pair m1 [expr {$a_right0 - 0.03}] [expr {$q_y - 0.145}] [expr {$right_pad_x0 + 0.20}] [expr {$q_y + 0.145}]
pair li $right_pad_x0 [expr {$q_y - 0.085}] [expr {$cell_w - $pd_pad_x1 + 0.01}] [expr {$q_y + 0.085}]
pair mcon $right_pad_x0 [expr {$q_y - 0.085}] [expr {$right_pad_x0 + 0.17}] [expr {$q_y + 0.085}]
pair li $pu_left0 [expr {$q_y - 0.085}] [expr {$pu_left0 + 0.17}] [expr {$pu_y + $pu_cy1}]
pair mcon $pu_left0 [expr {$q_y - 0.085}] [expr {$pu_left0 + 0.17}] [expr {$q_y + 0.085}]
set pu_pad_half [expr {max($pu_l / 2.0, 0.165)}]
set branch_x1 [expr {$cell_w - $pu_x - ($pu_gx0 + $pu_gx1) / 2.0 + $pu_pad_half}]
set branch_y1 [expr {$cell_h - $pu_gate_y + 0.085}]
pair mcon [expr {$branch_x1 - 0.17}] [expr {$branch_y1 - 0.17}] $branch_x1 $branch_y1
pair m1 [expr {$branch_x1 - 0.20}] [expr {$q_y - 0.145}] [expr {$branch_x1 + 0.03}] [expr {$branch_y1 + 0.06}]

# storage node names, kept by the extraction
set q_label_x [expr {$a_right0 + 0.085}]
box values [um $q_label_x] [um 1.5] [um $q_label_x] [um 1.5]
label Q c m1
box values [um [expr {$cell_w - $q_label_x}]] [um [expr {$cell_h - 1.5}]] [um [expr {$cell_w - $q_label_x}]] [um [expr {$cell_h - 1.5}]]
label QB c m1

puts [format "sram_cell: %.3f x %.3f um" $cell_w $cell_h]

# The array
load sram_core
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set px [um [expr {$c * $cell_w}]]
        set py [um [expr {$r * $cell_h}]]
        box values $px $py $px $py
        getcell sram_cell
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

# VDD: a metal3 strap beyond the last row takes every column's metal2 line
set vdd_y0 [expr {$array_h + 0.50}]
set vdd_y1 [expr {$array_h + 1.50}]
rect m3 0 $vdd_y0 $array_w $vdd_y1
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_w + $vdd_x}]
    rect m2 [expr {$x - 0.20}] $array_h [expr {$x + 0.20}] [expr {$vdd_y1 - 0.20}]
    rect via2 [expr {$x - 0.14}] [expr {$vdd_y0 + 0.20}] [expr {$x + 0.14}] [expr {$vdd_y0 + 0.48}]
    rect m2 [expr {$c * $cell_w + 0.07}] $array_h [expr {$c * $cell_w + 0.33}] [expr {$vdd_y1 + 0.30}]
    rect m2 [expr {($c + 1) * $cell_w - 0.33}] $array_h [expr {($c + 1) * $cell_w - 0.07}] [expr {$vdd_y1 + 0.30}]
}

# ports, in the schematic's order
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
for {set c 0} {$c < $columns} {incr c} {
    port_label BL$c m2 [expr {$c * $cell_w + 0.20}] [expr {$vdd_y1 + 0.20}]
}
for {set c 0} {$c < $columns} {incr c} {
    port_label BLB$c m2 [expr {($c + 1) * $cell_w - 0.20}] [expr {$vdd_y1 + 0.20}]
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
