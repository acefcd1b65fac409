#!/usr/bin/env tclsh
# Test runner

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# Read the listed misses
set misses {}
set missFile [file join $here misses.txt]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set missed {}
set ran {}
set broken {}

# Run each file in its own tclsh
foreach testFile [lsort [glob -nocomplain -directory $here $pattern]] {
    set name [file tail $testFile]
    puts "== $name"
    flush stdout
    set command [list [info nameofexecutable] $testFile -verbose pse]
    set pipe [open |[concat $command 2>@1] r]
    set seen 0
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend ran $test
            incr passed
            incr seen
            puts "  pass $test"
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test why]} {
            incr skipped
            incr seen
            puts "  skip $test ($why)"
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            incr seen
            if {[dict exists $misses $test]} {
                lappend missed $test
                puts "  miss $test (listed: [dict get $misses $test])"
            } else {
                incr failed
                lappend broken $test
                puts "  FAIL $test"
            }
        } elseif {[regexp {^(---- |==== Contents|==== Test generated|==== |Result was|Result should)} $line]} {
            puts "    $line"
        } elseif {[regexp {^\S+\.test:\s+Total} $line]} {
            # tcltest's own summary is replaced by the closing line
        } elseif {$line ne ""} {
            puts "    $line"
        }
        flush stdout
    }
    if {[catch {close $pipe} message] || $seen == 0} {
        incr failed
        lappend broken $name
        puts "  FAIL $name did not run to its end"
    }
}

# Report listed misses that now pass
foreach test [dict keys $misses] {
    if {$test ni $missed && $test in $ran} {
        puts "note: listed miss $test did not fail in this run"
    }
}

if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
if {[llength $broken]} {
    puts "failed: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
