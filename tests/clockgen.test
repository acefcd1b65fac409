# Clock generator bench on stand-in edges

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set caseDir [file join $root tests cases]
set runDir [file join $root build tests clockgen]
source [file join $root tests common.tcl]

# Stand-in edges sit exactly on the pulse ramps, so a few ps covers the
# interpolation of meas.  The tolerance follows the unit in a figure's name.
set tolerances {ns 0.003 ps 3 pct 0.001 ua 0.01}

# Build the bench around a stand-in generator
proc clockgenDeck {standin} {
    global root
    set text "* Clock generator bench on [file rootname [file tail $standin]]\n"
    append text $::libraryLine
    append text ".param vdd=1.8\n"
    append text ".include $standin\n"
    foreach cell {amret_tgate_a amret_tgate_s amret_tgate_u amret_tgate_n} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    set bench [readFile [file join $root benches clockgen.sp]]
    append text [join [lrange [split $bench \n] 1 end] \n]
    return $text
}

# Run each stand-in once and keep its log
set logs {}
proc benchLog {standin} {
    global logs runDir caseDir
    if {![dict exists $logs $standin]} {
        file mkdir $runDir
        set deck [file join $runDir $standin.sp]
        writeFile $deck [clockgenDeck [file join $caseDir $standin.spice]]
        puts "running the clockgen bench on $standin"
        dict set logs $standin [runNgspice $deck]
    }
    return [dict get $logs $standin]
}

# List the figures that differ from their hand values
proc offFigures {text expected} {
    set off {}
    foreach {name value} $expected {
        set tolerance [dict get $::tolerances [lindex [split $name _] end]]
        set read [readFigure $text $name]
        if {abs($read - $value) > $tolerance} {
            lappend off "$name = $read, hand value $value"
        }
    }
    return $off
}

# Run the CPU post script and give its exit code and output
proc runPost {args} {
    global root
    set command [list [info nameofexecutable] [file join $root benches cpu_per_period.tcl] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [regsub {\n?child process exited abnormally$} $output ""]
        if {$code eq ""} {
            error "cpu_per_period.tcl did not run: $output"
        }
        return [list $code [string trim $output]]
    }
    return [list 0 [string trim $output]]
}

test clockgen-deck {the run copy holds the library, vdd, the stand-in, the gates and the bench without its title} -body {
    set text [clockgenDeck [file join $caseDir clockgen_phi1_side.spice]]
    set lines [split $text \n]
    set bench [split [readFile [file join $root benches clockgen.sp]] \n]
    list [string match "\\* *" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] \
        [file tail [lindex $lines 3]] [lmap line [lrange $lines 4 7] {file tail $line}] \
        [expr {[lrange $lines 8 end] eq [lrange $bench 1 end]}]
} -result [list 1 [string trim $libraryLine] ".param vdd=1.8" clockgen_phi1_side.spice \
    {amret_tgate_a.spice amret_tgate_s.spice amret_tgate_u.spice amret_tgate_n.spice} 1]

# Gaps, with the smallest on either side and in either order
test clockgen-gap-phi1-side {a gap of 1.99 ns from the fall of phi1 to the rise of phi2e reads 1.99, under the 2 ns row} -body {
    set text [benchLog clockgen_phi1_side]
    list [offFigures $text {gap_ns 1.99}] [expr {[readFigure $text gap_ns] < 2}]
} -result {{} 1}

test clockgen-gap-phi2-side {an overlap of 0.4 ns from the fall of phi2 to the rise of phi1 reads as a negative gap} -body {
    offFigures [benchLog clockgen_phi2_side] {gap_ns -0.4}
} -result {}

# Complement skews, the larger edge on the fall in one stand-in and on the rise in the other
test clockgen-skew-fall {skews whose fall edge is the larger, of both signs, and 101 ps past the 100 ps row} -body {
    offFigures [benchLog clockgen_phi1_side] {
        skew_phi1s_ps 101 skew_phi1s_fall_ps 101 skew_phi1s_rise_ps -40
        skew_phi1e_ps 70 skew_phi1e_fall_ps -70 skew_phi1e_rise_ps 30
        skew_phi1_ps 20 skew_phi1_fall_ps 20 skew_phi1_rise_ps -10
        skew_phi2e_ps 55 skew_phi2e_fall_ps -55 skew_phi2e_rise_ps 25
        skew_phi2_ps 45 skew_phi2_fall_ps 45 skew_phi2_rise_ps -15
    }
} -result {}

