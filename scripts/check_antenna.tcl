# Magic's antenna check on every drawn cell, after extracting it with the kit's antenna
# rules. A cell passes only when its build loads cleanly, extracts with devices, and
# antennacheck runs to its end and leaves no violation.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/check_antenna.tcl

set layout_dir [file normalize build/layout]
set work_dir $layout_dir/antenna
set cells {hko_core hko_rtim hko_latch hokwakeosc}

# Magic prints its progress and its errors instead of returning them, so the output of
# each step is caught on the way to the terminal and read
set output ""
proc catch_output {command handle args} {
    global output
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append output [lindex $args 0]
            return [lindex $args 0]
        }
    }
}
proc run {script} {
    global output
    set output ""
    chan push stdout catch_output
    chan push stderr catch_output
    set failed [catch {uplevel 1 $script} message]
    chan pop stderr
    chan pop stdout
    if {$failed} {append output "\nerror: $message"}
    return $output
}

# extraction and check of the loaded cell; returns its device count and the violations
proc check_loaded {cell} {
    set text [run {
        select top cell
        extract all
        feedback clear
        antennacheck debug
        antennacheck
    }]
    if {[string first "antennacheck finished." $text] < 0} {
        error "antennacheck did not finish: [string map {\n { / }} [string trim $text]]"
    }
    if {[catch {open $cell.ext} file]} {error "no extraction $cell.ext"}
    set devices [regexp -all -line {^device } [read $file]]
    close $file
    set notes [lmap line [split $text \n] {
        expr {[regexp {violation|ratio|rect} $line] ? [string trim $line] : [continue]}
    }]
    return [list $devices [feedback count] $notes]
}

file mkdir $work_dir
cd $work_dir
extract path $work_dir

# probe: an nfet whose gate carries a 200 um strip of metal1, far over the kit's ratio,
# must be caught, or the rules are not in force
load antenna_probe -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
box values -5um -5um 5um 5um
select clear
select area polycont
lassign [select bbox] x1 y1 x2 y2
select clear
box values ${x1}i ${y1}i ${x2}i [expr {$y2 + round(200 / [magic::i2u 1])}]i
paint m1
if {[catch {check_loaded antenna_probe} result]} {
    puts "antenna: FAIL probe, $result"
    quit -noprompt
}
lassign $result devices violations
if {$devices != 1 || $violations == 0} {
    puts "antenna: FAIL probe, $devices devices and $violations violations, where one violation was drawn"
    quit -noprompt
}
puts "antenna: probe caught"

foreach cell $cells {
    if {![file readable $layout_dir/$cell.mag]} {
        puts "antenna: FAIL $cell, no $layout_dir/$cell.mag"
        continue
    }
    set text [run {load $layout_dir/$cell -silent}]
    if {[regexp {format error|Expected|Creating new cell|error:} $text]} {
        puts "antenna: FAIL $cell, [string map {\n { / }} [string trim $text]]"
        continue
    }
    if {[catch {check_loaded $cell} result]} {
        puts "antenna: FAIL $cell, $result"
        continue
    }
    lassign $result devices violations notes
    if {$devices == 0} {
        puts "antenna: FAIL $cell, no device extracted"
    } elseif {$violations > 0} {
        puts "antenna: FAIL $cell, $violations violation shapes: [join [lrange $notes 0 7] {; }]"
    } else {
        puts "antenna: $cell pass, $devices devices, no violation"
    }
}
quit -noprompt
