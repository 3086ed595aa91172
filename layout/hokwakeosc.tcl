# hokwakeosc macro from the built hko_core, hko_rtim and hko_latch, wired with straight metal.
# Run from the project root after the three blocks:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hokwakeosc.tcl

set out_dir build/layout
path search [concat $out_dir [path search]]

set cell_name hokwakeosc
source layout/draw.tcl

# macro pins in port order, each with the block that it comes from
set pins {
    {vdd core}
    {vss core}
    {core_en core}
    {core_lf core}
    {t0 rtim}
    {t1 rtim}
    {t2 rtim}
    {t3 rtim}
    {t4 rtim}
    {t_lf0 rtim}
    {t_lf1 rtim}
    {t_lf2 rtim}
    {t_lf3 rtim}
    {t_lf4 rtim}
    {clk_raw latch}
}
set pin_use(vdd) power
set pin_use(vss) ground
set pin_class(vdd) inout
set pin_class(vss) inout
set pin_class(clk_raw) output

# drawing rules
set resistor_gap 2.0
set channel_pitch 2.0
set channel_margin 2.5
set bottom_margin 3.0
set drop_pitch 2.0

# labels of a built cell: name {layer x1 y1 x2 y2 port} in um
proc read_labels {cell} {
    global out_dir
    set file [open $out_dir/$cell.mag]
    set lines [split [read $file] \n]
    close $file
    set scale 0.01
    set labels {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [lindex $lines $i]
        if {[lindex $words 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]
        }
        if {[lindex $words 0] ni {rlabel flabel}} continue
        lassign $words tag layer x1 y1 x2 y2
        set port [string match "port *" [lindex $lines [expr {$i + 1}]]]
        dict lappend labels [lindex $words end] \
            [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}] $port]
    }
    return $labels
}

proc cell_bbox {cell} {
    load $cell -silent
    select top cell
    set bbox [lmap v [select bbox] {i2um $v}]
    select clear
    return $bbox
}

