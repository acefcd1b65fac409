# Generator variants drawn in Magic
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests drawing]
file mkdir $work

# Draw every variant in one Magic run
puts "drawing generator variants in Magic"
set results {}
set output ""
set status [catch {
    cd $work
    set output [exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tests cases draw_variants.tcl] 2>@1]
} message]
foreach line [split $output \n] {
    if {[regexp {^variant (\S+) (.*)$} $line -> name rest]} {
        dict set results $name $rest
        puts "  $name: $rest"
    }
}

test drawing-ran {Magic ran the variants script} {
    list $status [dict size $results]
} {0 11}
foreach name {tgate_smallest tgate_long_b tgate_plain_narrow guard_p_box guard_n_box ring_p_device ring_n_device
        capcc_odd capcc_narrow capcc_spare} {
    test drawing-$name "variant $name is clean in Magic DRC" {
        expr {[dict exists $results $name] ? [dict get $results $name] : "missing"}
    } {drc 0 0}
}
test drawing-check-catches {a diffusion of 0.145 um, just under the width rule, is counted as an error} {
    lassign [expr {[dict exists $results diffusion_too_narrow] ? [dict get $results diffusion_too_narrow] : "missing 0 0"}] word listed counted
    expr {$word eq "drc" && ($listed > 0 || $counted > 0)}
} 1

# Build one cell twice and compare the two layouts
proc buildOnce {name} {
    global root rcfile
    exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout $name.tcl] 2>@1
    set handle [open [file join $root build mag $name.mag]]
    set text [read $handle]
    close $handle
    return [regsub -all -line {^timestamp.*$} $text {}]
}
test drawing-rebuild {a second build draws the same cell, not a copy over the first} {
    puts "building amret_guard_p twice"
    set first [buildOnce amret_guard_p]
    set second [buildOnce amret_guard_p]
    expr {$first eq $second && [string length $first] > 100}
} 1

cleanupTests
