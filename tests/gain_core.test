# Gain core bench against hand calculations

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set caseDir [file join $root tests cases]
set runDir [file join $root build tests gain_core]
source [file join $root tests common.tcl]

# The bench's AC gain and the operating point's gm/(gds + gds) describe one
# small-signal model, so they agree far closer than 2 %.  The currents
# differ from the ratios by channel-length modulation, about 1 %.
set gainTolerance 0.02
set currentTolerance 0.05
set ibias 2.0
set nmosRatio 2
set pmosRatios {vu1 4 vref 4 out 6}

# Find the input devices and loads of one stage in an extracted netlist
#
# Magic splits a net into pieces named NET__..., and may give a device's
# drain and source in either order.
proc stageDevices {text gate output} {
    set inputs {}
    set loads {}
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} continue
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s} $line \
                -> name drain gateNet source body model]} {
            error "unparsed device line '$line'"
        }
        set ends [lmap net [list $drain $source] {regsub {__.*$} $net ""}]
        set gateNet [regsub {__.*$} $gateNet ""]
        if {$output ni $ends} continue
        if {[string match *nfet* $model] && $gateNet eq $gate} {
            lappend inputs [string tolower $name]
        } elseif {[string match *pfet* $model] && $gateNet eq "pbias"} {
            lappend loads [string tolower $name]
        }
    }
    if {![llength $inputs] || ![llength $loads]} {
        error "no input device or no load on $output"
    }
    return [list $inputs $loads]
}

