# Non-overlapping clock generator
source [file join [file dirname [info script]] common.tcl]

# Join a track of the capacitor row to a channel track by a metal3 strap
proc strap {x upper lower} {
    amret::rect metal3 [expr {$x - 0.20}] [expr {$lower - 0.20}] [expr {$x + 0.20}] [expr {$upper + 0.20}]
    amret::rect via2 [expr {$x - 0.14}] [expr {$upper - 0.14}] [expr {$x + 0.14}] [expr {$upper + 0.14}]
    amret::rect via2 [expr {$x - 0.14}] [expr {$lower - 0.14}] [expr {$x + 0.14}] [expr {$lower + 0.14}]
    amret::rect metal2 [expr {$x - 0.16}] [expr {$lower - 0.19}] [expr {$x + 0.16}] [expr {$lower + 0.19}]
    amret::rect via1 [expr {$x - 0.13}] [expr {$lower - 0.13}] [expr {$x + 0.13}] [expr {$lower + 0.13}]
}

build amret_clockgen {
    set kit sky130_fd_sc_hd__

    # Cells in row order, the phi1 half mirrored about the latch
    #
    # Each private inv_2 sits beside the buffer that it drives, because a
    # longer wire on that net alone shows up as complement skew.
    set cells [list \
        [list o6 ${kit}clkbuf_2 {A x2t X phi1b}] \
        [list o5 ${kit}clkbuf_2 {A x2s X phi1}] \
        [list s2 ${kit}inv_4 {A x2t Y x2s}] \
        [list o4 ${kit}clkbuf_2 {A g2b X phi1eb}] \
        [list o3 ${kit}clkbuf_2 {A g2 X phi1e}] \
        [list h2 ${kit}inv_4 {A g2b Y g2}] \
        [list g2 ${kit}nand2b_1 {A_N x2t B x1t Y g2b}] \
        [list o2 ${kit}clkbuf_2 {A g1b X phi1sb}] \
        [list o1 ${kit}clkbuf_2 {A g1 X phi1s}] \
        [list h1 ${kit}inv_4 {A g1b Y g1}] \
        [list g1 ${kit}or2_1 {A n1b B x2t X g1b}] \
        [list t2 ${kit}clkinv_4 {A x2a Y x2t}] \
        [list a2 ${kit}clkinv_1 {A x2 Y x2a}] \
        [list t1 ${kit}clkinv_2 {A x1a Y x1t}] \
        [list a1 ${kit}clkinv_1 {A x1 Y x1a}] \
        [list d2 ${kit}clkinv_1 {A x1 Y x2}] \
        [list d1 ${kit}clkinv_1 {A n1b Y x1}] \
        [list l1 ${kit}nand2b_2 {A_N y2t B CLK Y n1b}] \
        [list l2 ${kit}nor2b_2 {A CLK B_N x2t Y n2}] \
        [list e1 ${kit}clkinv_1 {A n2 Y y1}] \
        [list e2 ${kit}clkinv_1 {A y1 Y y2}] \
        [list a3 ${kit}clkinv_1 {A y2 Y y2a}] \
        [list t3 ${kit}clkinv_4 {A y2a Y y2t}] \
        [list g3 ${kit}nand2_1 {A n2 B y2t Y g3b}] \
        [list h3 ${kit}inv_4 {A g3b Y g3}] \
        [list o7 ${kit}clkbuf_2 {A g3 X phi2e}] \
        [list o8 ${kit}clkbuf_2 {A g3b X phi2eb}] \
        [list s3 ${kit}inv_4 {A y2t Y y2s}] \
        [list o10 ${kit}clkbuf_2 {A y2s X phi2b}] \
        [list o9 ${kit}clkbuf_2 {A y2t X phi2}]]
    set capacitors {x1 2 x2 3 y1 2 y2 3}
    set capacitorWidth 4
    set capacitorLength 5
    lassign [amret::cellrow_extent [dict create cells $cells]] - - rowWidth

    # Standard cells first, to learn where the channel ends
    set straps {}
    set x [expr {$rowWidth + 1.0}]
    foreach net [dict keys $capacitors] {
        dict set straps $net [amret::snap $x]
        set x [expr {$x + 0.8}]
    }
    set row [amret::cellrow_draw [dict create cells $cells reach $straps]]
    set tracks [dict get $row tracks]
    set top [tcl::mathfunc::max {*}[lmap {net track} $tracks {lindex $track 0}]]

    # Capacitor row above the channel, its source track nearest
    set moscap [dict create w $capacitorWidth l $capacitorLength units $capacitors]
    lassign [amret::moscap_extent $moscap] x1 y1 x2 y2
    dict set moscap at [list [amret::snap [expr {-1.6 - $x1}]] [amret::snap [expr {$top + 0.8 - $y1}]]]
    set capacitorRow [amret::moscap_draw $moscap]
    set capacitorTracks [dict get $capacitorRow tracks]

    # Strap each capacitor to its channel track
    dict for {net x} $straps {
        strap $x [lindex [amret::track $capacitorTracks above $net] 0] [lindex [dict get $tracks $net] 0]
    }

    # Tie the capacitor row's source track to the ground rail
    set ground [lindex [amret::track $capacitorTracks below VSS] 0]
    amret::rect metal1 -1.6 -0.24 0 0.24
    amret::rect metal2 -1.3 -0.16 -0.9 $ground
    amret::rect via1 -1.23 -0.13 -0.97 0.13

    # Label the ports
    set index 0
    foreach net {CLK phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b} {
        lassign [dict get $tracks $net] y x1 x2
        amret::pin $net $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] metal1 [incr index]
    }
    lassign [dict get $row box] x1 y1 x2 y2
    amret::pin VDD $x1 [expr {$y2 - 0.24}] $x2 [expr {$y2 + 0.24}] metal1 [incr index]
    amret::pin VSS $x1 -0.24 $x2 0.24 metal1 [incr index]
}
