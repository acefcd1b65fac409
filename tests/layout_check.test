# Layout check on built cells and drawn faults
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests layout_check]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set check [file join $root check layout.tcl]
set table [file join $cases layout_cells.tcl]
file mkdir $work
source [file join $root tests common.tcl]

# Run the check in Magic with the given environment
#
# Each entry of settings is a variable and its value, or the word unset
# in place of the value.  The result is the exit code and the output.
proc runCheck {settings} {
    global env rcfile check
    set saved {}
    foreach {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        if {$value eq "unset"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set code 0
    try {
        if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $check </dev/null 2>@1} output options]} {
            set code [lindex [dict get $options -errorcode] 2]
            if {$code eq ""} {
                set code "error: $output"
            }
        }
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset -nocomplain env($name)
            }
        }
    }
    return [list $code $output]
}

# Reduce a run to its exit code and its findings
#
# The closing line must count exactly the findings printed, or the
# result says so.
proc outcome {layouts {cells ""}} {
    global table
    if {$cells eq ""} {
        set cells $table
    }
    lassign [runCheck [list AMRET_LAYOUTS $layouts AMRET_CELLS $cells]] code output
    return [summarize $code $output]
}

proc summarize {code output} {
    set findings {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line]} {
            lappend findings [string range $line 5 end]
        }
    }
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        return [list $code "no closing line"]
    }
    if {$failed != [llength $findings]} {
        return [list $code "closing line counts $failed findings, [llength $findings] printed"]
    }
    return [list [expr {$code == 0 ? 0 : 1}] $findings]
}

proc variant {name} {
    global work
    return [file join $work $name.gds]
}

# Write a GDS stream of one structure with one boundary
proc writeStream {path name layer dataType} {
    set data ""
    foreach {type kind body} [list \
            0x0002 2 [binary format S 600] \
            0x0102 2 [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}] \
            0x0206 6 $name \
            0x0305 5 [binary format H* 3e4189374bc6a7f03944b82fa09b5a54] \
            0x0502 2 [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}] \
            0x0606 6 $name \
            0x0800 0 "" \
            0x0d02 2 [binary format S $layer] \
            0x0e02 2 [binary format S $dataType] \
            0x1003 3 [binary format I10 {0 0 1000 0 1000 600 0 600 0 0}] \
            0x1100 0 "" \
            0x0700 0 "" \
            0x0400 0 ""] {
        if {[string length $body] % 2} {
            append body \0
        }
        append data [binary format SS [expr {[string length $body] + 4}] $type] $body
    }
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Draw the variants in one Magic run
puts "drawing layout variants in Magic"
set here [pwd]
cd $work
foreach old [glob -nocomplain *.gds] {
    file delete $old
}
set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile \
    [file join $cases layout_variants.tcl] </dev/null 2>@1} message]
cd $here
set written [regexp -all -line {^variant \S+ written$} $message]
puts "  $written variants written"
foreach line [split $message \n] {
    if {[string match "variant * error *" $line]} {
        puts "  $line"
    }
}
test layout-variants-drawn {Magic drew every layout variant} {
    list $drawn $written
} {0 58}

# Make the inputs that Magic does not draw
set guard [file join $root build gds amret_guard_p.gds]
if {[file exists $guard]} {
    set handle [open $guard rb]
    set head [read $handle 3000]
    close $handle
    set handle [open [variant truncated] wb]
    puts -nonewline $handle $head
    close $handle
    file copy -force $guard [variant renamed]
}
file delete -force [variant absent]
writeStream [variant unknown_layer] unknown_layer 255 0
writeStream [variant metal_square] metal_square 68 20