# Sum one operating-point parameter over devices of the instance xcore
proc opSum {text names parameter} {
    set total 0.0
    foreach name $names {
        set pattern [format {^@m\.xcore\.%s\.msky130_fd_pr__[np]fet_01v8\[%s\]\s*=\s*(\S+)\s*$} $name $parameter]
        set values {}
        foreach line [split $text \n] {
            if {[regexp -nocase $pattern $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "$parameter of $name is printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![regexp $::numberPattern $value]} {
            error "$parameter of $name is not a number: '$value'"
        }
        set total [expr {$total + $value}]
    }
    return $total
}

proc handGain {text inputs loads} {
    set gm [opSum $text $inputs gm]
    set gds [expr {[opSum $text $inputs gds] + [opSum $text $loads gds]}]
    return [expr {$gm / $gds}]
}

# Total current from IBIAS and the mirror ratios, in uA
proc ratioCurrent {ibias nmos pmos} {
    return [expr {$ibias * (1 + $nmos + $nmos * [tcl::mathop::+ {*}[dict values $pmos]])}]
}

# Run a deck on the extracted core at tt
proc runCore {name netlist body} {
    global runDir
    file mkdir $runDir
    set deck [file join $runDir $name.sp]
    writeFile $deck "* $name at tt\n$::libraryLine.param vdd=1.8\n.temp 27\n.include $netlist\n$body"
    return [runNgspice $deck]
}

proc benchBody {} {
    global root
    set text [readFile [file join $root benches gain_core.sp]]
    return [join [lrange [split $text \n] 1 end] \n]
}

proc extractCore {} {
    global root
    puts "extracting amret_gain_core with signoff extract"
    set here [pwd]
    cd $root
    set failed [catch {exec -ignorestderr signoff extract signoff/amret.toml amret_gain_core} message]
    cd $here
    if {$failed} {
        error "signoff extract failed: $message"
    }
    return [file join $root build extracted amret_gain_core.spice]
}

test core-devices {the input devices and loads of A1 are found in an extracted netlist} -body {
    lmap group [stageDevices [readFile [file join $caseDir core_extracted.spice]] vi1 vu1] {lsort $group}
} -result {{x1 x4} {x2 x3}}

test core-devices-garbled {a device line that cannot be read is an error} -body {
    stageDevices [readFile [file join $caseDir core_garbled.spice]] vi1 vu1
} -returnCodes error -result "unparsed device line 'X4 vu1__label1xt2 vi1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2'"

test core-devices-none {a netlist without the stage is an error} -body {
    stageDevices [readFile [file join $caseDir core_extracted.spice]] vi2 out
} -returnCodes error -result "no input device or no load on out"

test core-op {gm and gds are summed over the named devices} -body {
    set text [readFile [file join $caseDir core_op.txt]]
    format %.4f [handGain $text {x1 x4} {x2 x3}]
} -result 100.0000

test core-op-missing {a device whose parameter is not printed is an error} -body {
    handGain [readFile [file join $caseDir core_op.txt]] {x1 x9} {x2 x3}
} -returnCodes error -result "gm of x9 is printed 0 times"

test core-op-repeated {a parameter printed twice is an error} -body {
    handGain [readFile [file join $caseDir core_op_repeated.txt]] {x1 x4} {x2 x3}
} -returnCodes error -result "gds of x3 is printed 2 times"

test core-op-garbled {a parameter that is no number is an error} -body {
    handGain [readFile [file join $caseDir core_op_garbled.txt]] {x1 x4} {x2 x3}
} -returnCodes error -result "gm of x4 is not a number: '3.2e-5x'"

test core-ratio-current {IBIAS and the ratios give 62 uA} -body {
    ratioCurrent $ibias $nmosRatio $pmosRatios
} -result 62.0

test core-gain-past {gains just past the tolerance on either side fail, just inside pass} -body {
    set hand 169.8
    list [withinTolerance [expr {$hand * (1 + $gainTolerance + 0.0001)}] $hand $gainTolerance] \
        [withinTolerance [expr {$hand * (1 - $gainTolerance - 0.0001)}] $hand $gainTolerance] \
        [withinTolerance [expr {$hand * (1 + $gainTolerance - 0.0001)}] $hand $gainTolerance] \
        [withinTolerance [expr {$hand * (1 - $gainTolerance + 0.0001)}] $hand $gainTolerance]
} -result {0 0 1 1}

test core-current-past {currents just past the tolerance on either side fail} -body {
    set hand [ratioCurrent $ibias $nmosRatio $pmosRatios]
    list [withinTolerance [expr {$hand * (1 + $currentTolerance + 0.0001)}] $hand $currentTolerance] \
        [withinTolerance [expr {$hand * (1 - $currentTolerance - 0.0001)}] $hand $currentTolerance]
} -result {0 0}

test core-hand-gain {A1's gain from the bench at tt matches gm/(gds + gds) at its switching point} -body {
    set netlist [extractCore]
    puts "running the gain core bench at tt on the extracted core"
    set bench [runCore bench $netlist [benchBody]]
    set measured [readFigure $bench a1_sw]

    # Close A1 and A2 on themselves and print every device's gm and gds
    lassign [stageDevices [readFile $netlist] vi1 vu1] inputs loads
    set body "Vdd vdd 0 1.8\nIbias vdd ibias 2u\n"
    append body "xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core\n"
    append body "Lsw1 vu1 vi1 1e9\nLsw2 out vi2 1e9\n.control\nop\n"
    foreach name [concat $inputs $loads] {
        set model [expr {$name in $inputs ? "nfet" : "pfet"}]
        foreach parameter {gm gds} {
            append body "print @m.xcore.$name.msky130_fd_pr__${model}_01v8\[$parameter\]\n"
        }
    }
    append body ".endc\n.end\n"
    puts "running the operating point of [llength $inputs] input fingers and [llength $loads] load fingers"
    set hand [handGain [runCore op $netlist $body] $inputs $loads]
    puts [format "bench %.2f V/V, gm/(gds + gds) %.2f V/V, ratio %.5f" $measured $hand [expr {$measured / $hand}]]
    withinTolerance $measured $hand $gainTolerance
} -result 1

test core-currents {the bench's currents at tt match IBIAS times the mirror ratios} -body {
    set output [readFile [file join $runDir bench.log]]
    set results {}
    set hand [ratioCurrent $ibias $nmosRatio $pmosRatios]
    set expected [list idd_ua $hand i_ref_ua [expr {$ibias * $nmosRatio}]]
    foreach {name net} {i_a1_ua vu1 i_a3_ua vref i_a2_ua out} {
        lappend expected $name [expr {$ibias * $nmosRatio * [dict get $pmosRatios $net]}]
    }
    foreach {name estimate} $expected {
        set measured [readFigure $output $name]
        puts [format "%s: bench %.3f uA, ratios %.3f uA" $name $measured $estimate]
        lappend results [withinTolerance $measured $estimate $currentTolerance]
    }
    set results
} -result {1 1 1 1 1}

test core-vio-sweep {Vio from the bench at tt matches VREF minus the crossing of a DC sweep of A1} -body {
    set netlist [file join $root build extracted amret_gain_core.spice]
    set measured [readFigure [readFile [file join $runDir bench.log]] vio_uv]

    # Sweep vi1 over 2 mV about VREF in 0.1 uV steps and find vu1 = vi1,
    # with A2 closed on itself as in the bench
    #
    # VREF is read at the crossing too, because A1's current moves the
    # shared VSS track and with it VREF by about 50 uV.
    set body "Vdd vdd 0 1.8\nIbias vdd ibias 2u\n"
    append body "xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core\n"
    append body "Vin vi1 0 0.6\nLsw2 out vi2 1e9\n.control\nop\nlet center = v(vref)\nset center = \"\$&center\"\n"
    append body "let start = \$center - 1e-3\nlet stop = \$center + 1e-3\n"
    append body "dc vin \$&start \$&stop 1e-7\n"
    append body "meas dc crossing find v(vi1) when v(vu1)=v(vi1)\n"
    append body "meas dc reference find v(vref) when v(vu1)=v(vi1)\n"
    append body "let vio = (reference - crossing) * 1e6\necho \"sweep_vio_uv = \$&vio\"\n.endc\n.end\n"
    puts "sweeping A1 open-loop on the extracted core"
    set swept [readFigure [runCore sweep $netlist $body] sweep_vio_uv]
    puts [format "bench %.3f uV, sweep %.3f uV" $measured $swept]
    withinTolerance $measured $swept 0.05
} -result 1

test core-servo-miss {a bench whose servo cannot reach its level prints no gain there} -body {
    set netlist [file join $root build extracted amret_gain_core.spice]

    # Deliberate test bug: open the servo so that the outputs stay at the
    # switching points instead of the levels.
    set body [string map {"alterparam vbase=$vsw1\n" "alterparam vbase=$vsw1\nalterparam kservo=0\n"} [benchBody]]
    if {$body eq [benchBody]} {
        error "the planted servo fault found no place in the bench"
    }
    puts "running the bench with its servo open"
    set output [runCore servo_open $netlist $body]
    list [regexp {A1 missed the low level} $output] [catch {readFigure $output a1_low} message] $message
} -result {1 1 {figure a1_low is missing}}

cleanupTests
