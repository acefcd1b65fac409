# CPU time per clock period from an ngspice log
#
# Usage: tclsh benches/cpu_per_period.tcl PERIODS [LOG]
# LOG defaults to run.log in $SIGNOFF_DIR.  The deck must call rusage time
# once, after its only transient run.

proc fail {message} {
    puts stderr "cpu_per_period: $message"
    exit 1
}

lassign $argv periods path
# Read the count as decimal digits, because Tcl takes 010 as octal 8 and 0x3 as hexadecimal
if {![regexp {^[1-9][0-9]*$} $periods]} {
    fail "the period count must be a whole number of 1 or more, not '$periods'"
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no log given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) run.log]
}
if {[catch {open $path} handle]} {
    fail "cannot read $path"
}
set text [read $handle]
close $handle

# Take the one analysis time that rusage printed
set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
if {[llength $found] != 2} {
    fail "expected one 'Total analysis time' line in $path, found [expr {[llength $found] / 2}]"
}
set seconds [lindex $found 1]
set value 0
if {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $seconds]} {
    set value [scan $seconds %f]
}
if {!($value > 0 && $value < Inf)} {
    fail "analysis time '$seconds' in $path is not a positive number"
}
puts [format "cpu_s_per_period = %.4g" [expr {$value / $periods}]]