# Every built cell against the project's own table
set makefile [regsub -all {\\\n} [readFile [file join $root Makefile]] " "]
set built {}
regexp -line {^CELLS\s*=\s*(.*)$} $makefile -> built
set layouts {}
foreach cell $built {
    lappend layouts [file join $root build gds $cell.gds]
}
puts "checking the built cells: [join $built]"
set started [clock milliseconds]
lassign [runCheck [list AMRET_LAYOUTS $layouts AMRET_CELLS unset]] code output
puts "  [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
foreach line [split $output \n] {
    if {[regexp {^(FAIL |\d+ passed)} $line]} {
        puts "  $line"
    }
}
test layout-built-run {the check passes every built cell and exits with 0} {
    lassign [summarize $code $output] status findings
    list $status $findings [regexp -line {^[1-9]\d* passed, 0 failed$} $output]
} {0 {} 1}
foreach cell $built {
    test layout-built-$cell "$cell is read and checked without a finding" {
        list [regexp -line "^reading .*/$cell.gds$" $output] \
            [regexp -line "^FAIL .*\\m$cell\\M" $output] \
            [regexp -line "^$cell: \\d+ nfets" $output]
    } {1 0 1}
}

# Count the rows reported for each built cell that declares them
set declared [apply {{path} {source $path; return $cells}} [file join $root check cells.tcl]]
foreach cell $built {
    if {![dict exists $declared $cell rows]} continue
    test layout-built-rows-$cell "$cell shows as many rows of fingers as it declares" {
        regexp -all -line "^$cell: \[np\]fet row of \\d+ fingers at " $output
    } [dict get $declared $cell rows]
}
test layout-units {the output names the unit of its coordinates} {
    regexp -line {coordinates in um$} $output
} 1

# Guard rings
puts "checking guard ring faults"
test layout-ring-gap {a 0.17 um cut through the substrate ring is found} {
    outcome [variant ring_gap]
} {1 {{guard ring missing around nfet at (0.290, 0.000) um in ring_gap (the p+ tap ring around it is open)}}}
test layout-ring-gap-narrow {a cut of 0.005 um, the smallest step, is found} {
    outcome [variant ring_gap_narrow]
} {1 {{guard ring missing around nfet at (0.290, 0.000) um in ring_gap_narrow (the p+ tap ring around it is open)}}}
test layout-ring-left-out {an nfet without a ring is found} {
    outcome [variant ring_left_out]
} {1 {{guard ring missing around nfet at (0.290, 0.000) um in ring_left_out (no p+ tap ring)}}}
test layout-ring-beside {an nfet with a closed ring beside it instead of around it is found} {
    outcome [variant ring_beside]
} {1 {{guard ring missing around nfet at (0.290, 0.000) um in ring_beside (no p+ tap ring)}}}
test layout-ring-left-out-n {a pfet in a well without a ring is found} {
    outcome [variant ring_left_out_n]
} {1 {{guard ring missing around pfet at (0.290, 0.000) um in ring_left_out_n (no n+ tap ring)}}}
test layout-ring-wrong-kind {an nfet inside an n+ ring only has no guard ring} {
    outcome [variant ring_wrong_kind]
} {1 {{guard ring missing around nfet at (0.290, 0.000) um in ring_wrong_kind (no p+ tap ring)}}}
test layout-ring-outside-well {an n+ ring outside the well of its pfet is found} {
    outcome [variant ring_outside_well]
} {1 {{guard ring around pfet at (0.290, 0.000) um in ring_outside_well is not inside nwell}}}
test layout-no-well {a pfet gate without its well, which Magic does not extract, is found} {
    outcome [variant ring_no_well]
} {1 {{pmos gate at (0.290, 0.000) um in ring_no_well is not extracted as a MOS device}}}
test layout-standard-cell {a standard cell without a ring is passed, the bare nfet beside it is not} {
    lassign [runCheck [list AMRET_LAYOUTS [variant std_and_bare] AMRET_CELLS $table]] code output
    list [summarize $code $output] [regexp -line {^std_and_bare: 1 nfets, 0 pfets .* outside 1 standard cells$} $output]
} {{1 {{guard ring missing around nfet at (0.290, 0.000) um in std_and_bare (no p+ tap ring)}}} 1}

