# Clock generator delays against hand calculations

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runDir [file join $root build tests clockgen_hand]
source [file join $root tests common.tcl]

# 30 % catches a factor of 2 and leaves room for the Liberty tables' own loads and slews
set tolerance 0.30
set supply 1.8
set kitCells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kitCells lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# Read one delay table of a cell from a Liberty file
#
# The result is a dict of the input slews (ns), the loads (pF) and the
# rows of delays, one row for each slew.
proc libertyTable {text cell output related kind} {
    set start [string first "cell (\"sky130_fd_sc_hd__$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in the Liberty file"
    }
    set stop [string first "\n    cell (" $text [expr {$start + 10}]]
    set body [string range $text $start [expr {$stop < 0 ? "end" : $stop}]]
    set pinStart [string first "pin (\"$output\")" $body]
    if {$pinStart < 0} {
        error "cell $cell has no pin $output"
    }
    set found {}
    set marker "timing () \x7b"
    foreach timing [lrange [split [string map [list $marker \x01] [string range $body $pinStart end]] \x01] 1 end] {
        if {![regexp "related_pin : \"$related\";" $timing]} continue
        set pattern { \("[^"]*"\) \x7b\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\(([^)]*)\);}
        if {![regexp $kind$pattern $timing -> index1 index2 values]} continue
        set rows {}
        foreach row [regexp -all -inline {"[^"]*"} $values] {
            lappend rows [split [string map {" " "" \" ""} $row] ,]
        }
        lappend found [dict create slews [split [string map {" " ""} $index1] ,] \
            loads [split [string map {" " ""} $index2] ,] rows $rows]
    }
    if {[llength $found] != 1} {
        error "cell $cell has [llength $found] $kind tables from $related to $output"
    }
    set table [lindex $found 0]
    if {[llength [dict get $table rows]] != [llength [dict get $table slews]]} {
        error "the $kind table of $cell has [llength [dict get $table rows]] rows for [llength [dict get $table slews]] slews"
    }
    foreach value [concat [dict get $table slews] [dict get $table loads] {*}[dict get $table rows]] {
        if {![string is double -strict $value]} {
            error "the $kind table of $cell holds '$value'"
        }
    }
    return $table
}

# Interpolate between the two grid values that bracket x, clamped at the ends
proc bracket {grid x} {
    set last [expr {[llength $grid] - 1}]
    for {set i 0} {$i < $last - 1 && $x > [lindex $grid [expr {$i + 1}]]} {incr i} {}
    set x0 [lindex $grid $i]
    set x1 [lindex $grid [expr {$i + 1}]]
    set fraction [expr {max(0.0, min(1.0, ($x - $x0) / ($x1 - $x0)))}]
    return [list $i $fraction]
}

proc libertyDelay {table slew load} {
    lassign [bracket [dict get $table slews] $slew] i u
    lassign [bracket [dict get $table loads] $load] j v
    set rows [dict get $table rows]
    set value 0.0
    foreach {di dj weight} [list 0 0 [expr {(1 - $u) * (1 - $v)}] 1 0 [expr {$u * (1 - $v)}] \
            0 1 [expr {(1 - $u) * $v}] 1 1 [expr {$u * $v}]] {
        set value [expr {$value + $weight * [lindex $rows [expr {$i + $di}] [expr {$j + $dj}]]}]
    }
    return $value
}

# Run the schematic generator at tt with the bench's switch loads
proc runGenerator {} {
    global root runDir kitCells supply
    file mkdir $runDir
    set deck [file join $runDir generator.sp]
    set text "* Clock generator stage and gap at tt\n$::libraryLine"
    append text ".include [file join $kitCells spice sky130_fd_sc_hd.spice]\n"
    foreach cell {amret_clockgen amret_tgate_a amret_tgate_s amret_tgate_u amret_tgate_n} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    append text ".param vdd=$supply\n"
    set bench [readFile [file join $root benches clockgen.sp]]
    set netlist [string range $bench [string first "\nVsupply" $bench] [string first "\n.control" $bench]]
    append text $netlist
    append text {
.control
tran 0.1n 1.3u
meas tran stage_in when v(xgen.n1b)=0.9 rise=1 from=1200n
meas tran stage_out when v(xgen.x1)=0.9 fall=1 from=1200n
meas tran phi1_fall when v(phi1)=0.9 fall=1 from=1200n
meas tran phi2e_rise when v(phi2e)=0.9 rise=1 from=1200n
let stage = (stage_out - stage_in) * 1e9
let gap = (phi2e_rise - phi1_fall) * 1e9
echo "stage_ns = $&stage"
echo "gap_ns = $&gap"
.endc
.end
}
    writeFile $deck $text
    return [runNgspice $deck]
}

# Read the on-currents of clkinv_1 and the oxide capacitance of the delay capacitor
proc runCurrents {} {
    global root runDir kitCells supply
    file mkdir $runDir
    set deck [file join $runDir currents.sp]
    set text "* clkinv_1 on-currents and oxide capacitance at tt\n$::libraryLine"
    append text ".include [file join $kitCells spice sky130_fd_sc_hd.spice]\n"
    append text "Vdd vdd 0 $supply\nVin in 0 $supply\nVout out 0 $supply\n"
    append text "xinv in 0 0 vdd vdd out sky130_fd_sc_hd__clkinv_1\n"
    append text "xcap 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=5\nVgate gate 0 pwl(0 0 1u $supply)\n"
    append text {
.control
op
let current = -i(vout)
set down_full = "$&current"
alter vout dc = 0.9
op
let current = -i(vout)
set down_half = "$&current"
alter vin dc = 0
alter vout dc = 0
op
let current = i(vout)
set up_full = "$&current"
alter vout dc = 0.9
op
let current = i(vout)
set up_half = "$&current"
echo "down_full = $down_full"
echo "down_half = $down_half"
echo "up_full = $up_full"
echo "up_half = $up_half"
tran 1n 1u
meas tran charge_low integ i(vgate) from=0 to=0.5u
meas tran charge_high integ i(vgate) from=0.5u to=1u
let lower = abs(charge_low) / 0.9
let upper = abs(charge_high) / 0.9
echo "rising_f = $&lower"
echo "falling_f = $&upper"
showmod m.xcap.msky130_fd_pr__nfet_01v8 : toxe epsrox
.endc
.end
}
    writeFile $deck $text
    return [runNgspice $deck]
}

proc modelValue {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*\$" $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "model parameter $name is missing or repeated"
    }
    return [lindex $values 1]
}

# Hand delay of one stage: its capacitance swung by half the supply at the mean on-current
proc stageDelay {capacitance full half} {
    global supply
    if {$full <= 0 || $half <= 0} {
        error "an on-current of $full A or $half A is not a drive"
    }
    return [expr {$capacitance * $supply / 2.0 / (($full + $half) / 2.0) * 1e9}]
}

puts "running the schematic generator and the kit inverter at tt"
set generator [runGenerator]
set currents [runCurrents]
set libertyText [readFile $liberty]

# Capacitance of one delay node: its fingers and two inverter inputs
#
# A finger's capacitance is its gate charge over the half swing, read on
# a slow ramp, because an nfet capacitor holds far less below its
# threshold (0 to 0.9 V, a rising node) than above it (1.8 to 0.9 V).
set cox [expr {[modelValue $currents epsrox] * 8.8541878e-12 / [modelValue $currents toxe]}]
set oxide [expr {$cox * 4e-6 * 5e-6}]
set rising [readFigure $currents rising_f]
set falling [readFigure $currents falling_f]
foreach value [list $rising $falling] {
    if {$value < 0.3 * $oxide || $value > 1.5 * $oxide} {
        error "a finger reads $value F against $oxide F of oxide"
    }
}
set inputs [expr {2 * 0.0023e-12}]
set fall [stageDelay [expr {4 * $falling + $inputs}] [readFigure $currents down_full] [readFigure $currents down_half]]
set rise [stageDelay [expr {6 * $rising + $inputs}] [readFigure $currents up_full] [readFigure $currents up_half]]
set y1Fall [stageDelay [expr {4 * $falling + $inputs}] [readFigure $currents down_full] [readFigure $currents down_half]]
puts "finger of 4 um x 5 um: [format %.1f [expr {$rising * 1e15}]] fF rising, [format %.1f [expr {$falling * 1e15}]] fF falling, [format %.1f [expr {$oxide * 1e15}]] fF of oxide"

test clockgen-hand-stage {the x1 stage falls within 30 % of its charge over the mean on-current of clkinv_1} {
    set simulated [readFigure $generator stage_ns]
    puts "x1 stage: simulated $simulated ns, hand $fall ns"
    withinTolerance $simulated $fall $tolerance
} 1

# Gap from the fall of phi1 to the rise of phi2e
#
# After x2t rises, phi1 falls through inv_4 and clkbuf_2, and phi2e rises
# through nor2b_2, the y1 and y2 stages, clkinv_1, clkinv_4, nand2_1, inv_4
# and clkbuf_2.  The first clkinv_1 sees the slow y2 ramp, so it takes the
# table's largest slew.  The hand delay of the y2 stage takes a step at its
# input, while y1 ramps over several ns, so the hand gap reads low.
set load 0.005
set later [expr {$y1Fall + $rise}]
foreach {cell output related kind slew} {
    nor2b_2 Y B_N cell_rise 0.05
    clkinv_1 Y A cell_fall 1.5
    clkinv_4 Y A cell_rise 0.3
    nand2_1 Y B cell_fall 0.05
    inv_4 Y A cell_rise 0.05
    clkbuf_2 X A cell_rise 0.05
} {
    set later [expr {$later + [libertyDelay [libertyTable $libertyText $cell $output $related $kind] $slew $load]}]
}
set earlier 0.0
foreach {cell output related kind} {inv_4 Y A cell_fall clkbuf_2 X A cell_fall} {
    set earlier [expr {$earlier + [libertyDelay [libertyTable $libertyText $cell $output $related $kind] 0.05 $load]}]
}
set gap [expr {$later - $earlier}]

test clockgen-hand-gap {the phi1 to phi2e gap is within 30 % of the Liberty delays and the two stages} {
    set simulated [readFigure $generator gap_ns]
    puts "phi1 to phi2e gap: simulated $simulated ns, hand $gap ns (stages $y1Fall and $rise ns)"
    withinTolerance $simulated $gap $tolerance
} 1

# Reader cases
test clockgen-hand-table-both-orders {interpolation follows the table whichever way the lookup falls} {
    set table [dict create slews {0.1 1.0} loads {0.001 0.01} rows {{1.0 2.0} {3.0 5.0}}]
    list [libertyDelay $table 0.1 0.001] [libertyDelay $table 1.0 0.01] [libertyDelay $table 0.55 0.0055] \
        [libertyDelay $table 5.0 0.0] [libertyDelay $table 0.0 1.0]
} {1.0 5.0 2.75 3.0 2.0}

test clockgen-hand-table-missing {a cell that the Liberty file lacks is an error} -body {
    libertyTable $libertyText nokit_1 Y A cell_rise
} -returnCodes error -result "no cell nokit_1 in the Liberty file"

test clockgen-hand-table-garbled {a table with a value that is no number is an error} -body {
    set text "cell (\"sky130_fd_sc_hd__made_1\") \{\n pin (\"Y\") \{\n timing () \{\n related_pin : \"A\";\n"
    append text " cell_rise (\"del\") \{\n index_1(\"0.1, 1.0\");\n index_2(\"0.001, 0.01\");\n values(\"1.0, x\", \"3.0, 5.0\");\n \}\n"
    libertyTable $text made_1 Y A cell_rise
} -returnCodes error -result "the cell_rise table of made_1 holds 'x'"

test clockgen-hand-table-short {a table with fewer rows than slews is an error} -body {
    set text "cell (\"sky130_fd_sc_hd__made_1\") \{\n pin (\"Y\") \{\n timing () \{\n related_pin : \"A\";\n"
    append text " cell_rise (\"del\") \{\n index_1(\"0.1, 1.0\");\n index_2(\"0.001, 0.01\");\n values(\"1.0, 2.0\");\n \}\n"
    libertyTable $text made_1 Y A cell_rise
} -returnCodes error -result "the cell_rise table of made_1 has 1 rows for 2 slews"

test clockgen-hand-stage-no-drive {a zero on-current is an error, never a delay} -body {
    stageDelay 1e-12 0.0 1e-4
} -returnCodes error -result "an on-current of 0.0 A or 1e-4 A is not a drive"

test clockgen-hand-model-missing {a missing model parameter is an error} -body {
    modelValue "vth0 0.4\n" toxe
} -returnCodes error -result "model parameter toxe is missing or repeated"

cleanupTests
