# hko_core layout from the kit's device generators, wired with straight metal.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hko_core.tcl

set out_dir build/layout
file mkdir $out_dir

# device sizes
# mirror row (xp2, xp1, xsrc_a, xsrc_b and the end dummies)
set size(mirror)      {w 50 l 2}
# xp1, each w=100 l=4 drawn as two units of the row's width
set size(mirror_long) {w 50 l 4}
set size(source_lf)   {w 12.5 l 2}
# ramp cascodes, drawn as half units of the schematic's w=40
set size(cascode_half) {w 20 l 2}
set size(cascode_lf)  {w 0.5 l 2}
set size(header)      {w 10 l 0.5}
set size(branch_header)    {w 2.5 l 0.5}
set size(branch_header_hf) {w 7.5 l 0.5}
set size(source_header_lf) {w 1 l 0.5}
set size(bias_header) {w 2 l 0.5}
set size(pass_p)      {w 2 l 0.5}
set size(replica)     {w 25 l 2}
set size(replica_cas) {w 10 l 2}
set size(bias_nmos)   {w 16 l 4}
# m1:m2 pair, drawn as half units of the schematic's w=20
set size(pair_half)   {w 10 l 4}
set size(startup_d)   {w 0.42 l 8}
set size(startup_n)   {w 2 l 0.5}
set size(startup_k)   {w 1 l 1}
set size(small_n)     {w 0.5 l 0.5}
set size(clamp)       {w 1 l 0.5}
set size(clamp_vd)    {w 0.42 l 1}
set size(reset)       {w 4 l 0.5}
set size(diode)       {w 3 l 3}
set size(cap_unit)    {w 22.2 l 22.2}
set size(cap_hold)    {w 15 l 15}
set size(cap_kick)    {w 8 l 8}
set size(cap_start)   {w 10 l 10}

# comparator (hko_comp), used twice
set size(c_en_p)      {w 0.42 l 0.5}
set size(c_en_n)      {w 0.42 l 0.5}
set size(c_tail_sw)   {w 2.5 l 0.5}
set size(c_tail_sw_hf) {w 10 l 0.5}
# tail, the five w=50 units of the schematic drawn as twenty of a quarter width
set size(c_tail)      {w 12.5 l 2}
# input pair, each side drawn as two halves of the schematic's w=8.25
set size(c_input)     {w 4.125 l 2}
set size(c_fold)      {w 6 l 0.7}
set size(c_foot)      {w 10 l 0.5}
set size(c_mirror)    {w 4 l 0.5}
set size(c_mirror_out) {w 4.8 l 0.5}
set size(c_park)      {w 0.42 l 0.5}
set size(c_clamp)     {w 0.42 l 0.15}
set size(c_gain)      {w 0.5 l 0.5}
set size(c_out_p)     {w 1.5 l 0.25}
set size(c_out_n)     {w 0.5 l 0.15}

set kind(p)  sky130_fd_pr__pfet_01v8
set kind(pl) sky130_fd_pr__pfet_01v8_lvt
set kind(n)  sky130_fd_pr__nfet_01v8
set kind(nl) sky130_fd_pr__nfet_01v8_lvt

# drawing rules
set item_gap 0.8
set track_pitch 1.0
set riser_pitch 1.2
set quiet_clearance 3
set quiet_tracks 2
set channel_margin 1.5

set cell_name hko_core
source layout/draw.tcl

# row items
# down names the side (left, right or both) whose stub leaves below the row; the gate
# contact of such a device moves to its top, out of the way, unless the options hold
# low; top in the options aligns the device with the top of its row
proc mos {type size_name left gate right {down ""} {options ""}} {
    global kind size
    set contacts [expr {$down eq "" || "low" in $options ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set params [dict merge $size($size_name) {nf 1 guard 0} $contacts]
    return [list mos [device_cell $kind($type) $params] $left $gate $right $down $options]
}
proc tap {type net} {return [list tap $type $net]}
proc gap {width} {return [list gap $width]}
proc diode {anode cathode} {
    global size
    return [list diode [device_cell sky130_fd_pr__diode_pw2nd_05v5 $size(diode)] $anode $cathode]
}
proc cap {size_name top bottom} {
    global size
    return [list cap [device_cell sky130_fd_pr__cap_mim_m3_1 $size($size_name)] $top $bottom]
}

proc mirror {items} {
    set result {}
    foreach item [lreverse $items] {
        if {[lindex $item 0] eq "mos"} {
            lassign $item tag cell left gate right down options
            set item [list mos $cell $right $gate $left [string map {left right right left} $down] $options]
        }
        lappend result $item
    }
    return $result
}

# comparator rows, side a as written, side b mirrored about the vertical axis
proc comp_net {side net} {
    switch -- $net {
        vdd - vss - enb - hfb - vbp - vd {return $net}
        inp {return ramp_$side}
        out {return set_$side}
        default {return ${side}_$net}
    }
}
proc comp_items {side items} {
    set result {}
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            lassign $item tag cell left gate right down options
            lappend result [list mos $cell [comp_net $side $left] [comp_net $side $gate] [comp_net $side $right] $down $options]
        } elseif {[lindex $item 0] eq "tap"} {
            lappend result [list tap [lindex $item 1] [comp_net $side [lindex $item 2]]]
        } else {
            lappend result $item
        }
    }
    if {$side eq "b"} {set result [mirror $result]}
    return $result
}