# a block's port label in macro coordinates, or with a layer the plain exit label of
# the net on that layer
proc block_label {block net {exit_layer ""}} {
    global labels place
    foreach entry [dict get $labels($block) $net] {
        lassign $entry layer x1 y1 x2 y2 is_port
        if {$exit_layer eq "" ? !$is_port : $is_port || $layer ne $exit_layer} continue
        lassign $place($block) ox oy flip
        if {$flip} {
            return [list $layer [expr {$ox - $x2}] [expr {$oy + $y1}] [expr {$ox - $x1}] [expr {$oy + $y2}]]
        }
        return [list $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    }
    error "$block has no label $net $exit_layer"
}
proc centre {label} {
    lassign $label layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# vias from one metal to another at one point; a metal3 or metal4 landing in between
# gets a pad of the minimum area
proc via_stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set k $first} {$k < $last} {incr k} {
        via[expr {$k + 1}] $x $y
        if {$k > $first && [lindex $levels $k] in {m3 m4}} {
            rect [lindex $levels $k] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}
proc level {layer} {return [string map {metal m} $layer]}

foreach block {core rtim latch} cell {hko_core hko_rtim hko_latch} {
    set cell_of($block) $cell
    set labels($block) [read_labels $cell]
    set bbox($block) [cell_bbox $cell]
}

# placement
# The latch sits under the core's axis with its top edge facing the core, between the
# lanes of the comparator outputs. The channel between them takes one track for the set
# nets and one for the reset nets. Everything is shifted so that the macro's lower-left
# corner, at the resistor's bottom edge, is the origin that the abstract is written from.
lassign $bbox(core) core_x1 core_y1 core_x2 core_y2
lassign $bbox(latch) latch_x1 latch_y1 latch_x2 latch_y2
lassign $bbox(rtim) rtim_x1 rtim_y1 rtim_x2 rtim_y2
set channel_height [expr {2 * $channel_margin + $channel_pitch + $latch_y2 - $latch_y1 + $bottom_margin}]
set shift_x [expr {$rtim_x2 - $rtim_x1 + $resistor_gap - $core_x1}]
set shift_y [expr {$channel_height - $core_y1}]
set place(core) [list $shift_x $shift_y 0]
lassign [lmap v $bbox(core) offset {0 1 0 1} {expr {$v + ($offset ? $shift_y : $shift_x)}}] \
    core_x1 core_y1 core_x2 core_y2

set track(rst) [expr {$core_y1 - $channel_margin}]
set track(set) [expr {$track(rst) - $channel_pitch}]
set latch_top [expr {$track(set) - $channel_margin}]
set place(latch) [list [expr {$shift_x - ($latch_x1 + $latch_x2) / 2}] [expr {$latch_top - $latch_y2}] 0]
set latch_bottom [expr {$latch_top - ($latch_y2 - $latch_y1)}]
set bottom_y [expr {$latch_bottom - $bottom_margin}]

# the resistor is mirrored, so that rtop at the start of its upper string faces the
# core's rtop exit across the gap, and it stands on the bottom edge
set place(rtim) [list [expr {$core_x1 - $resistor_gap + $rtim_x1}] [expr {$bottom_y - $rtim_y1}] 1]
set gap_x [expr {$core_x1 - $resistor_gap / 2}]

load hokwakeosc_parts -silent
foreach block {core rtim latch} {
    lassign $place($block) ox oy flip
    bx $ox $oy $ox $oy
    if {$flip} {
        getcell $cell_of($block) h child 0 0
    } else {
        getcell $cell_of($block) child 0 0
    }
}

# rtop and the resistor's vdd each cross the gap on metal3, with a jog in the gap down
# to the core's exit
set gap_spans {}
foreach net {rtop vdd} {
    lassign [block_label rtim $net] layer
    lassign [centre [block_label rtim $net]] x y
    via_stack $x $y [level $layer] m3
    lassign [block_label core $net metal3] layer x1 y1 x2 y2
    set exit_y [expr {($y1 + $y2) / 2}]
    rect m3 $x [expr {$y - 0.2}] $gap_x [expr {$y + 0.2}]
    rect m3 [expr {$gap_x - 0.2}] [expr {min($y, $exit_y) - 0.2}] [expr {$gap_x + 0.2}] [expr {max($y, $exit_y) + 0.2}]
    rect m3 $gap_x [expr {$exit_y - 0.2}] $x2 [expr {$exit_y + 0.2}]
    foreach span $gap_spans {
        if {min($y, $exit_y) < [lindex $span 1] + 1 && max($y, $exit_y) > [lindex $span 0] - 1} {
            error "the jogs of rtop and vdd overlap in the gap"
        }
    }
    lappend gap_spans [list [expr {min($y, $exit_y)}] [expr {max($y, $exit_y)}]]
}

# the resistor's vss ring joins the core's substrate ring, which is vss, on metal1
lassign [centre [block_label rtim vss]] x y
rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$core_x1 + 0.5}] [expr {$y + 0.2}]

# the core's vbpm joins vbp outside its right edge
lassign [block_label core vbp metal3] layer x1 y1 x2 y2
lassign [block_label core vbpm metal3] layer bx1 by1 bx2 by2
rect m3 $x2 [expr {min($y1, $by1)}] [expr {$x2 + 0.6}] [expr {max($y2, $by2)}]

# comparator outputs and reset lines: each lane down to its channel track, metal4 to
# the latch pin, and a metal2 stub into the pin
foreach net {rst_a rst_b set_a set_b} {
    lassign [centre [block_label core $net metal5]] lane_x
    set ty $track([string range $net 0 2])
    lassign [block_label latch $net] layer x1 y1 x2 y2
    set pin_x [expr {($x1 + $x2) / 2}]
    rect m5 [expr {$lane_x - 0.8}] [expr {$ty - 0.71}] [expr {$lane_x + 0.8}] $core_y1
    via4 $lane_x $ty
    rect m4 $lane_x [expr {$ty - 0.3}] $pin_x [expr {$ty + 0.3}]
    via_stack $pin_x $ty m2 m4
    rect m2 $x1 $y2 $x2 $ty
}