# Transmission gate dummies
puts "checking transmission gate faults"
test layout-tgate-one-dummy {a gate without its side B pfet dummy is found} {
    outcome [variant tgate_one_dummy]
} {1 {{dummy pfet missing on side B of tgate_one_dummy}}}
test layout-tgate-full-dummy {a dummy of the main device's full width is found} {
    outcome [variant tgate_full_dummy]
} {1 {{dummy nfet on side A of tgate_full_dummy is 0.840 um wide, expected 0.420 um (half the main device) within 1 %}}}
test layout-tgate-undeclared-side {dummies on a side that the cell does not declare are found} {
    outcome [variant tgate_undeclared]
} {1 {{dummy nfet at (1.340, 0.420) um on side B of tgate_undeclared, which declares no dummy there} {dummy pfet at (1.340, 4.350) um on side B of tgate_undeclared, which declares no dummy there}}}
test layout-tgate-two-dummies {a second dummy on one side is found} {
    outcome [variant tgate_two_dummies]
} {1 {{2 dummy nfets on side A of tgate_two_dummies, expected one}}}
test layout-tgate-no-main {a gate without its main nfet is found} {
    outcome [variant tgate_no_main]
} {1 {{tgate_no_main has 0 main nfets, expected one}}}
test layout-tgate-off-side {a dummy cut off from its side is found} -body {
    outcome [variant tgate_off_side]
} -match glob -result {1 {{dummy nfet at (-0.760, 0.420) um in tgate_off_side is on net *, which is no side of the gate} {dummy nfet missing on side A of tgate_off_side}}}
test layout-tgate-no-port {a gate whose port A has no label is found} {
    lassign [outcome [variant tgate_no_port]] status findings
    list $status [lindex $findings 0]
} {1 {port A not labelled on metal1 in tgate_no_port}}
test layout-tgate-wide-2 {a dummy 2 % wider than half the main device fails} {
    outcome [variant tgate_wide_2]
} {1 {{dummy nfet on side A of tgate_wide_2 is 1.020 um wide, expected 1.000 um (half the main device) within 1 %}}}
test layout-tgate-narrow-2 {a dummy 2 % narrower than half the main device fails} {
    outcome [variant tgate_narrow_2]
} {1 {{dummy nfet on side B of tgate_narrow_2 is 0.980 um wide, expected 1.000 um (half the main device) within 1 %}}}
test layout-tgate-wide-half {a dummy 0.5 % wider than half the main device passes} {
    outcome [variant tgate_wide_half]
} {0 {}}
test layout-tgate-narrow-half {a dummy 0.5 % narrower than half the main device passes} {
    outcome [variant tgate_narrow_half]
} {0 {}}
test layout-tgate-unit-clean {a gate of two unit fingers declared as such passes} {
    outcome [variant tgate_unit_clean]
} {0 {}}
test layout-tgate-unit-undeclared {a gate of two unit fingers declared as one device is found} {
    outcome [variant tgate_unit_undeclared]
} {1 {{tgate_unit_undeclared has 2 main nfets, expected one} {tgate_unit_undeclared has 2 main pfets, expected one}}}
test layout-tgate-unit-one {a gate of one finger declared with two is found} {
    outcome [variant tgate_unit_one]
} {1 {{tgate_unit_one has 1 main nfets, expected 2 fingers} {tgate_unit_one has 1 main pfets, expected 2 fingers}}}
test layout-tgate-unit-narrow-first {a first finger 2 % narrower than the second is found} {
    outcome [variant tgate_unit_narrow_first]
} {1 {{main nfet fingers of tgate_unit_narrow_first are unequal, 1.000 and 0.980 um}}}
test layout-tgate-unit-narrow-second {a second finger 2 % narrower than the first is found} {
    outcome [variant tgate_unit_narrow_second]
} {1 {{main nfet fingers of tgate_unit_narrow_second are unequal, 0.980 and 1.000 um}}}
test layout-tgate-unit-narrow-half {a finger 0.5 % narrower than the other passes} {
    outcome [variant tgate_unit_narrow_half]
} {0 {}}
test layout-tgate-unit-split {a finger whose A stripe is cut off the A bus is found} -body {
    outcome [variant tgate_unit_split]
} -match glob -result {1 {{main nfet at (0.730, 0.420) um in tgate_unit_split joins B and * under CK, expected A and B under CK}}}