# xgain_load copies the fold_n diode beside it, and a shorted unit at the outer end of
# the fold_p side keeps the two folds alike
# first, second, mirror, en and the folds leave both comparator rows into the channel
# between them, so these nets need no riser
set comp_nmos [list \
    [tap p vss] \
    [mos n c_en_n en enb vss left] \
    [mos n c_clamp first enb vss both] \
    [mos n c_out_n out second vss] \
    [mos n c_foot foot en vss] \
    [mos nl c_fold vss vss vss] \
    [mos nl c_fold first fold_p foot left low] \
    [mos nl c_fold fold_p fold_p vss left low] \
    [tap p vss] \
    [mos nl c_fold fold_n fold_n vss left low] \
    [mos nl c_fold mirror fold_n foot left low] \
    [mos nl c_fold second fold_n foot left low] \
    [tap p vss]]

# the tail units sit at the outer end and the small devices next to the pair, close to
# the fold devices; the small devices keep to the top of the row, so their drains reach
# the channel above on short stubs
# the pair sits in its own n-well on the common source, ABBA between dummies
# the middle unit of every five runs in both ranges and the rest from the switch on hfb,
# so the four that stay on are spread alike in both comparators
set tail_both_places {3}
set comp_pmos [list [tap n vdd]]
for {set unit 1} {$unit <= 20} {incr unit} {
    set supply [expr {($unit - 1) % 5 + 1 in $tail_both_places ? "tail_supply" : "tail_supply_hf"}]
    lappend comp_pmos [mos pl c_tail tail vbp $supply]
    if {$unit % 5 == 0} {lappend comp_pmos [tap n vdd]}
}
lappend comp_pmos \
    [mos p c_tail_sw tail_supply enb vdd] \
    [mos p c_tail_sw_hf tail_supply_hf hfb vdd] \
    [mos p c_en_p en enb vdd "" top] \
    [mos p c_park mirror en vdd right top] \
    [mos p c_mirror mirror mirror vdd right top] \
    [mos p c_mirror_out first mirror vdd right top] \
    [mos p c_gain second first vdd right top] \
    [mos p c_out_p out second vdd right top] \
    [tap n vdd] \
    [gap 3] \
    [tap n tail] \
    [mos pl c_input tail tail tail] \
    [mos pl c_input fold_p inp tail] \
    [mos pl c_input fold_n vd tail] \
    [mos pl c_input fold_n vd tail] \
    [mos pl c_input fold_p inp tail] \
    [mos pl c_input tail tail tail] \
    [tap n tail]

# mirror row in common centroid, groups 1 to 4 = xp2, xp1, xsrc_a, xsrc_b
set mirror_group(1) {vbp vbp s2}
set mirror_group(2) {vg vbpm s1}
set mirror_group(3) {cas_a vbp src_a}
set mirror_group(4) {cas_b vbp src_b}
set mirror_items [list [tap n vdd] [mos pl mirror vdd vdd vdd]]
# each xp1 is two l=4 units side by side, which keeps the 50 um width of xp2 and the
# sources, the centroid of every group on the axis and each half of the row symmetric
# an n-tap after every fifth unit keeps each p-diffusion within 15 um of a tap (LU.3)
# The 32.768 khz range keeps the xp2 unit left of the axis and the xp1 halves at 9 and 12,
# so xp1 keeps its centroid on the axis. Each ramp's own source for that range, four units
# in two series pairs, stands beside that xp2 unit between n-taps, a left of the centre tap
# and b right of it. The units run ABBA, the pair on src_lf outside and the pair on cas
# inside, so both series halves share one centroid.
proc source_lf_items {side} {
    set items [list \
        [tap n vdd] \
        [mos pl source_lf src_${side}_lf vbp src_${side}_lfm] \
        [mos pl source_lf src_${side}_lfm vbp cas_$side] \
        [mos pl source_lf cas_$side vbp src_${side}_lfm] \
        [mos pl source_lf src_${side}_lfm vbp src_${side}_lf]]
    if {$side eq "b"} {set items [mirror $items]}
    return $items
}

set both_ranges {9 10 12}
set unit 0
foreach group {1 2 2 3 4 4 3 2 2 1 1 2 2 3 4 4 3 2 2 1} {
    lassign $mirror_group($group) drain gate source
    incr unit
    if {$group in {1 2} && $unit ni $both_ranges} {set source ${source}_hf}
    set unit_size [expr {$group == 2 ? "mirror_long" : "mirror"}]
    if {$unit == 11} {lappend mirror_items {*}[source_lf_items b]}
    lappend mirror_items [mos pl $unit_size $drain $gate $source]
    if {$unit == 10} {lappend mirror_items {*}[source_lf_items a]}
    if {$unit % 5 == 0 && $unit < 20} {lappend mirror_items [tap n vdd]}
}
lappend mirror_items [mos pl mirror vdd vdd vdd] [tap n vdd]

