# Magic extracts no device for the p-well to deep n-well junction, so LVS cannot show
# where a deep n-well is tied. The n-tap ring lies 0.3 um inside each deep n-well's edge,
# and its node must be vd.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/check_dnw_tie.tcl

set layout build/layout/hko_core
set expected_wells 2
set tie_net vd

proc fail {message} {
    puts "dnw tie: FAIL $message"
    quit -noprompt
}

if {[catch {open $layout.mag} file]} {fail "cannot read $layout.mag"}
set wells {}
set layer ""
while {[gets $file line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {$layer eq "dnwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        lappend wells [list $x1 $y1 $x2 $y2]
    }
}
close $file
if {[llength $wells] != $expected_wells} {
    fail "[llength $wells] deep n-well rectangles in $layout.mag, $expected_wells drawn"
}

load $layout
select top cell
set scale [magic::i2u 1]
foreach well $wells {
    lassign $well x1 y1 x2 y2
    set x [expr {$x2 * $scale - 0.3}]
    set y [expr {($y1 + $y2) / 2.0 * $scale}]
    box values [format %.3f $x]um [format %.3f $y]um [format %.3f [expr {$x + 0.01}]]um [format %.3f [expr {$y + 0.01}]]um
    select clear
    select area nsubdiffcont
    if {[lindex [what -list] 0] eq ""} {fail "no n-tap at ($x, $y)"}
    set node [getnode]
    if {$node ne $tie_net} {fail "n-tap at ($x, $y) is on $node, not $tie_net"}
    puts "dnw tie: n-tap at ($x, $y) on $node"
}
puts "dnw tie: pass, [llength $wells] deep n-wells tied to $tie_net"
quit -noprompt