# Capacitor arrays
puts "checking capacitor array faults"
test layout-array-clean {a clean 4 by 5 array passes} {
    outcome [variant arr_clean]
} {0 {}}
test layout-array-unit-out {a dummy left out of the bottom row is found} {
    outcome [variant arr_ring_unit_out]
} {1 {{dummy capacitor missing at row 0 column 3 in arr_ring_unit_out}}}
test layout-array-corner-out {a dummy left out of the top left corner is found} {
    outcome [variant arr_corner_out]
} {1 {{dummy capacitor missing at row 3 column 0 in arr_corner_out}}}
test layout-array-off-centre {two capacitors moved to opposite sides are both found} {
    outcome [variant arr_off_centre]
} {1 {{centroid of TA/BA off centre by (-1.000, 0.000) pitch in arr_off_centre} {centroid of TB/BB off centre by (1.000, 0.000) pitch in arr_off_centre}}}
test layout-array-centroid-past-x {a centroid 1/9 pitch right of the centre fails} {
    outcome [variant arr_centroid_past_x]
} {1 {{centroid of TA/BA off centre by (0.111, 0.000) pitch in arr_centroid_past_x}}}
test layout-array-centroid-past-y {a centroid 1/9 pitch below the centre fails} {
    outcome [variant arr_centroid_past_y]
} {1 {{centroid of TA/BA off centre by (0.000, -0.111) pitch in arr_centroid_past_y}}}
test layout-array-centroid-inside-x {a centroid 1/11 pitch right of the centre passes} {
    outcome [variant arr_centroid_inside_x]
} {0 {}}
test layout-array-centroid-inside-y {a centroid 1/11 pitch below the centre passes} {
    outcome [variant arr_centroid_inside_y]
} {0 {}}
test layout-array-off-grid {units moved by 0.005 um right and down leave the grid} {
    outcome [variant arr_off_grid]
} {1 {{capacitor unit off the grid at (24.005, 0.000) um in arr_off_grid} {capacitor unit off the grid at (48.000, 23.995) um in arr_off_grid} {dummy capacitor missing at row 0 column 2 in arr_off_grid} {dummy capacitor missing at row 2 column 4 in arr_off_grid}}}
test layout-array-size-columns {an array one column short of its declaration fails} {
    outcome [variant arr_size_columns]
} {1 {{array in arr_size_columns has 4 rows and 5 columns, declared 4 rows and 6 columns}}}
test layout-array-size-rows {an array one row longer than its declaration fails} {
    outcome [variant arr_size_rows]
} {1 {{array in arr_size_rows has 4 rows and 5 columns, declared 3 rows and 5 columns}}}
test layout-array-no-plate {a unit without its metal3 plate is no unit, so its capacitor leaves the centre} {
    outcome [variant arr_no_plate]
} {1 {{centroid of TC/BC off centre by (0.000, 0.500) pitch in arr_no_plate}}}
test layout-array-no-units {a declared array without units fails} {
    outcome [variant arr_no_units]
} {1 {{no capacitor units in arr_no_units, declared an array of 4 rows and 5 columns}}}