# ramp reset switch and cascodes, side a as written, side b mirrored; their ramp
# drains leave below the row, next to the capacitors
# both halves take vcash, which the 32.768 khz range pulls to vdd, and the small cascode
# on vcas then carries the ramp current alone
proc ramp_items {side} {
    set items [list \
        [gap 1] \
        [tap p vss] \
        [mos n reset ramp_$side rst_$side vss both] \
        [gap 1] \
        [mos pl cascode_lf ramp_$side vcas cas_$side left] \
        [mos pl cascode_half ramp_$side vcash cas_$side left] \
        [mos pl cascode_half cas_$side vcash ramp_$side right]]
    if {$side eq "b"} {set items [mirror $items]}
    return $items
}

# rows from the bottom: capacitors, comparator pmos with the ramp switches,
# comparator nmos, reference nmos, mirror
set rows {}
# caps a b b a share one centroid; the gaps hold capm 1.34 um from the next bottom
# plate (capm.11)
lappend rows [list \
    [cap cap_unit ramp_a vss] [gap 1] [cap cap_unit ramp_b vss] [gap 1] \
    [cap cap_unit ramp_b vss] [gap 1] [cap cap_unit ramp_a vss]]

lappend rows [concat \
    [comp_items a $comp_pmos] [ramp_items a] [list [tap n vdd]] \
    [ramp_items b] [comp_items b $comp_pmos]]
# the gap sets each comparator's nmos under its own pair and small pmos devices
lappend rows [concat [comp_items a $comp_nmos] [list [gap 51.48]] [comp_items b $comp_nmos]]

# m2 halves in row order, eight each side of m1; the halves in switched_halves take their
# gate from vgh, which the 32.768 khz range pulls to vss. The list must stay symmetric about
# m1, so that both gate groups keep their centroid on the axis.
set switched_halves {0 1 2 5 6 7 8 9 10 13 14 15}
foreach index $switched_halves {
    if {15 - $index ni $switched_halves} {error "switched m2 halves are not symmetric about m1"}
}
proc m2_halves {first last} {
    global switched_halves
    set items {}
    for {set index $first} {$index <= $last} {incr index} {
        set gate [expr {$index in $switched_halves ? "vgh" : "vg"}]
        if {($index % 2 == 0) == ($index < 8)} {
            lappend items [mos nl pair_half vbp $gate rtop]
        } else {
            lappend items [mos nl pair_half rtop $gate vbp]
        }
    }
    return $items
}

# the m1:m2 row, m2 x8 m1 x2 m2 x8 in half units, has a shorted dummy at each end and taps
# among the units, which keeps every n-diffusion within 15 um of a p-tap (LU.2); the deep
# n-well of the diodes keeps 7.5 um from every other device
# the range gates lead the row, their pmos in an n-well of their own. Where a gate drives
# another, its source or vgh leaves below the row, which lifts the gate contact to the
# channel above, so lfb, hfb and hf keep to one track there and vgh joins the m2 gates.
lappend rows [list \
    [tap n vdd] \
    [mos p clamp lfb core_lf vdd] \
    [mos p clamp hfb core_en vdd] \
    [mos p clamp hfb lfb vdd right] \
    [mos p clamp lfenb core_en vdd] \
    [mos p clamp lfenb core_lf vdd] \
    [mos p clamp hf hfb vdd right] \
    [mos p pass_p vg hfb vgh right] \
    [mos p clamp vcas hfb vcash right] \
    [mos p small_n vcash hf vdd left] \
    [tap n vdd] \
    [gap 1] \
    [tap p vss] \
    [mos n small_n lfb core_lf vss] \
    [mos n clamp hfb core_en hf_mid] \
    [mos n clamp hf_mid lfb vss right] \
    [mos n clamp lfenb core_en lf_mid] \
    [mos n clamp lf_mid core_lf vss] \
    [mos n small_n hf hfb vss right] \
    [mos n clamp vg hf vgh right] \
    [mos n small_n vgh hfb vss left] \
    [mos n clamp vcas hf vcash right] \
    [tap p vss] \
    [mos n small_n enb core_en vss] \
    [mos n clamp vg enb vss] \
    [mos n clamp_vd vd enb vss] \
    [mos n startup_n su vg vss] \
    [mos n startup_d su enb vss] \
    [tap p vss] \
    [cap cap_start su core_en] \
    [tap p vss] \
    [mos n startup_k vbp su vss] \
    [mos n small_n vcas enb vss] \
    [mos n bias_nmos vbn vbn vss] \
    [mos n bias_nmos vcas vbn vss] \
    [tap p vss] \
    [mos nl pair_half vss vss vss] \
    {*}[m2_halves 0 3] \
    [tap p vss] \
    {*}[m2_halves 4 7] \
    [mos nl pair_half vg vg vd] \
    [tap p vss] \
    [mos nl pair_half vd vg vg] \
    {*}[m2_halves 8 11] \
    [tap p vss] \
    {*}[m2_halves 12 15] \
    [mos nl pair_half vss vss vss] \
    [tap p vss] \
    [gap 8] \
    [diode vd vss] \
    [gap 8] \
    [diode vd vss] \
    [gap 8] \
    [cap cap_hold vd vss] [gap 1] [cap cap_kick core_en vd]]

