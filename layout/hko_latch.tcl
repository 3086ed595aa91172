# hko_latch layout from the kit's device generators, wired with straight metal.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hko_latch.tcl

set out_dir build/layout
file mkdir $out_dir

set cell_name hko_latch
source layout/draw.tcl

# device sizes
set size(drive_p) {w 1 l 0.25}
set size(drive_n) {w 1 l 0.15}
set size(set_p)   {w 1.5 l 0.25}
set size(reset_p) {w 2 l 0.25}
set size(state_p) {w 1 l 0.25}
set size(small_n) {w 0.5 l 0.15}
set size(clock_p) {w 3 l 0.25}
set size(clock_n) {w 1.5 l 0.15}

set kind(p) sky130_fd_pr__pfet_01v8
set kind(n) sky130_fd_pr__nfet_01v8

# columns from left to right, each a pfet over the nfet that shares its gate:
# gate, pfet size, its left and right nets, nfet size, its left and right nets,
# and the side of the gate via
# the rst_a driver sits at the left end and the rst_b driver at the right end as
# its mirror image, each next to its own comparator input
# the state inverter and the clock buffer sit in the middle, between the two
# halves of the latch
set columns {
    {en    drive_p vdd rst_a         drive_n vss rst_a_mid left}
    {qn    drive_p rst_a vdd         drive_n rst_a_mid rst_a left}
    {set_a set_p vdd set_mid         small_n vss qb left}
    {q     set_p set_mid qb          small_n qb vss left}
    {q     state_p vdd qn            small_n vss qn left}
    {qn    clock_p vdd clk_raw       clock_n vss clk_raw left}
    {qb    reset_p q reset_mid       small_n vss q left}
    {enb   reset_p reset_mid reset_top small_n q vss left}
    {set_b reset_p reset_top vdd     small_n vss q left}
    {q     drive_p vdd rst_b         drive_n rst_b rst_b_mid right}
    {en    drive_p rst_b vdd         drive_n rst_b_mid vss right}
}

# metal3 tracks between the rows, counted up from the nmos row
# rst_a and rst_b share a height, so both reset nets carry the same wiring
set track(en)    0
set track(enb)   1
set track(qn)    2
set track(q)     3
set track(qb)    4
set track(rst_a) 5
set track(rst_b) 5

# ports leaving on metal2 at the top (towards the core) or the bottom edge
set port_edge(set_a) top
set port_edge(set_b) top
set port_edge(rst_a) top
set port_edge(rst_b) top
set port_edge(clk_raw) bottom
# en and enb take their tracks out to both side edges

# drawing rules
set pitch 1.5
set gate_offset 0.75
set track_pitch 0.8
set track_margin 0.7
set rail_height 0.8
set rail_gap 0.5
set edge_margin 1.25

# device cells and their extents about the gate pad, which faces the tracks
foreach column $columns {
    lassign $column gate psize pleft pright nsize nleft nright side
    set pkey [device_cell $kind(p) [dict merge $size($psize) {nf 1 guard 0 topc 0 botc 1}]]
    set nkey [device_cell $kind(n) [dict merge $size($nsize) {nf 1 guard 0 topc 1 botc 0}]]
    lappend column_keys [list $pkey $nkey]
}
set p_reach 0
set n_reach 0
foreach keys $column_keys {
    lassign $keys pkey nkey
    set g $geometry($pkey)
    set p_reach [expr {max($p_reach, [dict get $g top] - [dict get $g gate_y] - 0.05)}]
    set g $geometry($nkey)
    set n_reach [expr {max($n_reach, [dict get $g gate_y] - 0.05 - [dict get $g bottom])}]
}

