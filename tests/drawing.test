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

# Draw the one-row capacitor arrays in a second Magic run
puts "drawing capacitor arrays with a one-row core in Magic"
set arrays {}
set cores {}
set output ""
set arrayStatus [catch {
    cd $work
    set output [exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tests cases capcc_one_row.tcl] 2>@1]
} message]
foreach line [split $output \n] {
    if {[regexp {^variant (\S+) (.*)$} $line -> name rest]} {
        dict set arrays $name $rest
        puts "  $name: $rest"
    } elseif {[regexp {^core (\S+) (.*)$} $line -> name rest]} {
        dict set cores $name $rest
    } elseif {[regexp {^drc: } $line]} {
        puts "    $line"
    }
}

test drawing-one-row-ran {Magic ran the one-row arrays script} {
    list $arrayStatus [dict size $arrays]
} {0 11}
test drawing-one-row-cores {every array of the script has a one-row core} {
    set cores
} {capcc_units_1 {1 x 1} capcc_units_2 {1 x 2} capcc_units_3 {1 x 3} capcc_units_5 {1 x 5} capcc_units_7 {1 x 7} capcc_units_11 {1 x 11} capcc_units_13 {1 x 13} capcc_units_7_three {1 x 7} capcc_units_3_narrow {1 x 3}}
foreach name {capcc_units_1 capcc_units_2 capcc_units_3 capcc_units_5 capcc_units_7 capcc_units_11 capcc_units_13
        capcc_units_7_three capcc_units_3_narrow metal3_at_area} {
    test drawing-$name "variant $name is clean in Magic DRC" {
        expr {[dict exists $arrays $name] ? [dict get $arrays $name] : "missing"}
    } {drc 0 0}
}
test drawing-metal3-area-catches {metal3 of 0.40 um x 0.595 um, just under the minimum area, is counted as an error} {
    lassign [expr {[dict exists $arrays metal3_under_area] ? [dict get $arrays metal3_under_area] : "missing 0 0"}] word listed counted
    expr {$word eq "drc" && ($listed > 0 || $counted > 0)}
} 1

# Draw standard-cell rows and MOS capacitor rows in a third Magic run
puts "drawing standard-cell rows and MOS capacitor rows in Magic"
set rows {}
set output ""
set rowStatus [catch {
    cd $work
    set output [exec magic -dnull -noconsole -rcfile $rcfile \
        [file join $root tests cases draw_cellrow.tcl] 2>@1]
} message]
foreach line [split $output \n] {
    if {[regexp {^variant (\S+) (.*)$} $line -> name rest]} {
        dict set rows $name $rest
        puts "  $name: $rest"
    } elseif {[regexp {^drc: } $line]} {
        puts "    $line"
    }
}

test drawing-rows-ran {Magic ran the rows script} {
    list $rowStatus [dict size $rows]
} {0 4}

# The nor3_1 row can take drops 0.40 um apart (C, B, Y and A at 0.635, 1.14,
# 1.54 and 2.03 um), so it must be drawn, not refused.
foreach name {cellrow_chain cellrow_nor3 moscap_row moscap_pfet} {
    test drawing-$name "variant $name is clean in Magic DRC" {
        expr {[dict exists $rows $name] ? [dict get $rows $name] : "missing"}
    } {drc 0 0}
}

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