# replica, headers and switches on the left of the mirror
lappend rows [concat [list \
    [tap n vdd] \
    [mos p clamp enb core_en vdd] \
    [mos p clamp vbp core_en vdd] \
    [mos p bias_header bias_supply enb vdd] \
    [tap n vdd] \
    [mos pl replica vbn vbp bias_supply] \
    [mos pl replica replica replica bias_supply] \
    [mos pl replica_cas vcas vcas replica] \
    [tap n vdd] \
    [mos p branch_header s2 enb vdd] \
    [mos p branch_header_hf s2_hf hfb vdd] \
    [mos p branch_header s1 enb vdd] \
    [mos p branch_header_hf s1_hf hfb vdd] \
    [mos p header src_a hfb vdd] \
    [mos p header src_b hfb vdd] \
    [mos p source_header_lf src_a_lf lfenb vdd] \
    [mos p source_header_lf src_b_lf lfenb vdd]] \
    $mirror_items]

# item sizes, then x positions with every row centred on the axis
proc item_size {item} {
    global geometry
    switch -- [lindex $item 0] {
        gap {return [list [lindex $item 1] 0]}
        tap {return {0.6 0}}
        diode {return {8.8 8.8}}
        default {
            lassign [dict get $geometry([lindex $item 1]) bbox] x1 y1 x2 y2
            return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
    }
}

set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    set items [lindex $rows $r]
    set width 0
    set height 2
    foreach item $items {
        lassign [item_size $item] w h
        set width [expr {$width + $w + $item_gap}]
        set height [expr {max($height, $h)}]
    }
    set width [expr {$width - $item_gap}]
    set row_height($r) $height
    set x [expr {-$width / 2}]
    set placed {}
    foreach item $items {
        lassign [item_size $item] w h
        lappend placed [list [expr {$x + $w / 2}] $w $item]
        set x [expr {$x + $w + $item_gap}]
    }
    set row_items($r) $placed
    set row_width($r) $width
}

# terminals relative to the row bottom: net x y direction layer
proc item_terminals {r placed} {
    global geometry row_height
    lassign $placed x w item
    set terminals {}
    switch -- [lindex $item 0] {
        tap {
            lappend terminals [list [lindex $item 2] $x [expr {$row_height($r) - 0.25}] up m2]
        }
        mos {
            lassign $item tag key left gate right down options
            set g $geometry($key)
            lassign [dict get $g bbox] bx1 by1 bx2 by2
            set oy [expr {-$by1}]
            if {"top" in $options} {set oy [expr {$row_height($r) - $by2}]}
            set top [expr {$oy + [dict get $g top]}]
            set bottom [expr {$oy + [dict get $g bottom] + 0.13}]
            set xl [expr {$x + [dict get $g left]}]
            set xr [expr {$x + [dict get $g right]}]
            if {$down in {left both}} {
                lappend terminals [list $left $xl $bottom down m2]
            } else {
                lappend terminals [list $left $xl [expr {$top - 0.13}] up m2]
            }
            # below l=0.25 two via pads side by side break the metal1 spacing, so the
            # right one is raised above the diffusion, or lowered below it, on a metal1
            # extension
            if {$down eq "both" && $xr - $xl < 0.5} {
                lappend terminals [list $right $xr [expr {$bottom - 0.53}] down m2 lowered]
            } elseif {$down in {right both}} {
                lappend terminals [list $right $xr $bottom down m2]
            } elseif {$xr - $xl < 0.5} {
                lappend terminals [list $right $xr [expr {$top + 0.4}] up m2 raised]
            } else {
                lappend terminals [list $right $xr [expr {$top - 0.13}] up m2]
            }
            # a short gate leaves its top contact above the diffusion stub that goes down,
            # clear of the stub that goes up beside it
            set gate_x [expr {$x + [dict get $g gate_x]}]
            set gate_y [expr {$oy + [dict get $g gate_y]}]
            if {$down in {left right} && "low" ni $options && $gate_x - $xl < 0.6} {
                set via_x [expr {$down eq "left" ? $xl : $xr}]
                lappend terminals [list $gate $via_x $gate_y up m2 [list jog $gate_x]]
            } else {
                lappend terminals [list $gate $gate_x $gate_y [dict get $g gate_dir] m2]
            }
        }
        diode {
            lassign $item tag key anode cathode
            lappend terminals [list $cathode $x 4.4 up m2]
            lappend terminals [list $anode [expr {$x + 2.7}] 7.1 up m2]
        }
        cap {
            lassign $item tag key top bottom
            set g $geometry($key)
            lassign [dict get $g bbox] bx1 by1 bx2 by2
            set oy [expr {-$by1}]
            lassign [dict get $g plate] px1 py1 px2 py2
            lassign [dict get $g bottom] vx1 vy1 vx2 vy2
            # the plate is tapped on its edge nearer the axis to keep the ramp tracks short
            set plate_x [expr {$x < 0 ? $x + $px2 - 0.5 : $x + $px1 + 0.5}]
            lappend terminals [list $top $plate_x [expr {$oy + $py2 - 0.5}] up m4]
            lappend terminals [list $bottom [expr {$x + ($vx1 + $vx2) / 2}] [expr {$oy + $vy2 - 0.5}] up m4]
        }
    }
    return $terminals
}