test clockgen-skew-rise {skews whose rise edge is the larger, of both signs} -body {
    offFigures [benchLog clockgen_phi2_side] {
        skew_phi1s_ps 101 skew_phi1s_fall_ps 30 skew_phi1s_rise_ps -101
        skew_phi1e_ps 85 skew_phi1e_fall_ps -20 skew_phi1e_rise_ps 85
        skew_phi1_ps 60 skew_phi1_fall_ps 10 skew_phi1_rise_ps -60
        skew_phi2e_ps 75 skew_phi2e_fall_ps -35 skew_phi2e_rise_ps 75
        skew_phi2_ps 50 skew_phi2_fall_ps 5 skew_phi2_rise_ps -50
    }
} -result {}

test clockgen-skew-past-row {a skew of 101 ps reads 101, past the 100 ps row} -body {
    set skew [readFigure [benchLog clockgen_phi1_side] skew_phi1s_ps]
    list [offFigures [benchLog clockgen_phi1_side] {skew_phi1s_ps 101}] [expr {$skew > 100}]
} -result {{} 1}

# Leads, spreads, duty cycles and supply current
test clockgen-leads {leads between the falling edges match the hand values} -body {
    list [offFigures [benchLog clockgen_phi1_side] {lead_phi1s_ns 2.5 lead_phi1e_ns 2.7 lead_phi2e_ns 5.5}] \
        [offFigures [benchLog clockgen_phi2_side] {lead_phi1s_ns 2.4 lead_phi1e_ns 2.6 lead_phi2e_ns 6.0}]
} -result {{} {}}

test clockgen-leads-swapped {outputs wired to each other's ports read negative leads} -body {
    offFigures [benchLog clockgen_swapped] {lead_phi1s_ns -2.5 lead_phi1e_ns 5.2 lead_phi2e_ns -5.5}
} -result {}

test clockgen-spreads {spreads take the earliest and latest rise in either order} -body {
    list [offFigures [benchLog clockgen_phi1_side] {spread_phi1_ps 1500 spread_phi2_ps 810}] \
        [offFigures [benchLog clockgen_phi2_side] {spread_phi1_ps 2600 spread_phi2_ps 800}]
} -result {{} {}}

test clockgen-duty {duty cycles of both families match the hand values} -body {
    list [offFigures [benchLog clockgen_phi1_side] {
            duty_phi1s_pct 48.4 duty_phi1e_pct 49.0 duty_phi1_pct 49.24 duty_phi2e_pct 48.362 duty_phi2_pct 49.3}] \
        [offFigures [benchLog clockgen_phi2_side] {
            duty_phi1s_pct 48.4 duty_phi1e_pct 48.64 duty_phi1_pct 49.68 duty_phi2e_pct 48.54 duty_phi2_pct 49.9}]
} -result {{} {}}

test clockgen-idd {the supply current is the stand-in's own draw} -body {
    list [offFigures [benchLog clockgen_phi1_side] {idd_ua 10}] [offFigures [benchLog clockgen_phi2_side] {idd_ua 25}]
} -result {{} {}}

# A phase stuck low
test clockgen-stuck-gap {with phi2 stuck low the meas fails and gap_ns is not printed} -body {
    set text [benchLog clockgen_stuck]
    list [regexp -line {^\s*meas tran rise_phi2 .* failed!} $text] [regexp {an edge of phi2 or phi2b is missing} $text] \
        [catch {readFigure $text gap_ns} message] $message
} -result {1 1 1 {figure gap_ns is missing}}

