# hko_rtim layout from the kit's device generators, wired with straight metal.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hko_rtim.tcl

set out_dir build/layout
file mkdir $out_dir

set cell_name hko_rtim
source layout/draw.tcl

# device sizes, the tree switches by string prefix
set size(switch)         {w 4 l 0.15}
set size(last_switch)    {w 4 l 0.5}
set size(lf_switch)      {w 1 l 0.15}
set size(lf_last_switch) {w 1 l 0.5}
set size(invert_p)       {w 1 l 0.5}
set size(invert_n)       {w 0.5 l 0.5}
set size(nor_p)          {w 2 l 0.5}
set size(nor_n)          {w 0.5 l 0.5}

# the two strings: the 1 MHz one on top as drawn, the 32.768 kHz one turned by 180
# degrees under it, so that its tree fills the corner under the upper string's head
# and both trees share one band
# The 1 MHz strips stand at the generator's own spacing. The 0.35 um strips stand wider
# apart, at a pitch of 1.17 um, so that the lower string's rtop, which rises through the
# band on metal3, stays clear of the metal3 jogs of t0 to t3 in the macro. At a pitch of
# 0.95 um it crossed them.
set strings {
    {prefix ""    resistor sky130_fd_pr__res_high_po_1p41 bus t    rtop_end top    range core_lf strip_space 0.48}
    {prefix lf_   resistor sky130_fd_pr__res_high_po_0p35 bus t_lf rtop_end bottom range lfb     strip_space 0.82}
}

# drawing rules
# the dummies stand a little further out than the strips, so that the pad of the end
# tap in the last gap keeps its spacing to the dummy's head
set dummy_gap 0.6
set ring_width 1.0
set ring_clearance 1.2
# each tree level, measured from its centre: the rails, the bar that joins a pair of
# sources, and the substrate tie below
set level_pitch 7.2
set rail_y 2.275
set bar_y 3.05
set tie_y 4.2
# the gating row under the last level, measured from the ring's lower edge: the range
# track, the nmos and pmos gate pads, the well's lower edge and the n-tap strip
set gate_pitch 2.2
set range_track_y 1.3
set n_pad_y 2.45
set p_pad_y 3.25
set gate_well_y 2.85
set gate_tap_y 5.87
set gate_row_height 6.85

# strip lengths in order from rtop, from the generated schematic; the devices must
# chain from rtop to tap 0
proc read_segments {path prefix resistor} {
    set file [open $path]
    set lengths {}
    set node rtop
    foreach line [split [read $file] \n] {
        if {![regexp "^x${prefix}r\[hs\]\\S* (\\S+) (\\S+) \\S+ (\\S+) l=(\\S+)" $line -> from to type length]} continue
        if {$from ne $node || $type ne $resistor} {error "$line: not the next segment of the ${prefix}string"}
        lappend lengths $length
        set node $to
    }
    close $file
    if {$node ne "${prefix}tap0"} {error "the ${prefix}string ends on $node"}
    return $lengths
}

proc mos_cell {type size_name gate_side} {
    global size
    set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [device_cell $type [dict merge $size($size_name) {nf 1 guard 0} $contacts]]
}

# a device placed with its gate pad on the rail at gate_y; returns the x of its left and
# right contacts and the y span of its contact stripes
proc place_mos {key x gate_y} {
    global geometry
    set g $geometry($key)
    set pad_y [expr {[dict get $g gate_y] + ([dict get $g gate_dir] eq "up" ? -0.05 : 0.05)}]
    set oy [expr {$gate_y - $pad_y}]
    bx $x $oy $x $oy
    getcell [dict get $g cell] child 0 0
    return [list [expr {$x + [dict get $g left]}] [expr {$x + [dict get $g right]}] \
        [expr {$oy + [dict get $g bottom]}] [expr {$oy + [dict get $g top]}]]
}

# a strip with its bottom end at y; returns the y of its top end
proc place_strip {key x y} {
    global geometry
    lassign [dict get $geometry($key) bbox] x1 y1 x2 y2
    bx $x [expr {$y - $y1}] $x [expr {$y - $y1}]
    getcell [dict get $geometry($key) cell] child 0 0
    return [expr {$y + $y2 - $y1}]
}