# channel c lies above row c: its lower tracks take row c's drains and sources,
# its upper tracks take row c+1's gates
for {set r 0} {$r < $row_count} {incr r} {
    set row_terminals($r) {}
    foreach placed $row_items($r) {
        foreach t [item_terminals $r $placed] {
            lappend row_terminals($r) $t
            set net [lindex $t 0]
            if {[lindex $t 3] eq "up"} {set half "$r lo"} else {set half "[expr {$r - 1}] hi"}
            dict lappend channel_nets $half $net
            dict incr stub_count "$half $net"
            dict lappend stub_x "$half $net" [lindex $t 1]
        }
    }
}
foreach half [dict keys $channel_nets] {
    dict set channel_nets $half [lsort -unique [dict get $channel_nets $half]]
    foreach net [dict get $channel_nets $half] {dict lappend net_halves $net $half}
}

# every femtofarad on a ramp adds to its timing capacitor, so the ramp tracks and
# risers keep clear of other metal
set quiet_nets {ramp_a ramp_b}
# the comparators' threshold vd keeps its riser clear as well
set quiet_risers [concat $quiet_nets vd]

# shared tracks ordered so that no stub rising to one meets a stub falling to one below it
proc stubs_clash {xs others} {
    foreach x $xs {
        foreach other $others {
            if {abs($x - $other) < 0.42} {return 1}
        }
    }
    return 0
}
proc shared_order {r below rest} {
    global stub_x
    if {$rest eq {}} {return $below}
    foreach net $rest {
        set clear 1
        foreach lower $below {
            if {[stubs_clash [dict get $stub_x "$r lo $net"] [dict get $stub_x "$r hi $lower"]]} {
                set clear 0
                break
            }
        }
        if {!$clear} continue
        set result [shared_order $r [concat $below [list $net]] [lsearch -all -inline -not -exact $rest $net]]
        if {$result ne {}} {return $result}
    }
    return {}
}

# the two comparators' own nets and the middle nodes of the 32.768 khz sources keep to
# their own sides of the axis, so each b net shares the height of its a net
proc side_a_net {net} {
    if {[regexp {^b_(.*)} $net -> name]} {return a_$name}
    if {$net eq "src_b_lfm"} {return src_a_lfm}
    return ""
}

# rows and channels stacked from the bottom
set y 0
set trunk_half {}
for {set r 0} {$r < $row_count} {incr r} {
    set row_y($r) $y
    set base [expr {$y + $row_height($r) + $channel_margin}]
    # a quiet net takes one track for both halves, spaced off and on the side of
    # the channel that most of its stubs come from
    set quiet {}
    set order {}
    set from_above 0
    foreach half [list "$r lo" "$r hi"] {
        if {![dict exists $channel_nets $half]} continue
        foreach net [dict get $channel_nets $half] {
            if {$net in $quiet_nets} {
                dict lappend quiet $net $half
                set count [dict get $stub_count "$half $net"]
                incr from_above [expr {[string match *hi $half] ? $count : -$count}]
            } else {
                lappend order [list $net $half]
            }
        }
    }
    # a comparator net on both halves takes one track between them, which keeps its
    # stubs apart from those of every other net; so does lfenb, which runs from the
    # range gates to the headers right above them
    set lower {}
    set shared {}
    set upper {}
    foreach entry $order {
        lassign $entry net half
        if {([regexp {^[ab]_} $net] || $net eq "lfenb") && [dict exists $stub_count "$r lo $net"] && [dict exists $stub_count "$r hi $net"]} {
            if {[string match *lo $half]} {lappend shared [list $net both]}
        } elseif {[string match *lo $half]} {
            lappend lower $entry
        } else {
            lappend upper $entry
        }
    }
    set candidates [lmap entry $shared {expr {[string match a_* [lindex $entry 0]] ? [lindex $entry 0] : [continue]}}]
    set side_a [shared_order $r {} $candidates]
    if {$side_a eq {} && $candidates ne {}} {error "no order for the shared tracks of channel $r"}
    set shared [concat [lmap net $side_a {list $net both}] \
        [lmap entry $shared {expr {[string match a_* [lindex $entry 0]] ? [continue] : $entry}}]]
    set order [concat $lower $shared $upper]
    if {$quiet ne {}} {
        set block [lsort [dict keys $quiet]]
        if {$from_above > 0} {lappend order {*}$block} else {set order [concat $block $order]}
    }
    set index 0
    set after_quiet 0
    foreach entry $order {
        if {[llength $entry] == 1} {
            incr index $quiet_tracks
            foreach half [dict get $quiet $entry] {
                dict set track_y $half $entry [expr {$base + $index * $track_pitch}]
            }
            incr index
            set after_quiet 1
            continue
        }
        if {$after_quiet} {
            incr index $quiet_tracks
            set after_quiet 0
        }
        lassign $entry net half
        if {$half eq "both"} {
            set halves [list "$r lo" "$r hi"]
            foreach other $halves {dict set trunk_half "$other $net" "$r lo"}
        } else {
            set halves [list $half]
        }
        set twin [side_a_net $net]
        if {$twin ne "" && [dict exists $track_y [lindex $halves 0] $twin]} {
            foreach other $halves {dict set track_y $other $net [dict get $track_y [lindex $halves 0] $twin]}
            continue
        }
        foreach other $halves {dict set track_y $other $net [expr {$base + $index * $track_pitch}]}
        incr index
    }
    set y [expr {$base + ($index - 1) * $track_pitch + $channel_margin + 1.0}]
}
set top_y $y