# Working units on the dummy ring
puts "checking dummy ring wiring"
set ringTable [file join $cases layout_ring_cells.tcl]
test layout-array-ring-top-signal {ring units with the top plate on a signal net and the bottom on VSS fail} {
    outcome [variant arr_ring_top_signal] $ringTable
} {1 {{dummy capacitor missing at row 0 column 2 in arr_ring_top_signal (the unit there has its plates on two nets, TD and VSS)} {dummy capacitor missing at row 3 column 2 in arr_ring_top_signal (the unit there has its plates on two nets, TD and VSS)}}}
test layout-array-ring-bottom-signal {ring units with the top plate on VSS and the bottom on a signal net fail} {
    outcome [variant arr_ring_bottom_signal] $ringTable
} {1 {{dummy capacitor missing at row 0 column 2 in arr_ring_bottom_signal (the unit there has its plates on two nets, VSS and BD)} {dummy capacitor missing at row 3 column 2 in arr_ring_bottom_signal (the unit there has its plates on two nets, VSS and BD)}}}
test layout-array-ring-other-net {a dummy tied to VDD among dummies on VSS passes, and the ring's nets are printed} {
    lassign [runCheck [list AMRET_LAYOUTS [variant arr_ring_other_net] AMRET_CELLS $ringTable]] code output
    list [summarize $code $output] \
        [regexp -line {^arr_ring_other_net: dummy ring tied to VSS \(13\), VDD \(1\)$} $output]
} {{0 {}} 1}
test layout-array-ring-signal-net {a dummy with both plates on a signal net passes, and that net is printed} {
    lassign [runCheck [list AMRET_LAYOUTS [variant arr_ring_signal_net] AMRET_CELLS $ringTable]] code output
    list [summarize $code $output] \
        [regexp -line {^arr_ring_signal_net: dummy ring tied to VSS \(13\), TA \(1\)$} $output]
} {{0 {}} 1}
test layout-array-generated-clean {an array from the project's generator passes with its ring on VSS} {
    lassign [runCheck [list AMRET_LAYOUTS [variant capcc_clean] AMRET_CELLS $ringTable]] code output
    list [summarize $code $output] [regexp -line {^capcc_clean: dummy ring tied to VSS \(16\)$} $output]
} {{0 {}} 1}
test layout-array-generated-working {a generated array with one ring dummy wired to the TA track fails at that position} {
    outcome [variant capcc_ring_working] $ringTable
} {1 {{dummy capacitor missing at row 1 column 0 in capcc_ring_working (the unit there has its plates on two nets, TA and VSS)} {centroid of TA/VSS off centre by (-2.500, -0.500) pitch in capcc_ring_working}}}
test layout-array-kit {the kit's own 3 by 3 array, every unit a working capacitor, fails at all eight ring positions} {
    set handle [open [variant kit_mim_array] rb]
    set stream [read $handle]
    close $handle
    lassign [outcome [variant kit_mim_array] $ringTable] status findings
    set positions {}
    set pattern {^dummy capacitor missing at row (\d+) column (\d+) in kit_mim_array \(the unit there has its plates on two nets, (\S+) and (\S+)\)$}
    foreach finding $findings {
        if {[regexp $pattern $finding -> row column top bottom] && $top ne $bottom} {
            lappend positions $row,$column
        }
    }

    # Each column of the kit's array is one capacitor, so the outer two also leave the centre
    set centroids [llength [lsearch -all -glob $findings "centroid of * off centre by (*1.000, 0.000) pitch in kit_mim_array"]]
    list [regexp {sky130_fd_pr__cap_mim_m3_1_\w+} $stream] $status $positions $centroids [llength $findings]
} {1 1 {0,0 0,1 0,2 1,0 1,2 2,0 2,1 2,2} 2 10}

# Rows of fingers
puts "checking row faults"
test layout-row-clean {a row with a dummy at each end passes} {
    outcome [variant row_clean]
} {0 {}}
test layout-row-left-out {a row without its left dummy fails at the left end only} {
    outcome [variant row_left_out]
} {1 {{end dummy missing at the left end of the nfet row at (0.935, 0.000) um in row_left_out (gate on GA, diffusion on DA and VSS)}}}
test layout-row-right-out {a row without its right dummy fails at the right end only} {
    outcome [variant row_right_out]
} {1 {{end dummy missing at the right end of the nfet row at (6.465, 0.000) um in row_right_out (gate on GA, diffusion on DA and VSS)}}}
test layout-row-tied {a dummy whose gate is tied to the next finger fails} {
    outcome [variant row_tied]
} {1 {{end dummy missing at the left end of the nfet row at (0.145, 0.000) um in row_tied (gate on GA, diffusion on VSS)}}}
test layout-row-narrow {a dummy 0.5 um narrower than the other fingers fails} {
    outcome [variant row_narrow]
} {1 {{end dummy missing at the right end of the nfet row at (7.255, 0.500) um in row_narrow (dummy 1.500 um wide, other fingers 2.000 um)}}}
test layout-row-short {a cell with one row of the two it declares fails} {
    outcome [variant row_short]
} {1 {{row_short has 1 row of two or more fingers, declared 2}}}
test layout-row-two {two rows, one of them flipped, pass} {
    lassign [runCheck [list AMRET_LAYOUTS [variant row_two] AMRET_CELLS $table]] code output
    list [summarize $code $output] [regexp -all -line {^row_two: nfet row of 10 fingers at } $output]
} {{0 {}} 2}
test layout-row-single {a lone device beside the row is no row} {
    lassign [runCheck [list AMRET_LAYOUTS [variant row_and_single] AMRET_CELLS $table]] code output
    list [summarize $code $output] [regexp -all -line {^row_and_single: nfet row of } $output]
} {{0 {}} 1}
test layout-row-turned {a row turned upright without its dummy at the bottom fails there} {
    outcome [variant row_turned]
} {1 {{end dummy missing at the bottom end of the nfet row at (2.600, -1.665) um in row_turned (gate on GA, diffusion on DA and VSS)}}}
foreach value {0 -1 1.5 two {} {1 2}} {
    set path [file join $work rows_garbled.tcl]
    writeFile $path "set cells [list [dict create row_clean [dict create rows $value]]]\n"
    test layout-rows-garbled-[string map {" " _} [expr {$value eq "" ? "empty" : $value}]] \
            "a declaration of rows '$value' fails" {
        outcome [variant row_clean] $path
    } [list 1 [list "layout check stopped: declaration of row_clean has rows '$value',\
        expected a whole number of 1 or more"]]
}