# heights: vss rail, nmos row, tracks, pmos row, vdd rail
set track_count [expr {[tcl::mathfunc::max {*}[lmap net [array names track] {set track($net)}]] + 1}]
set n_pad_y [expr {$rail_height + $rail_gap + $n_reach}]
set p_pad_y [expr {$n_pad_y + 2 * $track_margin + ($track_count - 1) * $track_pitch}]
set vdd_rail_y [expr {$p_pad_y + $p_reach + $rail_gap}]
set top_y [expr {$vdd_rail_y + $rail_height + 0.2}]
proc track_y {net} {
    global n_pad_y track_margin track_pitch track
    return [expr {$n_pad_y + $track_margin + $track($net) * $track_pitch}]
}
set column_count [llength $columns]
set axis_x [expr {$edge_margin + ($column_count - 1) * $pitch / 2}]
set left_x 0
set right_x [expr {2 * $edge_margin + ($column_count - 1) * $pitch}]

load hko_latch_parts -silent

# devices, source ties, jumpers and stubs column by column
# terminals: net x y row, with y on the via that a stub or port starts from
set terminals {}
for {set k 0} {$k < $column_count} {incr k} {
    lassign [lindex $columns $k] gate psize pleft pright nsize nleft nright side
    lassign [lindex $column_keys $k] pkey nkey
    set x [expr {$edge_margin + $k * $pitch}]
    foreach row {p n} key [list $pkey $nkey] left [list $pleft $nleft] right [list $pright $nright] {
        set g $geometry($key)
        if {$row eq "p"} {
            set oy [expr {$p_pad_y - [dict get $g gate_y] - 0.05}]
        } else {
            set oy [expr {$n_pad_y - [dict get $g gate_y] + 0.05}]
        }
        bx $x $oy $x $oy
        getcell [dict get $g cell] child 0 0
        set bottom [expr {$oy + [dict get $g bottom]}]
        set top [expr {$oy + [dict get $g top]}]
        foreach net [list $left $right] end {left right} {
            set sx [expr {$x + [dict get $g $end]}]
            set stripe($row,$k,$end) [list $net $sx $bottom $top]
            if {$net eq "vdd"} {
                rect m1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] [expr {$vdd_rail_y + 0.4}]
            } elseif {$net eq "vss"} {
                rect m1 [expr {$sx - 0.115}] [expr {$rail_height - 0.4}] [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
            }
        }
    }

    # gate bracket on metal1 from the pfet pad to the nfet pad, out beside the column
    set gx [expr {$x + ($side eq "left" ? -$gate_offset : $gate_offset)}]
    rect m1 $gx [expr {$p_pad_y - 0.115}] $x [expr {$p_pad_y + 0.115}]
    rect m1 $gx [expr {$n_pad_y - 0.115}] $x [expr {$n_pad_y + 0.115}]
    rect m1 [expr {$gx - 0.13}] [expr {$n_pad_y - 0.115}] [expr {$gx + 0.13}] [expr {$p_pad_y + 0.115}]
    set gy [expr {[info exists track($gate)] ? [track_y $gate] : $p_pad_y}]
    via1 $gx $gy
    lappend terminals [list $gate $gx $gy gate]
}

# neighbouring drains of one net are joined on metal1 inside their row
# the pair takes its stub on the terminal farther from the axis, which keeps the
# two drivers mirror images
for {set k 0} {$k < $column_count - 1} {incr k} {
    foreach row {p n} {
        lassign $stripe($row,$k,right) net x1 bottom top
        lassign $stripe($row,[expr {$k + 1}],left) other x2
        if {$net ne $other || $net in {vdd vss}} continue
        join_drains $row $x1 $x2 $bottom $top
        set inner [expr {abs($x1 - $axis_x) < abs($x2 - $axis_x) ? "$row,$k,right" : "$row,[expr {$k + 1}],left"}]
        set jumpered($inner) 1
    }
}

# drains that reach a track or a port get a via, at the end of the stripe that
# faces the tracks
foreach name [lsort [array names stripe]] {
    lassign $stripe($name) net sx bottom top
    if {[info exists jumpered($name)] || $net in {vdd vss}} continue
    if {![info exists track($net)] && ![info exists port_edge($net)]} continue
    set row [lindex [split $name ,] 0]
    set vy [expr {$row eq "p" ? $bottom + 0.13 : $top - 0.13}]
    via1 $sx $vy
    lappend terminals [list $net $sx $vy $row]
}