# nets on more than one channel half get a metal4 riser near the middle of their
# terminals, stepped aside where it would meet another riser or a capacitor strap
set left_edge 0
set right_edge 0
for {set r 0} {$r < $row_count} {incr r} {
    set left_edge [expr {min($left_edge, -$row_width($r) / 2)}]
    set right_edge [expr {max($right_edge, $row_width($r) / 2)}]
    foreach t $row_terminals($r) {
        lassign $t net x y dir layer
        lappend net_x($net) $x
        if {$layer eq "m4"} {
            lappend occupied [list $x [expr {$row_y($r) + $y}] [dict get $track_y "$r lo" $net] 0]
        }
        if {$net in $quiet_nets} {
            if {$dir eq "up"} {set half "$r lo"} else {set half "[expr {$r - 1}] hi"}
            lappend occupied [list $x [expr {$row_y($r) + $y}] [dict get $track_y $half $net] $quiet_clearance]
        }
    }
    foreach placed $row_items($r) {
        lassign $placed x w item
        if {[lindex $item 0] eq "cap"} {
            set clearance [expr {$w / 2 + ([lindex $item 2] in $quiet_nets ? $quiet_clearance : 0)}]
            lappend occupied [list $x $row_y($r) [expr {$row_y($r) + $row_height($r)}] $clearance]
        }
    }
}

proc riser_free {x y1 y2 clearance} {
    global occupied riser_pitch
    foreach o $occupied {
        lassign $o ox oy1 oy2 oclearance
        if {$y1 > $oy2 + 1 || $y2 < $oy1 - 1} continue
        if {abs($x - $ox) < $riser_pitch + max($clearance, $oclearance)} {return 0}
    }
    return 1
}

# the latch's nets, the enables and the supplies leave on metal5 lanes to the bottom edge,
# clear of the capacitors and the ramps, listed from the capacitors outwards
set lane_pitch 3.4
set switching_lanes {rst_a set_a rst_b set_b}
set lane_base [expr {$row_width(0) / 2 + $quiet_clearance + 0.8}]
set ring_bottom -4
set bottom_exits {
    left  {{rst_a {1 lo}} {set_a {1 lo}} {vss {1 lo}} {vdd {1 lo}} {core_en {2 hi}} {core_lf {2 hi}}}
    right {{rst_b {1 lo}} {set_b {1 lo}} {enb {0 hi}}}
}
set lanes {}
dict for {side exits} $bottom_exits {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set lane 0
    foreach exit $exits {
        lassign $exit net half
        set x [expr {$sign * ($lane_base + $lane * $lane_pitch)}]
        incr lane
        set ty [dict get $track_y $half $net]
        if {![riser_free $x $ty $ty 0]} {error "the lane of $net meets metal4 at y = $ty"}
        lappend lanes [list $net $half $x $ty]
    }
}
# the risers are placed after the lanes and keep clear of their drops and shields
foreach lane $lanes {
    lassign $lane net half x ty
    lappend occupied [list $x $ty $ty 0]
    if {$net in $switching_lanes} {lappend occupied [list $x $ring_bottom $ty 0.9]}
}