# Inputs that cannot be read
puts "checking unreadable inputs"
test layout-undeclared {a cell missing from the table fails} {
    outcome [variant undeclared_cell]
} {1 {{no declaration for undeclared_cell}}}
test layout-missing {a missing file fails} {
    outcome [variant absent]
} [list 1 [list "cannot read layout [variant absent]: no such file"]]
test layout-garbled {a stream with garbled records fails before Magic reads it} {
    outcome [file join $cases layout_garbled.gdsii]
} [list 1 [list "cannot read layout [file join $cases layout_garbled.gdsii]: record length 52629 at byte 134"]]
test layout-truncated {a stream cut short fails} {
    outcome [variant truncated]
} [list 1 [list "cannot read layout [variant truncated]: record header cut off at byte 2998"]]
test layout-magic-error {a stream that Magic reports an error in fails} {
    lassign [outcome [variant unknown_layer]] status findings
    list $status [llength $findings] [string match "cannot read layout [variant unknown_layer]: Magic reports 'Error while reading*" [lindex $findings 0]]
} {1 1 1}
test layout-stream-writer {the stream written for the previous test reads cleanly on a known layer} {
    outcome [variant metal_square] [file join $root check cells.tcl]
} {1 {{no declaration for metal_square}}}
test layout-renamed {a file without a cell of its own name fails} {
    outcome [variant renamed]
} [list 1 [list "no cell renamed in [variant renamed]"]]
test layout-empty {an empty cell fails} {
    outcome [variant empty_cell]
} [list 1 [list "cell empty_cell in [variant empty_cell] is empty"]]
test layout-next-file {a bad file does not stop the check of the next one} {
    lassign [runCheck [list AMRET_LAYOUTS "[variant absent] [variant ring_left_out] [variant arr_clean]" \
        AMRET_CELLS $table]] code output
    list [summarize $code $output] [regexp -line {^arr_clean: 4 rows and 5 columns} $output]
} [list [list 1 [list "cannot read layout [variant absent]: no such file" \
    "guard ring missing around nfet at (0.290, 0.000) um in ring_left_out (no p+ tap ring)"]] 1]
test layout-unset {an unset list of layouts fails} {
    summarize {*}[runCheck {AMRET_LAYOUTS unset}]
} {1 {{AMRET_LAYOUTS names no layout, so nothing was checked}}}
test layout-empty-list {an empty list of layouts fails} {
    summarize {*}[runCheck {AMRET_LAYOUTS "  "}]
} {1 {{AMRET_LAYOUTS names no layout, so nothing was checked}}}
test layout-table-missing {a missing declaration table fails} {
    outcome [variant arr_clean] [file join $work absent_cells.tcl]
} [list 1 [list "layout check stopped: cannot read declarations [file join $work absent_cells.tcl]: no such file"]]
test layout-table-garbled {a declaration of an unknown side fails} {
    outcome [variant arr_clean] [file join $cases layout_cells_garbled.tcl]
} {1 {{layout check stopped: declaration of tgate_one_dummy names side 'C', expected A or B}}}

cleanupTests