proc rail {x1 x2 y} {rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]}

proc stub {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# the gating row: columns of a pmos over the nmos that shares its gate, with the gate
# bracket in the gap on one side; a column is {gate pmos-left pmos-right nmos-left
# nmos-right side pmos-size}, and the range track under the nmos row joins the brackets
# that reach down to it
# drains of one net in neighbouring columns are joined on metal1, a drain next to the
# bracket of its own net is joined to the bracket, and every drain of an output net
# gets a stub up to its rail; returns the bracket boxes by net and the stubs by net
proc gating_row {x0 y0 columns outputs track_nets} {
    global gate_pitch range_track_y n_pad_y p_pad_y gate_tap_y
    set nkey [mos_cell sky130_fd_pr__nfet_01v8 nor_n top]
    set vss_y [expr {$y0 + 0.5}]
    set vdd_y [expr {$y0 + $gate_tap_y + 0.3}]
    set result {}
    set count [llength $columns]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $columns $k] gate pleft pright nleft nright side psize
        set x [expr {$x0 + $k * $gate_pitch}]
        lassign [place_mos [mos_cell sky130_fd_pr__pfet_01v8 $psize bottom] $x [expr {$y0 + $p_pad_y}]] left right bottom top
        set stripe(p,$k,left) [list $pleft $left $bottom $top]
        set stripe(p,$k,right) [list $pright $right $bottom $top]
        lassign [place_mos $nkey $x [expr {$y0 + $n_pad_y}]] left right bottom top
        set stripe(n,$k,left) [list $nleft $left $bottom $top]
        set stripe(n,$k,right) [list $nright $right $bottom $top]
        set bracket_x [fmt [expr {$x + ($side eq "left" ? -0.5 : 0.5) * $gate_pitch}]]
        rect m1 $bracket_x [expr {$y0 + $p_pad_y - 0.115}] $x [expr {$y0 + $p_pad_y + 0.115}]
        rect m1 $bracket_x [expr {$y0 + $n_pad_y - 0.115}] $x [expr {$y0 + $n_pad_y + 0.115}]
        lappend brackets($gate) $bracket_x
    }

    # supplies: pmos sources up to the n-tap strip, nmos sources down to the ring
    foreach name [array names stripe] {
        lassign $stripe($name) net x bottom top
        if {$net eq "vdd"} {
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $vdd_y
        } elseif {$net eq "vss"} {
            rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        }
    }

    # brackets, tall enough for the drains that join them, and down to the track
    foreach gate [array names brackets] {
        foreach bracket_x [lsort -unique -real $brackets($gate)] {
            set low [expr {$y0 + $n_pad_y - 0.55}]
            if {$gate in $track_nets} {
                set low [expr {$y0 + $range_track_y}]
                via1 $bracket_x $low
                lappend track_x $bracket_x
            }
            rect m1 [expr {$bracket_x - 0.13}] $low [expr {$bracket_x + 0.13}] [expr {$y0 + $p_pad_y + 0.55}]
            dict lappend result $gate [list [expr {$bracket_x - 0.13}] [expr {$y0 + $n_pad_y + 0.2}] \
                [expr {$bracket_x + 0.13}] [expr {$y0 + $p_pad_y - 0.2}]]
            set left_column [expr {round(($bracket_x - $x0) / $gate_pitch - 0.5)}]
            set right_column [expr {$left_column + 1}]
            foreach {row k end} [list p $left_column right p $right_column left \
                                      n $left_column right n $right_column left] {
                if {![info exists stripe($row,$k,$end)]} continue
                lassign $stripe($row,$k,$end) net x bottom top
                if {$net ne $gate} continue
                if {$row eq "p"} {
                    rect m1 $bracket_x [expr {$bottom + 0.03}] $x [expr {$bottom + 0.26}]
                } else {
                    rect m1 $bracket_x [expr {$top - 0.26}] $x [expr {$top - 0.03}]
                }
            }
        }
    }
    if {[info exists track_x]} {
        set track_y [expr {$y0 + $range_track_y}]
        rect m2 [expr {[tcl::mathfunc::min {*}$track_x] - 0.14}] [expr {$track_y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$track_x] + 0.14}] [expr {$track_y + 0.14}]
    }

    # neighbouring drains of one net, and the output stubs
    for {set k 0} {$k < $count - 1} {incr k} {
        foreach row {p n} {
            lassign $stripe($row,$k,right) net x1 bottom top
            lassign $stripe($row,[expr {$k + 1}],left) other x2
            if {$net ne $other || $net in {vdd vss}} continue
            join_drains $row $x1 $x2 $bottom $top
            if {$row eq "n" && [dict exists $outputs $net]} {
                set x [expr {($x1 + $x2) / 2}]
                stub $x [expr {$bottom + 0.09}] [dict get $outputs $net]
                dict lappend result stubs $x
            }
            set joined($row,$k,right) 1
            set joined($row,[expr {$k + 1}],left) 1
        }
    }
    foreach name [array names stripe] {
        lassign $stripe($name) net x bottom top
        if {[info exists joined($name)] || ![dict exists $outputs $net]} continue
        if {[string index $name 0] ne "p"} {error "gating row: $net has an nmos drain with no neighbour"}
        stub $x [expr {$top - 0.13}] [dict get $outputs $net]
        dict lappend result stubs $x
    }
    return $result
}