set risers [lsort [dict keys $net_halves]]
set risers [concat $quiet_risers [lmap net $risers {expr {$net in $quiet_risers ? [continue] : $net}}]]
foreach net $risers {
    set ys [lsort -unique -real [lmap half [dict get $net_halves $net] {dict get $track_y $half $net}]]
    if {[llength $ys] < 2} continue
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs [lsort -real $net_x($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set clearance [expr {$net in $quiet_risers ? $quiet_clearance : 0}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]
        if {[riser_free $x $y1 $y2 $clearance]} break
    }
    if {$step == 400} {error "no room for the riser of $net"}
    set riser_x($net) $x
    lappend occupied [list $x $y1 $y2 $clearance]
    set left_edge [expr {min($left_edge, $x)}]
    set right_edge [expr {max($right_edge, $x)}]
}
set ring_left [expr {$left_edge - 4}]
set ring_right [expr {$right_edge + 4}]
set ring_top [expr {$top_y + 2}]

# devices, with one n-well over each p-type group between gaps
load hko_core_parts -silent
for {set r 0} {$r < $row_count} {incr r} {
    set y0 $row_y($r)
    set h $row_height($r)
    set group_x1 {}
    set group_well 0
    foreach placed [concat $row_items($r) [list [list 0 0 {gap 0}]]] {
        lassign $placed x w item
        set tag [lindex $item 0]
        if {$tag eq "gap"} {
            if {$group_well && $group_x1 ne ""} {
                rect nwell [expr {$group_x1 - 0.2}] [expr {$y0 - 0.6}] [expr {$group_x2 + 0.2}] [expr {$y0 + $h + 0.3}]
            }
            set group_x1 {}
            set group_well 0
            continue
        }
        set x1 [expr {$x - $w / 2}]
        set x2 [expr {$x + $w / 2}]
        if {$group_x1 eq ""} {set group_x1 $x1}
        set group_x2 $x2
        switch -- $tag {
            tap {
                tap_paint [lindex $item 1] $x1 $y0 $x2 [expr {$y0 + $h}]
                if {[lindex $item 1] eq "n"} {set group_well 1}
            }
            mos - cap {
                set g $geometry([lindex $item 1])
                lassign [dict get $g bbox] bx1 by1 bx2 by2
                set oy [expr {$y0 - $by1}]
                if {$tag eq "mos" && "top" in [lindex $item 6]} {set oy [expr {$y0 + $h - $by2}]}
                bx $x $oy $x $oy
                getcell [dict get $g cell] child 0 0
                if {[string match *pfet* [lindex $item 1]]} {set group_well 1}
            }
            diode {
                # isolated p-well: n-well ring with a hole, deep n-well, n-tap ring on the anode
                set cy [expr {$y0 + 4.4}]
                rect nwell [expr {$x - 4.4}] [expr {$cy - 4.4}] [expr {$x + 4.4}] [expr {$cy - 2.8}]
                rect nwell [expr {$x - 4.4}] [expr {$cy + 2.8}] [expr {$x + 4.4}] [expr {$cy + 4.4}]
                rect nwell [expr {$x - 4.4}] [expr {$cy - 2.8}] [expr {$x - 2.8}] [expr {$cy + 2.8}]
                rect nwell [expr {$x + 2.8}] [expr {$cy - 2.8}] [expr {$x + 4.4}] [expr {$cy + 2.8}]
                rect dnwell [expr {$x - 3.9}] [expr {$cy - 3.9}] [expr {$x + 3.9}] [expr {$cy + 3.9}]
                bx $x $cy $x $cy
                sky130::guard_ring 7.2 7.2 [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
                set g $geometry([lindex $item 1])
                bx $x $cy $x $cy
                getcell [dict get $g cell] child 0 0
                # both rings are local interconnect only, so metal1 joins them to the anode
                foreach ring {3.6 1.925} {
                    foreach side {-1 1} {
                        set c [expr {$side * $ring}]
                        bx [expr {$x + $c - 0.085}] [expr {$cy - $ring + 0.4}] [expr {$x + $c + 0.085}] [expr {$cy + $ring - 0.4}]
                        sky130::mcon_draw vert
                        bx [expr {$x - $ring + 0.4}] [expr {$cy + $c - 0.085}] [expr {$x + $ring - 0.4}] [expr {$cy + $c + 0.085}]
                        sky130::mcon_draw horz
                    }
                }
                rect m1 [expr {$x - 3.75}] [expr {$cy + 1.78}] [expr {$x + 3.75}] [expr {$cy + 3.75}]
                rect m1 [expr {$x - 3.75}] [expr {$cy - 3.75}] [expr {$x + 3.75}] [expr {$cy - 1.78}]
                rect m1 [expr {$x - 3.75}] [expr {$cy - 3.75}] [expr {$x - 1.78}] [expr {$cy + 3.75}]
                rect m1 [expr {$x + 1.78}] [expr {$cy - 3.75}] [expr {$x + 3.75}] [expr {$cy + 3.75}]
            }
        }
    }
}

# stubs from each terminal to its track
for {set r 0} {$r < $row_count} {incr r} {
    foreach t $row_terminals($r) {
        lassign $t net x y dir layer mark
        set y [expr {$row_y($r) + $y}]
        if {$dir eq "up"} {set half "$r lo"} else {set half "[expr {$r - 1}] hi"}
        set ty [dict get $track_y $half $net]
        if {[dict exists $trunk_half "$half $net"]} {set half [dict get $trunk_half "$half $net"]}
        lappend trunk_x([list $half $net]) $x
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] [expr {$ty + 0.2}]
            via3 $x $ty
            continue
        }
        if {$mark eq "raised"} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.6}] [expr {$x + 0.115}] [expr {$y + 0.1}]
        }
        if {$mark eq "lowered"} {
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.6}]
        }
        if {[lindex $mark 0] eq "jog"} {
            rect m1 [lindex $mark 1] [expr {$y - 0.145}] $x [expr {$y + 0.145}]
        }
        via1 $x $y
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
        via2 $x $ty
        lappend stubs [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
}

# quiet tracks break the order of the channel, so no two stubs may meet
foreach first $stubs {
    lassign $first net x y1 y2
    foreach second $stubs {
        lassign $second other ox oy1 oy2
        if {$net ne $other && abs($x - $ox) < 0.42 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            error "stubs of $net and $other meet at x = $x"
        }
    }
}

