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
    {t0 rtim}
    {t1 rtim}
    {t2 rtim}
    {t3 rtim}
    {t4 rtim}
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
# the core keeps its own coordinates; the latch sits under the core's axis with its top
# edge facing the core, between the lanes of the comparator outputs, and the channel
# between them takes one track for the set nets and one for the reset nets
set place(core) {0 0 0}
lassign $bbox(core) core_x1 core_y1 core_x2 core_y2
lassign $bbox(latch) latch_x1 latch_y1 latch_x2 latch_y2
set track(rst) [expr {$core_y1 - $channel_margin}]
set track(set) [expr {$track(rst) - $channel_pitch}]
set latch_top [expr {$track(set) - $channel_margin}]
set place(latch) [list [expr {-($latch_x1 + $latch_x2) / 2}] [expr {$latch_top - $latch_y2}] 0]
set latch_bottom [expr {$latch_top - ($latch_y2 - $latch_y1)}]
set bottom_y [expr {$latch_bottom - $bottom_margin}]

# the resistor is mirrored, so that rtop, at the start of the string, lies next to the
# core's rtop exit on the left edge, level with it, and the trim inputs leave through
# the free corner under the string
lassign $bbox(rtim) rtim_x1 rtim_y1 rtim_x2 rtim_y2
set place(rtim) [list [expr {$core_x1 - $resistor_gap + $rtim_x1}] 0 1]
lassign [centre [block_label rtim rtop]] x rtop_y
lassign [centre [block_label core rtop metal3]] x core_rtop_y
set place(rtim) [list [lindex $place(rtim) 0] [expr {$core_rtop_y - $rtop_y}] 1]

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

# rtop straight across the gap on metal3
lassign [block_label rtim rtop] layer
lassign [centre [block_label rtim rtop]] x y
via_stack $x $y [level $layer] m3
lassign [block_label core rtop metal3] layer x1 y1 x2 y2
rect m3 $x [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]

# the resistor's vdd from its n-tap column to the core's vdd exit, on metal2 under the
# trim inputs' metal3, at the height nearest the exit that keeps clear of their rails,
# with a metal2 jog in the gap between the blocks where the two heights differ
lassign [block_label core vdd metal3] layer x1 y1 x2 vdd_y2
set exit_y [expr {$vdd_y2 - 0.2}]
lassign [block_label rtim vdd] layer strip_x1 strip_y1 strip_x2 strip_y2
set rails {}
foreach entry $pins {
    lassign $entry pin block
    if {$block eq "rtim"} {lappend rails [lindex [centre [block_label rtim $pin]] 1]}
}
proc clear_of {y rails} {
    foreach rail $rails {if {abs($rail - $y) < 0.6} {return 0}}
    return 1
}
for {set step 0} {$step < 40} {incr step} {
    set vdd_y [expr {$exit_y + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
    if {[clear_of $vdd_y $rails]} break
}
if {$step == 40 || $vdd_y < $strip_y1 + 0.4 || $vdd_y > $strip_y2 - 0.4} {error "no clear height for the resistor's vdd"}
set strip_x [expr {($strip_x1 + $strip_x2) / 2}]
via_stack $strip_x $vdd_y [level $layer] m2
set join_x [expr {$core_x1 - $resistor_gap / 2}]
rect m2 $strip_x [expr {$vdd_y - 0.14}] $join_x [expr {$vdd_y + 0.14}]
rect m2 [expr {$join_x - 0.14}] [expr {min($vdd_y, $exit_y) - 0.14}] [expr {$join_x + 0.14}] [expr {max($vdd_y, $exit_y) + 0.14}]
via2 $join_x $exit_y
rect m3 $join_x [expr {$exit_y - 0.2}] $x2 [expr {$exit_y + 0.2}]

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

# latch enable and supplies: its en and enb tracks and its rails carried out sideways
# to the lanes, core_en and the supplies on the left, enb on the right; the rails'
# metal1 starts a little inside the latch's edge
lassign $place(latch) latch_ox
foreach {net latch_net side} {core_en en left enb enb right vdd vdd left vss vss left} {
    lassign [centre [block_label core $net metal5]] lane_x
    lassign [block_label latch $latch_net] layer
    lassign [centre [block_label latch $latch_net]] x y
    set half [expr {$layer eq "metal1" ? 0.25 : 0.2}]
    if {$side eq "left"} {
        set edge [expr {$latch_ox + $latch_x1 + 0.5}]
    } else {
        set edge [expr {$latch_ox + $latch_x2 - 0.5}]
    }
    rect [level $layer] $edge [expr {$y - $half}] $lane_x [expr {$y + $half}]
    via_stack $lane_x $y [level $layer] m5
    set lane_end($net) $y
}
lassign [centre [block_label core enb metal5]] lane_x
rect m5 [expr {$lane_x - 0.8}] [expr {$lane_end(enb) - 0.71}] [expr {$lane_x + 0.8}] $core_y1

# pins to the bottom edge: core lanes on metal5, trim inputs on metal3 from their rails
# into the resistor's free corner and on metal4 down, clk_raw on metal2
set drop_x $strip_x
set drop_step [expr {[lindex $place(rtim) 2] ? $drop_pitch : -$drop_pitch}]
set port_index 0
foreach entry $pins {
    lassign $entry pin block
    switch -- $block {
        core {
            lassign [centre [block_label core $pin metal5]] x
            rect m5 [expr {$x - 0.8}] $bottom_y [expr {$x + 0.8}] $core_y1
            set pin_box [list metal5 [expr {$x - 0.8}] $bottom_y [expr {$x + 0.8}] [expr {$bottom_y + 0.4}]]
        }
        rtim {
            lassign [block_label rtim $pin] layer
            lassign [centre [block_label rtim $pin]] x y
            set drop_x [expr {$drop_x + $drop_step}]
            via_stack $x $y [level $layer] m3
            rect m3 $x [expr {$y - 0.2}] $drop_x [expr {$y + 0.2}]
            via3 $drop_x $y
            rect m4 [expr {$drop_x - 0.3}] $bottom_y [expr {$drop_x + 0.3}] $y
            set pin_box [list metal4 [expr {$drop_x - 0.3}] $bottom_y [expr {$drop_x + 0.3}] [expr {$bottom_y + 0.4}]]
        }
        latch {
            lassign [block_label latch $pin] layer x1 y1 x2 y2
            rect m2 $x1 $bottom_y $x2 $y1
            set pin_box [list metal2 $x1 $bottom_y $x2 [expr {$bottom_y + 0.4}]]
        }
    }
    lassign $pin_box layer x1 y1 x2 y2
    bx $x1 $y1 $x2 $y2
    label $pin c $layer
    port make [incr port_index]
    port use [expr {[info exists pin_use($pin)] ? $pin_use($pin) : "signal"}]
    port class [expr {[info exists pin_class($pin)] ? $pin_class($pin) : "input"}]
    puts "pin $pin: $layer at x [format %.2f [expr {($x1 + $x2) / 2}]] um"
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
gds write $out_dir/hokwakeosc.gds
# the abstract hides everything but the pins, and is written before the save, which
# would rename the cell after its path
lef write $out_dir/hokwakeosc.lef -hide
save $out_dir/hokwakeosc
puts "hokwakeosc: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
quit -noprompt