# one timing string with its dummies, tap tree, trim inverters, gating row and substrate
# ring, drawn into its own cell with its lower left corner at the origin; the string's
# last 2^levels nodes are the taps, and the result holds a box on metal for every port,
# the range input's entry, the size and the height of the tree band
proc timing_string {cell lengths spec} {
    global geometry dummy_gap ring_width ring_clearance
    global level_pitch rail_y bar_y tie_y gate_pitch gate_well_y gate_tap_y gate_row_height
    set resistor [dict get $spec resistor]
    set prefix [dict get $spec prefix]
    set strip_space [dict get $spec strip_space]
    set bus [dict get $spec bus]
    set range [dict get $spec range]
    set levels 5
    set strips [llength $lengths]
    set taps [expr {1 << $levels}]
    set x0 0
    set y0 0

    # device cells, before the drawing cell is loaded
    foreach length [lsort -unique $lengths] {
        set strip($length) [device_cell $resistor [list l $length guard 0]]
    }
    set first_strip $strip([lindex $lengths 0])
    lassign [dict get $geometry($first_strip) bbox] strip_half
    set strip_half [expr {-$strip_half}]
    load [dict get $geometry($first_strip) cell] -silent
    set head_half [lindex [layer_bbox m1] 2]
    set strip_pitch [expr {2 * $strip_half + $strip_space}]
    set switch(top) [mos_cell sky130_fd_pr__nfet_01v8 ${prefix}switch top]
    set switch(bottom) [mos_cell sky130_fd_pr__nfet_01v8 ${prefix}switch bottom]
    set last(top) [mos_cell sky130_fd_pr__nfet_01v8 ${prefix}last_switch top]
    set last(bottom) [mos_cell sky130_fd_pr__nfet_01v8 ${prefix}last_switch bottom]
    set invert_p [mos_cell sky130_fd_pr__pfet_01v8 invert_p top]
    set invert_n [mos_cell sky130_fd_pr__nfet_01v8 invert_n top]
    mos_cell sky130_fd_pr__pfet_01v8 nor_p bottom
    mos_cell sky130_fd_pr__pfet_01v8 invert_p bottom
    mos_cell sky130_fd_pr__nfet_01v8 nor_n top
    load $cell -silent

    # the string sits right above tree level 0, so that every tap drops straight onto
    # its first switch, and the gating row lies under the last level
    for {set level 0} {$level < $levels} {incr level} {
        set centre($level) [expr {$y0 + $gate_row_height + $tie_y + 0.3 + ($levels - 1 - $level) * $level_pitch}]
    }
    set string_y [expr {$centre(0) + $tie_y + 0.3}]

    # strips bottom aligned in string order from the left, between two dummies of the
    # end strips' lengths
    set dummy_x(0) [expr {$x0 + $ring_width + $ring_clearance + $strip_half}]
    set x [expr {$dummy_x(0) + $strip_pitch + $dummy_gap}]
    set top_y $string_y
    for {set s 0} {$s < $strips} {incr s} {
        set strip_x($s) $x
        set strip_top($s) [place_strip $strip([lindex $lengths $s]) $x $string_y]
        set top_y [expr {max($top_y, $strip_top($s))}]
        set x [expr {$x + $strip_pitch}]
    }
    set dummy_x(1) [expr {$x + $dummy_gap}]
    set ring_x2 [expr {$dummy_x(1) + $strip_half + $ring_clearance + $ring_width}]
    set ring_y2 [expr {$top_y + $ring_clearance + $ring_width}]
    set under_y [expr {$centre(0) + $rail_y + 0.6}]

    # dummies tied to the ring at both ends
    foreach side {0 1} length [list [lindex $lengths 0] [lindex $lengths end]] \
        ring_x [list [expr {$x0 + 0.09}] [expr {$ring_x2 - 0.09}]] {
        set dummy_top [place_strip $strip($length) $dummy_x($side) $string_y]
        set head_x [expr {$dummy_x($side) + ($side ? -$head_half : $head_half)}]
        rect m1 $ring_x [expr {$string_y + 0.03}] $head_x [expr {$string_y + 0.53}]
        rect m1 $ring_x [expr {$dummy_top - 0.53}] $head_x [expr {$dummy_top - 0.03}]
    }

    # junctions alternate bottom and top, with rtop at the chosen end of the first strip;
    # a top junction's metal reaches up to the higher of its two heads, and every node's
    # via sits in the gap after its strip
    set bottom_parity [expr {[dict get $spec rtop_end] eq "top" ? 0 : 1}]
    for {set s 0} {$s < $strips} {incr s} {
        set next [expr {$s + 1}]
        set node_x($s) [expr {$strip_x($s) + $strip_pitch / 2}]
        set far_x [expr {$next < $strips ? $strip_x($next) + $head_half : $node_x($s) + 0.18}]
        if {$s % 2 == $bottom_parity} {
            rect m1 [expr {$strip_x($s) - $head_half}] [expr {$string_y + 0.03}] $far_x [expr {$string_y + 0.53}]
            set node_y($s) [expr {$string_y + 0.28}]
            continue
        }
        set ends [expr {$next < $strips ? [list $s $next] : $s}]
        set high [expr {[tcl::mathfunc::max {*}[lmap end $ends {set strip_top($end)}]] - 0.03}]
        foreach end $ends {
            rect m1 [expr {$strip_x($end) - $head_half}] [expr {$strip_top($end) - 1.0}] \
                [expr {$strip_x($end) + $head_half}] $high
        }
        rect m1 [expr {$strip_x($s) - $head_half}] [expr {$high - 0.5}] $far_x $high
        set node_y($s) [expr {$high - 0.25}]
    }
    if {$bottom_parity} {
        set rtop_y [expr {$string_y + 0.28}]
        rect m1 [expr {$strip_x(0) - $head_half}] [expr {$string_y + 0.03}] \
            [expr {$strip_x(0) + $head_half}] [expr {$string_y + 0.53}]
    } else {
        set rtop_y [expr {$strip_top(0) - 0.28}]
    }

    # trim inverters for all but the last level just left of their levels' first switch,
    # which keeps the rails short, in one n-well column with its own n-tap; the well and
    # the tap run down into the gating row
    set invert_n_x [expr {$node_x([expr {$strips - $taps}]) - 2.0}]
    set well_x2 [expr {$invert_n_x - 1.0}]
    set invert_p_x [expr {$well_x2 - 1.0}]
    set well_tap [expr {$invert_p_x - 1.8}]
    set well_x1 [expr {$well_tap - 0.5}]
    set well_y1 [expr {$y0 + $gate_well_y}]
    set well_y2 [expr {$centre(0) + $rail_y + 0.2}]
    rect nwell $well_x1 $well_y1 $well_x2 $well_y2
    tap_paint n $well_tap [expr {$y0 + $gate_tap_y}] [expr {$well_tap + 0.6}] [expr {$well_y2 - 0.3}]

    # substrate ties: the ring, a strip under the string, and one under every level, so
    # every switch is within a few microns of a tie; the ring's side at the head end
    # stops at the strip under the string, which leaves the corner under the head open
    tap_paint p $x0 $y0 $ring_x2 [expr {$y0 + $ring_width}]
    tap_paint p $x0 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
    tap_paint p $x0 $under_y [expr {$x0 + $ring_width}] $ring_y2
    tap_paint p [expr {$ring_x2 - $ring_width}] $y0 $ring_x2 $ring_y2
    tap_paint p $x0 $under_y $ring_x2 [expr {$under_y + 0.6}]
    for {set level 0} {$level < $levels} {incr level} {
        tap_paint p [expr {$well_x2 + 0.5}] [expr {$centre($level) - $tie_y - 0.3}] \
            $ring_x2 [expr {$centre($level) - $tie_y + 0.3}]
    }

    # tree, leaf k on tap k; odd nodes switch on the true bit and take their gate from
    # the rail above, even ones from the complement rail below
    set upper {}
    for {set tap 0} {$tap < $taps} {incr tap} {
        set s [expr {$strips - 1 - $tap}]
        lappend upper [list $node_x($s) $node_y($s)]
    }
    for {set level 0} {$level < $levels} {incr level} {
        set c $centre($level)
        set is_last [expr {$level == $levels - 1}]
        set rail_x1 [expr {$invert_p_x - 0.23}]
        set rail_x2 0
        for {set index 0} {$index < [llength $upper]} {incr index} {
            lassign [lindex $upper $index] drain_x node_top
            set side [expr {$index % 2 ? "top" : "bottom"}]
            set key [expr {$is_last ? $last($side) : $switch($side)}]
            set gate_y [expr {$index % 2 ? $c + $rail_y : $c - $rail_y}]
            set x [expr {$drain_x - [dict get $geometry($key) left]}]
            lassign [place_mos $key $x $gate_y] left right bottom top
            stub $left [expr {$top - 0.1}] $node_top
            if {$is_last} {
                stub $right [expr {$bottom + 0.1}] [expr {$c - $tie_y}]
                lappend last_x $left $right
            } else {
                stub $right [expr {$bottom + 0.1}] [expr {$c - $bar_y}]
                lappend source_x([expr {$index / 2}]) $right
            }
            set rail_x2 [expr {max($rail_x2, $right + 0.3)}]
        }

        # each pair's sources joined on a bar, whose middle is the next level's drain
        set upper {}
        foreach pair [lsort -integer [array names source_x]] {
            lassign [lsort -real $source_x($pair)] xa xb
            rect m1 [expr {$xa - 0.2}] [expr {$c - $bar_y - 0.15}] [expr {$xb + 0.2}] [expr {$c - $bar_y + 0.15}]
            lappend upper [list [expr {($xa + $xb) / 2}] [expr {$c - $bar_y}]]
        }
        array unset source_x
        if {$is_last} break

        # inverter: gates on the true rail, drains down to the complement rail
        lassign [place_mos $invert_p $invert_p_x [expr {$c + $rail_y}]] p_left p_right p_bottom p_top
        lassign [place_mos $invert_n $invert_n_x [expr {$c + $rail_y}]] n_left n_right n_bottom n_top
        set p_mid [expr {($p_bottom + $p_top) / 2}]
        set n_mid [expr {($n_bottom + $n_top) / 2}]
        rect m1 [expr {$well_tap + 0.3}] [expr {$p_mid - 0.115}] $p_left [expr {$p_mid + 0.115}]
        stub $p_right $p_mid [expr {$c - $rail_y}]
        stub $n_left $n_mid [expr {$c - $rail_y}]
        stub $n_right $n_mid [expr {$c - $tie_y}]
        rail $rail_x1 $rail_x2 [expr {$c + $rail_y}]
        rail [expr {$p_right - 0.2}] $rail_x2 [expr {$c - $rail_y}]
        dict set result $bus$level [list [expr {$invert_p_x - 0.23}] [expr {$c + $rail_y - 0.115}] \
            [expr {$invert_p_x + 0.23}] [expr {$c + $rail_y + 0.115}]]
    }

    # gating row between the last level's two switches: the last bit's inverter and a
    # nor of each polarity with the range signal, whose outputs drive the last level's
    # rails; the 32.768 kHz row also inverts core_lf into its own range signal
    set top_bit $bus[expr {$levels - 1}]
    set on ${top_bit}_on
    set off ${top_bit}b_on
    set columns [list \
        [list $range $on a_mid vss $on left nor_p] \
        [list ${top_bit}b a_mid vdd $on vss right nor_p] \
        [list $top_bit ${top_bit}b vdd ${top_bit}b vss right invert_p] \
        [list $top_bit vdd b_mid vss $off left nor_p] \
        [list $range b_mid $off $off vss right nor_p]]
    if {$range ne "core_lf"} {
        set columns [linsert $columns 0 [list core_lf vdd $range vss $range left invert_p]]
    }
    lassign [lsort -real $last_x] first_x
    set last_right [lindex [lsort -real $last_x] end]
    set row_width [expr {[llength $columns] * $gate_pitch}]
    set row_x0 [expr {($first_x + $last_right - $row_width) / 2 + $gate_pitch / 2}]
    set c $centre([expr {$levels - 1}])
    set outputs [dict create $on [expr {$c + $rail_y}] $off [expr {$c - $rail_y}]]
    set row [gating_row $row_x0 $y0 $columns $outputs [list $range]]
    set stubs [dict get $row stubs]
    set rail_x1 [expr {min([tcl::mathfunc::min {*}$stubs], $first_x) - 0.3}]
    set rail_x2 [expr {max([tcl::mathfunc::max {*}$stubs], $last_right) + 0.3}]
    rail $rail_x1 $rail_x2 [expr {$c + $rail_y}]
    rail $rail_x1 $rail_x2 [expr {$c - $rail_y}]
    set row_x2 [expr {$row_x0 + $row_width - $gate_pitch / 2}]
    rect nwell $well_x1 $well_y1 [expr {$row_x2 + 0.2}] [expr {$y0 + $gate_tap_y + 0.8}]
    tap_paint n $well_tap [expr {$y0 + $gate_tap_y}] $row_x2 [expr {$y0 + $gate_tap_y + 0.6}]
    dict set result $top_bit [lindex [dict get $row $top_bit] 0]
    dict set result core_lf [lindex [dict get $row core_lf] 0]

    dict set result rtop [list [expr {$strip_x(0) - $head_half}] [expr {$rtop_y - 0.25}] \
        [expr {$strip_x(0) + $head_half}] [expr {$rtop_y + 0.25}]]
    dict set result vdd [list [expr {$well_tap + 0.09}] [expr {$y0 + $gate_tap_y + 0.09}] \
        [expr {$well_tap + 0.51}] [expr {$well_y2 - 0.39}]]
    dict set result vss [list [expr {$x0 + 0.09}] [expr {$y0 + 0.09}] [expr {$ring_x2 - 0.09}] [expr {$y0 + 0.91}]]
    dict set result well [list $well_x1 $well_x2]
    dict set result size [list [expr {$ring_x2 - $x0}] [expr {$ring_y2 - $y0}]]
    dict set result band [expr {$string_y - $y0}]
    return $result
}