# metal3 tracks, metal4 risers
# each ramp track also spans the mirror image of the other's, so that both ramps
# carry the same wiring although their capacitors sit a b b a
set mirrored_net(ramp_a) ramp_b
set mirrored_net(ramp_b) ramp_a
foreach key [lsort [array names trunk_x]] {
    lassign $key half net
    set xs $trunk_x($key)
    set ty [dict get $track_y $half $net]
    if {[info exists mirrored_net($net)]} {
        set other $mirrored_net($net)
        foreach x $trunk_x([list $half $other]) {lappend xs [expr {-$x}]}
    }
    if {[info exists riser_x($net)]} {
        lappend xs $riser_x($net)
        via3 $riser_x($net) $ty
        lappend riser_y($net) $ty
    }
    set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    # the substrate ring joins vss on its left side
    if {$net eq "vss"} {
        lappend xs [expr {$ring_left + 0.5}]
        via2 [expr {$ring_left + 0.5}] $ty
        via1 [expr {$ring_left + 0.5}] $ty
    }
    # at least 0.6 um long for the metal3 minimum area
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.2}] \
        [expr {max([tcl::mathfunc::max {*}$xs], [tcl::mathfunc::min {*}$xs] + 0.6) + 0.3}] [expr {$ty + 0.2}]
    set label_at($net) [list m3 [tcl::mathfunc::min {*}$xs] $ty]
}
# shared heights must not meet
foreach key [array names span] {
    lassign $key half net
    set twin [side_a_net $net]
    if {$twin eq "" || ![info exists span([list $half $twin])]} continue
    if {[lindex $span([list $half $twin]) 1] + 1.5 > [lindex $span($key) 0]} {
        error "tracks of $twin and $net overlap"
    }
}
foreach net [array names riser_y] {
    set x $riser_x($net)
    set y1 [tcl::mathfunc::min {*}$riser_y($net)]
    set y2 [tcl::mathfunc::max {*}$riser_y($net)]
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    set label_at($net) [list m4 $x [expr {($y1 + $y2) / 2}]]
}

# exits for the macro
# rtop and the resistor's vdd leave on their own tracks to the left edge, and vbp and
# vbpm to the right edge, where the macro joins them; no other net has a track at the
# same height, so each line is clear to the edge
set side_exits {{rtop {3 lo} left} {vdd {1 lo} left} {vbp {3 hi} right} {vbpm {3 hi} right}}
foreach exit $side_exits {
    lassign $exit net half side
    set ty [dict get $track_y $half $net]
    lassign $span([list $half $net]) x1 x2
    if {$side eq "left"} {
        rect m3 $ring_left [expr {$ty - 0.2}] [expr {$x1 + 0.3}] [expr {$ty + 0.2}]
        lappend exit_labels [list $net metal3 $ring_left [expr {$ty - 0.2}] [expr {$ring_left + 0.4}] [expr {$ty + 0.2}]]
    } else {
        rect m3 [expr {$x2 - 0.3}] [expr {$ty - 0.2}] $ring_right [expr {$ty + 0.2}]
        lappend exit_labels [list $net metal3 [expr {$ring_right - 0.4}] [expr {$ty - 0.2}] $ring_right [expr {$ty + 0.2}]]
    }
}

# lanes, each dropping onto its own track, which is carried out to it on metal3
foreach lane $lanes {
    lassign $lane net half x ty
    lassign $span([list $half $net]) x1 x2
    rect m3 [expr {min($x, $x1) - 0.3}] [expr {$ty - 0.2}] [expr {max($x, $x2) + 0.3}] [expr {$ty + 0.2}]
    via3 $x $ty
    via4 $x $ty
    rect m5 [expr {$x - 0.8}] $ring_bottom [expr {$x + 0.8}] [expr {$ty + 0.71}]
    lappend exit_labels [list $net metal5 [expr {$x - 0.8}] $ring_bottom [expr {$x + 0.8}] [expr {$ring_bottom + 0.4}]]
    # a switching lane passes over the bias tracks of the comparator rows, and a
    # fraction of a femtofarad into vbp kicks the charging current at every edge, so a
    # metal4 strip on vss runs under it up to its own drop
    if {$net in $switching_lanes} {
        rect m4 [expr {$x - 1.5}] [expr {$ring_bottom + 0.1}] [expr {$x + 1.5}] [expr {$ty - 1.2}]
        set tie_y [expr {$ring_bottom + 0.5}]
        via1 $x $tie_y
        via2 $x $tie_y
        via3 $x $tie_y
        rect m2 [expr {$x - 0.4}] [expr {$tie_y - 0.4}] [expr {$x + 0.4}] [expr {$tie_y + 0.4}]
        rect m3 [expr {$x - 0.4}] [expr {$tie_y - 0.4}] [expr {$x + 0.4}] [expr {$tie_y + 0.4}]
    }
}

# substrate ties around the core
tap_paint p $ring_left $ring_bottom [expr {$ring_left + 1}] $ring_top
tap_paint p [expr {$ring_right - 1}] $ring_bottom $ring_right $ring_top
tap_paint p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1}]
tap_paint p $ring_left [expr {$ring_top - 1}] $ring_right $ring_top

# port labels on metal in the top cell
set ports {vdd vss core_en core_lf enb rtop rst_a rst_b set_a set_b vd vg vbp vbpm vcas ramp_a ramp_b}
set port_index 0
foreach net $ports {
    lassign $label_at($net) layer x y
    if {$layer eq "m4"} {
        bx [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        label $net c metal4
    } else {
        bx $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
        label $net c metal3
    }
    port make [incr port_index]
}

# plain labels on the exits, which the macro reads
foreach exit $exit_labels {
    lassign $exit net layer x1 y1 x2 y2
    bx $x1 $y1 $x2 $y2
    label $net c $layer
}

# flat copy for the checks
flatten hko_core
load hko_core
gds write $out_dir/hko_core.gds
save $out_dir/hko_core
puts "hko_core: [format %.2f [expr {$ring_right - $ring_left}]] x [format %.2f [expr {$ring_top - $ring_bottom}]] um"
quit -noprompt