# supply pins
# core_lf and core_en step outwards on metal5 under the core, so that vdd widens into a
# pin over their former lanes; vss widens the other way under the set and reset tracks
set m5_half 0.8
set m5_space 1.8
set m5_pitch [expr {2 * $m5_half + $m5_space}]
set pin_width 6.0
foreach net {core_lf core_en vdd vss} {
    lassign [centre [block_label core $net metal5]] lane_at($net)
}
if {!($lane_at(core_lf) < $lane_at(core_en) && $lane_at(core_en) < $lane_at(vdd) && $lane_at(vdd) < $lane_at(vss))} {
    error "the core's lanes are not in the order core_lf core_en vdd vss"
}
set step_y(core_lf) [expr {$core_y1 - $m5_space - $m5_half}]
set step_y(core_en) [expr {$step_y(core_lf) - $m5_pitch}]
set drop_x(core_en) [expr {$lane_at(core_lf) - $m5_pitch}]
set drop_x(core_lf) [expr {$drop_x(core_en) - $m5_pitch}]
foreach net {core_lf core_en} {
    rect m5 [expr {$lane_at($net) - $m5_half}] [expr {$step_y($net) - $m5_half}] [expr {$lane_at($net) + $m5_half}] $core_y1
    rect m5 [expr {$drop_x($net) - $m5_half}] [expr {$step_y($net) - $m5_half}] [expr {$lane_at($net) + $m5_half}] [expr {$step_y($net) + $m5_half}]
    rect m5 [expr {$drop_x($net) - $m5_half}] $bottom_y [expr {$drop_x($net) + $m5_half}] [expr {$step_y($net) + $m5_half}]
}
set pin_box(vdd) [list [expr {$drop_x(core_en) + $m5_half + $m5_space}] $bottom_y \
    [expr {$lane_at(vdd) + $m5_half}] [expr {$step_y(core_en) - $m5_half - $m5_space}]]
set pin_box(vss) [list [expr {$lane_at(vss) - $m5_half}] $bottom_y \
    [expr {$lane_at(vss) - $m5_half + $pin_width}] [expr {$track(set) - 0.71 - $m5_space}]]
foreach net {vdd vss} {
    rect m5 [expr {$lane_at($net) - $m5_half}] $bottom_y [expr {$lane_at($net) + $m5_half}] $core_y1
    rect m5 {*}$pin_box($net)
    lassign $pin_box($net) x1 y1 x2 y2
    if {$x2 - $x1 < 5.0} {error "the $net pin is [format %.2f [expr {$x2 - $x1}]] um wide"}
}
set drop_x(vdd) $lane_at(vdd)
set drop_x(vss) $lane_at(vss)

# latch enable and supplies: its en and enb tracks and its rails carried out sideways
# to the lanes, core_en and the supplies on the left, enb on the right; the rails'
# metal1 starts a little inside the latch's edge
lassign [centre [block_label core enb metal5]] drop_x(enb)
lassign $place(latch) latch_ox
foreach {net latch_net side} {core_en en left enb enb right vdd vdd left vss vss left} {
    lassign [block_label latch $latch_net] layer
    lassign [centre [block_label latch $latch_net]] x y
    set half [expr {$layer eq "metal1" ? 0.25 : 0.2}]
    if {$side eq "left"} {
        set edge [expr {$latch_ox + $latch_x1 + 0.5}]
    } else {
        set edge [expr {$latch_ox + $latch_x2 - 0.5}]
    }
    rect [level $layer] $edge [expr {$y - $half}] $drop_x($net) [expr {$y + $half}]
    via_stack $drop_x($net) $y [level $layer] m5
    set lane_end($net) $y
}
lassign [centre [block_label core enb metal5]] lane_x
rect m5 [expr {$lane_x - 0.8}] [expr {$lane_end(enb) - 0.71}] [expr {$lane_x + 0.8}] $core_y1

# core_lf of the resistor drops on metal4 from its label between the inverter columns
# and runs on metal3 over the lower string to the core's stepped lane
set link_y [expr {$bottom_y + $bottom_margin}]
lassign [block_label rtim core_lf] layer
lassign [centre [block_label rtim core_lf]] lf_x lf_y
via_stack $lf_x $lf_y [level $layer] m4
rect m4 [expr {$lf_x - 0.3}] [expr {$link_y - 0.3}] [expr {$lf_x + 0.3}] $lf_y
via3 $lf_x $link_y
rect m3 $lf_x [expr {$link_y - 0.2}] $drop_x(core_lf) [expr {$link_y + 0.2}]
via_stack $drop_x(core_lf) $link_y m3 m5

