# hko_rtim layout from the kit's device generators, wired with straight metal.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hko_rtim.tcl

set out_dir build/layout
file mkdir $out_dir

set cell_name hko_rtim
source layout/draw.tcl

# device sizes
set resistor sky130_fd_pr__res_high_po_1p41
set size(switch)   {w 4 l 0.15}
set size(invert_p) {w 1 l 0.5}
set size(invert_n) {w 0.5 l 0.5}

# drawing rules
# the generator's own pitch for strips side by side, and the half widths of a strip
# and of its head metal
set strip_pitch 1.89
set strip_half 0.705
set head_half 0.655
# the dummies stand a little further out, so that the pad of the end tap in the last
# gap keeps its spacing to the dummy's head
set dummy_gap 0.6
set ring_width 1.0
set ring_clearance 1.2
# each tree level, measured from its centre: the rails, the bar that joins a pair of
# sources, and the substrate tie below
set level_pitch 7.2
set rail_y 2.275
set bar_y 3.05
set tie_y 4.2

# strip lengths in order from rtop, from the generated schematic
proc read_segments {path} {
    global resistor
    set file [open $path]
    set lengths {}
    foreach line [split [read $file] \n] {
        if {[regexp "^xr\\S* \\S+ \\S+ \\S+ $resistor l=(\\S+)" $line -> length]} {
            lappend lengths $length
        }
    }
    close $file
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

# one timing string with its dummies, tap tree, trim inverters and substrate ring, its
# lower left corner at x0 y0; the string's last 2^levels nodes are the taps, and the
# result holds a box on metal for every port and the size
proc timing_string {x0 y0 lengths gates} {
    global resistor geometry strip_pitch strip_half head_half dummy_gap ring_width ring_clearance
    global level_pitch rail_y bar_y tie_y
    set levels [llength $gates]
    set strips [llength $lengths]
    set taps [expr {1 << $levels}]

    # device cells, before the drawing cell is loaded
    foreach length [lsort -unique $lengths] {
        set strip($length) [device_cell $resistor [list l $length guard 0]]
    }
    set switch(top) [mos_cell sky130_fd_pr__nfet_01v8 switch top]
    set switch(bottom) [mos_cell sky130_fd_pr__nfet_01v8 switch bottom]
    set invert_p [mos_cell sky130_fd_pr__pfet_01v8 invert_p top]
    set invert_n [mos_cell sky130_fd_pr__nfet_01v8 invert_n top]
    set drain_offset [expr {-[dict get $geometry($switch(top)) left]}]
    load hko_rtim_parts -silent

    # the string sits right above tree level 0, so that every tap drops straight onto
    # its first switch
    for {set level 0} {$level < $levels} {incr level} {
        set centre($level) [expr {$y0 + $tie_y + 0.3 + ($levels - 1 - $level) * $level_pitch}]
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

    # dummies tied to the ring at both ends
    foreach side {0 1} length [list [lindex $lengths 0] [lindex $lengths end]] \
        ring_x [list [expr {$x0 + 0.09}] [expr {$ring_x2 - 0.09}]] {
        set dummy_top [place_strip $strip($length) $dummy_x($side) $string_y]
        set head_x [expr {$dummy_x($side) + ($side ? -$head_half : $head_half)}]
        rect m1 $ring_x [expr {$string_y + 0.03}] $head_x [expr {$string_y + 0.53}]
        rect m1 $ring_x [expr {$dummy_top - 0.53}] $head_x [expr {$dummy_top - 0.03}]
    }

    # junctions alternate bottom and top, from rtop at the top of the first strip; a top
    # junction's metal reaches up to the higher of its two heads, and every node's via
    # sits in the gap after its strip
    for {set s 0} {$s < $strips} {incr s} {
        set next [expr {$s + 1}]
        set node_x($s) [expr {$strip_x($s) + $strip_pitch / 2}]
        set far_x [expr {$next < $strips ? $strip_x($next) + $head_half : $node_x($s) + 0.18}]
        if {$s % 2 == 0} {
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

    # trim inverters just left of their levels' first switch, which keeps the rails
    # short, in one n-well column with its own n-tap
    set invert_n_x [expr {$node_x([expr {$strips - $taps}]) - 2.0}]
    set well_x2 [expr {$invert_n_x - 1.0}]
    set invert_p_x [expr {$well_x2 - 1.0}]
    set well_tap [expr {$invert_p_x - 1.8}]
    set well_x1 [expr {$well_tap - 0.5}]
    set well_y1 [expr {$centre([expr {$levels - 1}]) - $rail_y - 0.2}]
    set well_y2 [expr {$centre(0) + $rail_y + 0.2}]
    rect nwell $well_x1 $well_y1 $well_x2 $well_y2
    tap_paint n $well_tap [expr {$well_y1 + 0.3}] [expr {$well_tap + 0.6}] [expr {$well_y2 - 0.3}]

    # substrate ties: the ring, a strip under the string, and one under every level but
    # the last, which the ring's bottom side serves, so every switch is within a few
    # microns of a tie
    tap_paint p $x0 $y0 $ring_x2 [expr {$y0 + $ring_width}]
    tap_paint p $x0 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
    tap_paint p $x0 $y0 [expr {$x0 + $ring_width}] $ring_y2
    tap_paint p [expr {$ring_x2 - $ring_width}] $y0 $ring_x2 $ring_y2
    tap_paint p $x0 [expr {$centre(0) + $rail_y + 0.6}] $ring_x2 [expr {$centre(0) + $rail_y + 1.2}]
    for {set level 0} {$level < $levels - 1} {incr level} {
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
        set rail_x2 0
        for {set index 0} {$index < [llength $upper]} {incr index} {
            lassign [lindex $upper $index] drain_x node_top
            set side [expr {$index % 2 ? "top" : "bottom"}]
            set gate_y [expr {$index % 2 ? $c + $rail_y : $c - $rail_y}]
            lassign [place_mos $switch($side) [expr {$drain_x + $drain_offset}] $gate_y] left right bottom top
            stub $left [expr {$top - 0.1}] $node_top
            if {$level == $levels - 1} {
                stub $right [expr {$bottom + 0.1}] [expr {$c - $tie_y}]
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

        # inverter: gates on the true rail, drains down to the complement rail
        lassign [place_mos $invert_p $invert_p_x [expr {$c + $rail_y}]] p_left p_right p_bottom p_top
        lassign [place_mos $invert_n $invert_n_x [expr {$c + $rail_y}]] n_left n_right n_bottom n_top
        set p_mid [expr {($p_bottom + $p_top) / 2}]
        set n_mid [expr {($n_bottom + $n_top) / 2}]
        rect m1 [expr {$well_tap + 0.3}] [expr {$p_mid - 0.115}] $p_left [expr {$p_mid + 0.115}]
        stub $p_right $p_mid [expr {$c - $rail_y}]
        stub $n_left $n_mid [expr {$c - $rail_y}]
        stub $n_right $n_mid [expr {$c - $tie_y}]
        rail [expr {$invert_p_x - 0.23}] $rail_x2 [expr {$c + $rail_y}]
        rail [expr {$p_right - 0.2}] $rail_x2 [expr {$c - $rail_y}]
        dict set result [lindex $gates $level] [list [expr {$invert_p_x - 0.23}] [expr {$c + $rail_y - 0.115}] \
            [expr {$invert_p_x + 0.23}] [expr {$c + $rail_y + 0.115}]]
    }

    dict set result rtop [list [expr {$strip_x(0) - $head_half}] [expr {$strip_top(0) - 0.53}] \
        [expr {$strip_x(0) + $head_half}] [expr {$strip_top(0) - 0.03}]]
    dict set result vdd [list [expr {$well_tap + 0.09}] [expr {$well_y1 + 0.39}] \
        [expr {$well_tap + 0.51}] [expr {$well_y2 - 0.39}]]
    dict set result vss [list [expr {$x0 + 0.09}] [expr {$y0 + 0.09}] [expr {$ring_x2 - 0.09}] [expr {$y0 + 0.91}]]
    dict set result size [list [expr {$ring_x2 - $x0}] [expr {$ring_y2 - $y0}]]
    return $result
}

set drawn [timing_string 0 0 [read_segments cells/hko_rtim.spice] {t0 t1 t2 t3 t4}]

# port labels on metal in the top cell
set port_index 0
foreach net {vdd vss rtop t0 t1 t2 t3 t4} {
    bx {*}[dict get $drawn $net]
    label $net c metal1
    port make [incr port_index]
}

# flat copy for the checks
flatten hko_rtim
load hko_rtim
gds write $out_dir/hko_rtim.gds
save $out_dir/hko_rtim
lassign [dict get $drawn size] width height
puts "hko_rtim: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