foreach spec $strings {
    set prefix [dict get $spec prefix]
    set lengths [read_segments cells/hko_rtim.spice $prefix [dict get $spec resistor]]
    lappend drawn [timing_string hko_rtim_${prefix}string $lengths $spec]
}
lassign $drawn fast slow
lassign [dict get $fast size] fast_width fast_height
lassign [dict get $slow size] slow_width slow_height
set band [dict get $fast band]
if {abs($band - [dict get $slow band]) > 0.001} {error "the two tree bands differ"}

# placement: the lower string turned about its own origin, with its ring's lower side
# centred on the strip under the upper string and the strip under its own string inside
# the upper string's ring, so that the two trees share one band
set fast_y [expr {$slow_height - $band + 0.825}]
set slow_x $slow_width
set slow_y [expr {$fast_y + $band - 0.825}]
proc at {which box} {
    global fast_y slow_x slow_y
    lassign $box x1 y1 x2 y2
    if {$which eq "fast"} {return [list $x1 [expr {$y1 + $fast_y}] $x2 [expr {$y2 + $fast_y}]]}
    return [list [expr {$slow_x - $x2}] [expr {$slow_y - $y2}] [expr {$slow_x - $x1}] [expr {$slow_y - $y1}]]
}
proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

load hko_rtim_parts -silent
bx 0 $fast_y 0 $fast_y
getcell hko_rtim_string child 0 0
bx $slow_x $slow_y $slow_x $slow_y
getcell hko_rtim_lf_string 180 child 0 0