# trim inputs: a label alone in its column drops straight on metal4; labels that share a
# column jog on metal3 outwards, away from core_lf's drop between the columns
set drops [list $lf_x]
foreach entry $pins {
    lassign $entry pin block
    if {$block ne "rtim"} continue
    lassign [centre [block_label rtim $pin]] x
    lappend column([format %.2f $x]) [list $pin $x]
}
foreach {key members} [array get column] {
    set step [expr {$key > $lf_x ? $drop_pitch : -$drop_pitch}]
    set x $key
    foreach member $members {
        lassign $member pin label_x
        set x [expr {[llength $members] > 1 ? $x + $step : $label_x}]
        set drop_x($pin) $x
        foreach other $drops {
            if {abs($other - $x) < $drop_pitch - 0.01} {error "the drop of $pin meets another at x = $x"}
        }
        lappend drops $x
    }
}

# pins to the bottom edge: supplies and enables on metal5, trim inputs on metal4,
# clk_raw on metal2
set port_index 0
foreach entry $pins {
    lassign $entry pin block
    switch -- $block {
        core {
            if {$pin in {vdd vss}} {
                set pin_box($pin) [concat metal5 $pin_box($pin)]
            } else {
                set x $drop_x($pin)
                set pin_box($pin) [list metal5 [expr {$x - $m5_half}] $bottom_y [expr {$x + $m5_half}] [expr {$bottom_y + 0.4}]]
            }
        }
        rtim {
            lassign [block_label rtim $pin] layer
            lassign [centre [block_label rtim $pin]] x y
            set x2 $drop_x($pin)
            if {$x2 != $x} {
                via_stack $x $y [level $layer] m3
                rect m3 $x [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
                via3 $x2 $y
            } else {
                via_stack $x $y [level $layer] m4
            }
            rect m4 [expr {$x2 - 0.3}] $bottom_y [expr {$x2 + 0.3}] $y
            set pin_box($pin) [list metal4 [expr {$x2 - 0.3}] $bottom_y [expr {$x2 + 0.3}] [expr {$bottom_y + 0.4}]]
        }
        latch {
            lassign [block_label latch $pin] layer x1 y1 x2 y2
            rect m2 $x1 $bottom_y $x2 $y1
            set pin_box($pin) [list metal2 $x1 $bottom_y $x2 [expr {$bottom_y + 0.4}]]
        }
    }
    lassign $pin_box($pin) layer x1 y1 x2 y2
    bx $x1 $y1 $x2 $y2
    label $pin c $layer
    port make [incr port_index]
    port use [expr {[info exists pin_use($pin)] ? $pin_use($pin) : "signal"}]
    port class [expr {[info exists pin_class($pin)] ? $pin_class($pin) : "input"}]
    puts "pin $pin: $layer [format %.2f [expr {$x2 - $x1}]] um wide at x [format %.2f [expr {($x1 + $x2) / 2}]] um"
}

# plain labels on the core's inner nets, so that the extraction keeps their names
foreach net {enb rtop rst_a rst_b set_a set_b vd vg vbp vcas ramp_a ramp_b} {
    bx {*}[lrange [block_label core $net] 1 end]
    label $net c [lindex [block_label core $net] 0]
}

# flat copy for the checks, with the top cell's labels only
flatten -dotoplabels hokwakeosc
load hokwakeosc
select top cell
lassign [lmap v [select bbox] {i2um $v}] x1 y1 x2 y2
select clear
if {abs($x1) > 0.001 || abs($y1) > 0.001} {error "the lower-left corner is at $x1 $y1, not at the origin"}
gds write $out_dir/hokwakeosc.gds
# the abstract hides everything but the pins, and is written before the save, which
# would rename the cell after its path
lef write $out_dir/hokwakeosc.lef -hide
save $out_dir/hokwakeosc
puts "hokwakeosc: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
quit -noprompt