# metal2 stubs to the tracks, metal3 tracks
foreach t $terminals {
    lassign $t net x y row
    lappend net_terminals($net) $t
    if {![info exists track($net)] || $row eq "gate"} continue
    set ty [track_y $net]
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
}
foreach net [array names track] {
    set ty [track_y $net]
    set xs {}
    foreach t $net_terminals($net) {
        lappend xs [lindex $t 1]
        via2 [lindex $t 1] $ty
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in {en enb}} {
        set x1 $left_x
        set x2 $right_x
        set label_at($net) [list metal3 $x1 [expr {$ty - 0.2}] [expr {$x1 + 0.4}] [expr {$ty + 0.2}]]
    }
    rect m3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}

# clk_raw has no track, so its two drains, one over the other, are joined straight across
foreach net [array names net_terminals] {
    if {[info exists track($net)]} continue
    set drains [lmap t $net_terminals($net) {expr {[lindex $t 3] eq "gate" ? [continue] : $t}}]
    if {[llength $drains] == 2} {
        lassign $drains first second
        rect m2 [expr {min([lindex $first 1], [lindex $second 1]) - 0.14}] [lindex $first 2] \
            [expr {max([lindex $first 1], [lindex $second 1]) + 0.14}] [lindex $second 2]
    }
}

# ports on metal2 straight to the edge from the outermost via of the net
foreach net [array names port_edge] {
    set ys [lmap t $net_terminals($net) {lindex $t 2}]
    if {$port_edge($net) eq "top"} {
        set index [lsearch -real -exact $ys [tcl::mathfunc::max {*}$ys]]
        set x [lindex $net_terminals($net) $index 1]
        rect m2 [expr {$x - 0.14}] [lindex $ys $index] [expr {$x + 0.14}] $top_y
        set label_at($net) [list metal2 [expr {$x - 0.14}] [expr {$top_y - 0.4}] [expr {$x + 0.14}] $top_y]
    } else {
        set index [lsearch -real -exact $ys [tcl::mathfunc::min {*}$ys]]
        set x [lindex $net_terminals($net) $index 1]
        rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] [lindex $ys $index]
        set label_at($net) [list metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.4]
    }
}

# substrate and well ties as the two rails, one n-well over the pmos row
rect nwell $left_x [expr {$p_pad_y - 0.35}] $right_x $top_y
# the p-tap keeps its implant inside the cell's edge
tap_paint p [expr {$left_x + 0.15}] 0.15 [expr {$right_x - 0.15}] $rail_height
tap_paint n [expr {$left_x + 0.2}] $vdd_rail_y [expr {$right_x - 0.2}] [expr {$vdd_rail_y + $rail_height}]
set label_at(vss) [list metal1 [expr {$left_x + 0.24}] 0.24 [expr {$left_x + 0.64}] [expr {$rail_height - 0.09}]]
set label_at(vdd) [list metal1 [expr {$left_x + 0.29}] [expr {$vdd_rail_y + 0.09}] \
    [expr {$left_x + 0.69}] [expr {$vdd_rail_y + $rail_height - 0.09}]]

# port labels on metal in the top cell
set port_index 0
foreach net {vdd vss en enb set_a set_b rst_a rst_b clk_raw} {
    lassign $label_at($net) layer x1 y1 x2 y2
    bx $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr port_index]
    puts "port $net: $layer at x [format %.2f [expr {($x1 + $x2) / 2}]] y [format %.2f [expr {($y1 + $y2) / 2}]] um"
}

# flat copy for the checks
flatten hko_latch
load hko_latch
gds write $out_dir/hko_latch.gds
save $out_dir/hko_latch
puts "hko_latch: [format %.2f [expr {$right_x - $left_x}]] x [format %.2f $top_y] um"
quit -noprompt