# rtop of the lower string up to the upper string's rtop on metal3, over both trees
lassign [centre [at fast [dict get $fast rtop]]] fast_rtop_x fast_rtop_y
lassign [centre [at slow [dict get $slow rtop]]] slow_rtop_x slow_rtop_y
foreach x [list $fast_rtop_x $slow_rtop_x] y [list $fast_rtop_y $slow_rtop_y] {
    via1 $x $y
    via2 $x $y
}
rect m3 [expr {$slow_rtop_x - 0.2}] $slow_rtop_y [expr {$slow_rtop_x + 0.2}] [expr {$fast_rtop_y + 0.2}]
rect m3 $fast_rtop_x [expr {$fast_rtop_y - 0.2}] [expr {$slow_rtop_x + 0.2}] [expr {$fast_rtop_y + 0.2}]

# core_lf from the upper gating row to the lower one on metal2, through the gap between
# the two inverter columns
set fast_well_x1 [lindex [dict get $fast well] 0]
set slow_well_x2 [expr {$slow_x - [lindex [dict get $slow well] 0]}]
set gap_x [expr {($fast_well_x1 + $slow_well_x2) / 2}]
lassign [centre [at fast [dict get $fast core_lf]]] x1 y1
lassign [centre [at slow [dict get $slow core_lf]]] x2 y2
via1 $x1 $y1
via1 $x2 $y2
rect m2 $gap_x [expr {$y1 - 0.14}] $x1 [expr {$y1 + 0.14}]
rect m2 [expr {$gap_x - 0.14}] [expr {$y1 - 0.14}] [expr {$gap_x + 0.14}] [expr {$y2 + 0.14}]
rect m2 $x2 [expr {$y2 - 0.14}] $gap_x [expr {$y2 + 0.14}]
set port_box(core_lf) [list metal2 [expr {$gap_x - 0.14}] [expr {($y1 + $y2) / 2 - 0.2}] \
    [expr {$gap_x + 0.14}] [expr {($y1 + $y2) / 2 + 0.2}]]

