# Gate sizes for the coupling test
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

set variants {
    tgate_pfet_narrow {wn 0.84 wp 0.84 dummies both}
    tgate_wide {wn 1.68 wp 3.36 dummies both}
    tgate_long {wn 0.84 wp 1.68 l 0.5 dummies both}
}

# Draw and save each size in a new cell of its own, because load reads an old one
foreach {name parameters} $variants {
    drc off
    file delete -force $name.mag
    load $name -silent
    amret::tgate_draw $parameters
    save $name
    puts "variant $name drawn"
}
quit -noprompt