test clockgen-stuck-figures {with phi2 stuck low its own figures are left out and the others are read} -body {
    set text [benchLog clockgen_stuck]
    set missing {}
    foreach name {skew_phi2_ps skew_phi2_fall_ps skew_phi2_rise_ps lead_phi2e_ns spread_phi2_ps duty_phi2_pct} {
        if {[catch {readFigure $text $name}]} {
            lappend missing $name
        }
    }
    list $missing [offFigures $text {
        skew_phi1s_ps 101 skew_phi2e_ps 55 lead_phi1s_ns 2.5 lead_phi1e_ns 2.7
        spread_phi1_ps 1500 duty_phi2e_pct 48.362 idd_ua 10
    }]
} -result {{skew_phi2_ps skew_phi2_fall_ps skew_phi2_rise_ps lead_phi2e_ns spread_phi2_ps duty_phi2_pct} {}}

# CPU time per period from the ngspice log
test clockgen-cpu-good {12.0 s over 3 periods reads 4.0} -body {
    lassign [runPost 3 [file join $caseDir cpu_good.log]] code output
    list $code [readFigure $output cpu_s_per_period]
} -result {0 4.0}

test clockgen-cpu-small {a small time over one period is read, not taken as zero} -body {
    lassign [runPost 1 [file join $caseDir cpu_small.log]] code output
    list $code [readFigure $output cpu_s_per_period]
} -result {0 0.003}

test clockgen-cpu-run-log {without a log the script reads run.log in SIGNOFF_DIR} -body {
    set folder [file join $runDir signoff]
    file mkdir $folder
    file copy -force [file join $caseDir cpu_good.log] [file join $folder run.log]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    lassign [runPost 3] code output
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [readFigure $output cpu_s_per_period]
} -result {0 4.0}

test clockgen-cpu-no-folder {without a log and without SIGNOFF_DIR the script fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [runPost 3]
    array set env $saved
    set result
} -result {1 {cpu_per_period: no log given and SIGNOFF_DIR is not set}}

test clockgen-cpu-missing {a missing log fails} -body {
    runPost 3 [file join $caseDir cpu_nokit.log]
} -match glob -result {1 {cpu_per_period: cannot read */cpu_nokit.log}}

test clockgen-cpu-no-line {a log without the analysis time fails} -body {
    runPost 3 [file join $caseDir cpu_no_line.log]
} -match glob -result {1 {cpu_per_period: expected one 'Total analysis time' line in */cpu_no_line.log, found 0}}

test clockgen-cpu-two-lines {a log with two analysis times fails} -body {
    runPost 3 [file join $caseDir cpu_two_lines.log]
} -match glob -result {1 {cpu_per_period: expected one 'Total analysis time' line in */cpu_two_lines.log, found 2}}

test clockgen-cpu-bad-times {a garbled, infinite, hexadecimal, zero or negative time fails} -body {
    lmap name {garbled infinite hex zero negative} {
        lassign [runPost 3 [file join $caseDir cpu_$name.log]] code output
        list $code [regsub {^.* (analysis time '[^']*') in \S+ (.*)$} $output {\1 \2}]
    }
} -result {{1 {analysis time '12.0s' is not a positive number}} {1 {analysis time 'Inf' is not a positive number}} {1 {analysis time '0x10' is not a positive number}} {1 {analysis time '0.0' is not a positive number}} {1 {analysis time '-12.0' is not a positive number}}}

test clockgen-cpu-periods {a period count of 0, -1, x or 010 fails, and 1 is read} -body {
    set results {}
    foreach periods {0 -1 x 010} {
        lappend results [runPost $periods [file join $caseDir cpu_good.log]]
    }
    lassign [runPost 1 [file join $caseDir cpu_good.log]] code output
    lappend results [list $code [readFigure $output cpu_s_per_period]]
} -result {{1 {cpu_per_period: the period count must be a whole number of 1 or more, not '0'}} {1 {cpu_per_period: the period count must be a whole number of 1 or more, not '-1'}} {1 {cpu_per_period: the period count must be a whole number of 1 or more, not 'x'}} {1 {cpu_per_period: the period count must be a whole number of 1 or more, not '010'}} {0 12.0}}

cleanupTests