# the two n-tap columns joined on metal1 at the height of the upper gating row's n-tap strip
lassign [centre [at fast [dict get $fast vdd]]] fast_tap_x
lassign [centre [at slow [dict get $slow vdd]]] slow_tap_x
set vdd_y [expr {$fast_y + $gate_tap_y + 0.3}]
rect m1 $slow_tap_x [expr {$vdd_y - 0.2}] $fast_tap_x [expr {$vdd_y + 0.2}]

# port labels on metal in the top cell
set port_box(vdd) [concat metal1 [at fast [dict get $fast vdd]]]
set port_box(rtop) [concat metal1 [at fast [dict get $fast rtop]]]
set port_box(vss) [list metal1 0.09 [expr {$fast_y + 0.09}] 0.91 [expr {$fast_y + $band - 0.91}]]
foreach bit {0 1 2 3 4} {
    set port_box(t$bit) [concat metal1 [at fast [dict get $fast t$bit]]]
    set port_box(t_lf$bit) [concat metal1 [at slow [dict get $slow t_lf$bit]]]
}
set port_index 0
foreach net {vdd vss rtop core_lf t0 t1 t2 t3 t4 t_lf0 t_lf1 t_lf2 t_lf3 t_lf4} {
    lassign $port_box($net) layer x1 y1 x2 y2
    bx $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr port_index]
    puts "port $net: $layer at x [format %.2f [expr {($x1 + $x2) / 2}]] y [format %.2f [expr {($y1 + $y2) / 2}]] um"
}

# flat copy for the checks
flatten hko_rtim
load hko_rtim
select top cell
lassign [lmap v [select bbox] {i2um $v}] x1 y1 x2 y2
select clear
gds write $out_dir/hko_rtim.gds
save $out_dir/hko_rtim
puts "hko_rtim: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
quit -noprompt
