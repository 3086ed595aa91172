proc fmt {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc bx {x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    bx [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a via is centred on the 5 nm grid first, so that its cut keeps its full size wherever
# the centre falls
proc grid_point {v} {return [expr {round($v * 200.0) / 200.0}]}
proc via_box {x y half} {
    set x [grid_point $x]
    set y [grid_point $y]
    bx [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} {via_box $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {via_box $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {via_box $x $y 0.16; sky130::via3_draw}
proc via4 {x y} {via_box $x $y 0.59; sky130::via4_draw}

proc i2um {v} {return [expr {$v * [magic::i2u 1]}]}

proc layer_bbox {layer} {
    bx -200 -200 200 200
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {i2um $v}]
}

# substrate or well tie strip, contacts up to metal1
proc tap_paint {type x1 y1 x2 y2} {
    if {$type eq "n"} {set diff nsubdiff; set contact nsubdiffcont} else {set diff psubdiff; set contact psubdiffcont}
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect li [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
}

# one cell for each device size, drawn at its origin by the generator and named after
# the drawing cell, so that the device cells of two blocks never share a name
set cell_count 0
proc device_cell {type params} {
    global cell_count geometry cell_name
    set key "$type $params"
    if {[info exists geometry($key)]} {return $key}
    set name ${cell_name}_dev_[incr cell_count]
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set all [layer_bbox *]
    if {[string match *cap_mim* $type]} {
        set geometry($key) [dict create cell $name bbox $all \
            plate [layer_bbox mimcapcontact] bottom [layer_bbox via3]]
    } elseif {[string match *diode* $type]} {
        set geometry($key) [dict create cell $name bbox $all]
    } else {
        set diff_contact [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
        lassign [layer_bbox $diff_contact] x1 y1 x2 y2
        lassign [layer_bbox polycont] gx1 gy1 gx2 gy2
        set gate_dir [expr {$gy1 > $y2 ? "up" : "down"}]
        set gate_y [expr {($gy1 + $gy2) / 2 + ($gate_dir eq "up" ? 0.05 : -0.05)}]
        set geometry($key) [dict create cell $name bbox $all \
            left [expr {$x1 + 0.085}] right [expr {$x2 - 0.085}] bottom $y1 top $y2 \
            gate_x [expr {($gx1 + $gx2) / 2}] gate_y $gate_y gate_dir $gate_dir]
    }
    return $key
}

# neighbouring drains of one net joined on metal1, at the top of a pmos row or the foot of an nmos row
proc join_drains {row x1 x2 bottom top} {
    if {$row eq "p"} {
        rect m1 [expr {$x1 - 0.115}] [expr {$top - 0.24}] [expr {$x2 + 0.115}] [expr {$top + 0.06}]
    } else {
        rect m1 [expr {$x1 - 0.115}] [expr {$bottom - 0.06}] [expr {$x2 + 0.115}] [expr {$bottom + 0.24}]
    }
}
