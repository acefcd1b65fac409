# Generator parameter checks
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib amret amret.tcl]

proc refused {command pattern} {
    if {![catch {uplevel 1 $command} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return refused
}

# Gate sizes at and just past each limit
test tgate-defaults {defaults pass their own check} {
    dict get [amret::tgate_check {}] wn
} 0.84
test tgate-nfet-width-limit {nfet of 0.42 um without dummies is legal} {
    dict get [amret::tgate_check {wn 0.42 dummies none}] wn
} 0.42
test tgate-nfet-width-under {nfet of 0.415 um is refused} {
    refused {amret::tgate_check {wn 0.415 dummies none}} "*nfet width 0.415 um is under*0.42*"
} refused
test tgate-pfet-width-under {pfet of 0.415 um is refused} {
    refused {amret::tgate_check {wp 0.415 dummies none}} "*pfet width 0.415 um is under*"
} refused
test tgate-length-limit {length of 0.15 um is legal} {
    dict get [amret::tgate_check {l 0.15}] l
} 0.15
test tgate-length-under {length of 0.145 um is refused} {
    refused {amret::tgate_check {l 0.145}} "*length 0.145 um is under*0.15*"
} refused
test tgate-dummy-limit {nfet of 0.84 um carries 0.42 um dummies} {
    dict get [amret::tgate_check {wn 0.84 wp 0.84 dummies both}] dummies
} both
test tgate-dummy-under {nfet of 0.83 um would need a 0.415 um dummy} {
    refused {amret::tgate_check {wn 0.83 dummies A}} "*nfet_01v8 dummy of 0.415 um is narrower than 0.42 um*"
} refused
test tgate-pfet-dummy-under {pfet of 0.83 um would need a 0.415 um dummy} {
    refused {amret::tgate_check {wp 0.83 dummies B}} "*pfet_01v8 dummy of 0.415 um*"
} refused
test tgate-dummy-none {nfet of 0.5 um is legal without dummies} {
    dict get [amret::tgate_check {wn 0.5 dummies none}] wn
} 0.5
test tgate-side-unknown {an unknown dummy side is refused} {
    refused {amret::tgate_check {dummies C}} "*unknown dummy side 'C'*"
} refused
test tgate-parameter-unknown {an unknown parameter is refused} {
    refused {amret::tgate_check {width 1}} "*unknown tgate parameter 'width'*"
} refused
test tgate-garbled {a width that is no number is refused} {
    refused {amret::tgate_check {wn 0.8x}} "*wn must be a number*"
} refused
test tgate-off-grid {a width off the 5 nm grid is refused} {
    refused {amret::tgate_check {wn 0.843}} "*off the 0.005 um grid*"
} refused

# Ring sizes at and just past each limit
test ring-width-limit {ring of 0.29 um is legal} {
    dict get [amret::guard_check {width 0.29}] width
} 0.29
test ring-width-under {ring of 0.285 um is refused} {
    refused {amret::guard_check {width 0.285}} "*ring width 0.285 um is under*0.29*"
} refused
test ring-clearance-under {clearance of 0.295 um is refused} {
    refused {amret::guard_check {clearance 0.295}} "*ring clearance 0.295 um is under*"
} refused
test ring-gate-under {a gate with a 0.285 um ring is refused} {
    refused {amret::tgate_check {ring 0.285}} "*ring width 0.285 um*"
} refused
test ring-kind-unknown {an unknown ring kind is refused} {
    refused {amret::guard_check {kind x}} "*unknown ring kind 'x'*"
} refused
test ring-box-garbled {a box of three numbers is refused} {
    refused {amret::guard_check {around {0 0 1}}} "*box of four numbers*"
} refused
test ring-around-cell {a ring around the edit cell is legal} {
    dict get [amret::guard_check {around cell}] around
} cell
test ring-around-cell-narrow {a ring of 0.285 um around the edit cell is refused too} {
    refused {amret::guard_check {around cell width 0.285}} "*ring width 0.285 um is under*"
} refused
test ring-box-empty {an empty box is refused} {
    refused {amret::guard_check {around {1 0 1 2}}} "*is empty*"
} refused

# Devices of the ring test cells
test device-length-under {a device length under the kit minimum is refused} {
    refused {amret::checkDevice nfet_01v8 1 0.145 device} "*length 0.145 um is under*"
} refused
test device-unknown {a device of another kit is refused} {
    refused {amret::checkDevice nokit_nfet 1 0.15 device} "*unknown device 'nokit_nfet'*"
} refused

cleanupTests
