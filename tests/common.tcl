# Shared test helpers

set numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set libraryLine ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"

proc readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeFile {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read one "name = number" figure
proc readFigure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "figure $name is missing"
    }
    if {[llength $values] > 1} {
        error "figure $name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp $::numberPattern $value]} {
        error "figure $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc withinTolerance {simulated estimate tolerance} {
    foreach value [list $simulated $estimate $tolerance] {
        if {![regexp $::numberPattern $value]} {
            error "not a number: '$value'"
        }
    }
    if {$estimate == 0} {
        error "an estimate of zero has no relative tolerance"
    }
    return [expr {abs($simulated - $estimate) <= $tolerance * abs($estimate)}]
}

# Run ngspice in the run folder on one thread
proc runNgspice {deck} {
    set log [file rootname $deck].log
    file delete $log
    writeFile [file join [file dirname $deck] .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec -ignorestderr ngspice -b -o $log $deck} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    if {![file exists $log]} {
        error "ngspice wrote no log for $deck"
    }
    return [readFile $log]
}
