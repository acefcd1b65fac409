# Phase-order study decks against their generator
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests network_decks]
source [file join $root tests common.tcl]

# Write the decks afresh beside the committed ones
puts "writing the study decks into $work"
file delete -force $work
file mkdir $work
set written [catch {exec python3 [file join $root benches network_decks.py] $work 2>@1} message]
test network-decks-written {the generator writes its decks} {
    list $written [llength [glob -nocomplain -directory $work network_*.sp]]
} {0 12}

foreach path [lsort [glob -nocomplain -directory $work network_*.sp]] {
    set name [file tail $path]
    test network-decks-$name "the committed $name is what the generator writes" {
        set committed [file join $root benches $name]
        expr {[file exists $committed] && [readFile $committed] eq [readFile $path]}
    } 1
}

# A deck edited by hand differs from what the generator writes
test network-decks-stale {a changed deck no longer matches} {
    set text [readFile [file join $work network_orders.sp]]
    expr {[string map {"tran 5n" "tran 2n"} $text] eq [readFile [file join $root benches network_orders.sp]]}
} 0

cleanupTests
