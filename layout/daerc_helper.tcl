# daerc_helper: precharge helper, one row of devices between two sets of m2 tracks

snap internal

# Coordinates are in um, snapped to the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via stacks, centred on (x, y)
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# every via on a track is recorded, so each track spans only its own connections
proc upper {net x} {
    global upper_y upper_x
    via1 $x $upper_y($net)
    lappend upper_x($net) $x
}
proc lower {net x} {
    global lower_y lower_x
    via1 $x $lower_y($net)
    lappend lower_x($net) $x
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# One generated device cell per size, placed by its origin (the generator's centre)
proc device {name type params} {
    set p [dict merge [sky130::${type}_defaults] $params]
    set p [sky130::${type}_check $p]
    load $name
    box 0 0 0 0
    sky130::${type}_draw $p
}

proc place {cell inst x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $inst
}

# device cells
set mos {
    n042  sky130_fd_pr__nfet_01v8      {w 0.42 l 0.15}
    n050  sky130_fd_pr__nfet_01v8      {w 0.5 l 0.15}
    n100  sky130_fd_pr__nfet_01v8      {w 1 l 0.15}
    nb    sky130_fd_pr__nfet_01v8      {w 0.8 l 1}
    nm    sky130_fd_pr__nfet_01v8      {w 1 l 1}
    p050  sky130_fd_pr__pfet_01v8      {w 0.5 l 0.15}
    p084  sky130_fd_pr__pfet_01v8      {w 0.84 l 0.15}
    psw   sky130_fd_pr__pfet_01v8_lvt  {w 4 l 0.35}
    ptail sky130_fd_pr__pfet_01v8_lvt  {w 4 l 2 nf 2}
    pm    sky130_fd_pr__pfet_01v8_lvt  {w 2 l 1}
    ppair sky130_fd_pr__pfet_01v8_lvt  {w 5 l 1 nf 4}
}
foreach {name type params} $mos {
    device helper_$name $type [dict merge {topc 0 botc 1} $params]
    set size($name) [dict merge {nf 1} $params]
}
device helper_rd sky130_fd_pr__res_high_po_0p35 {l 10.5}

load daerc_helper
box 0 0 0 0

# Tracks: source, drain and body nets above the row, gates below.
set upper_nets {da db dx XM sa sb pref ibd nref IB en_b phi2_b VDDA VSSA}
set lower_nets {VOUT VMID da db dx pref ibd en_b phi2_b EN PHI2}
set track_base 4.0
set track_pitch 0.9
set index 0
foreach net $upper_nets {
    set upper_y($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set index 0
foreach net $lower_nets {
    set lower_y($net) [expr {-$track_base - $index * $track_pitch}]
    incr index
}

# Row, left to right: instance, cell, {even columns, gate, odd columns}, body.
# The pair is split into halves in the order A B B A. Each half sits in an n-well on
# its own source, and the two B halves share one well.
set devices {
    XIEN   n042  {en_b EN VSSA}       VSSA
    XIN    n042  {phi2_b PHI2 VSSA}   VSSA
    XSR    n100  {pref EN nref}       VSSA
    XMB1   nb    {ibd ibd VSSA}       VSSA
    XMB2   nb    {ibd ibd VSSA}       VSSA
    XMB3   nb    {ibd ibd VSSA}       VSSA
    XMR    nb    {nref ibd VSSA}      VSSA
    XMB4   nb    {ibd ibd VSSA}       VSSA
    XMB5   nb    {ibd ibd VSSA}       VSSA
    XCA    n050  {da PHI2 VSSA}       VSSA
    XNA    nm    {da da VSSA}         VSSA
    XNOA   nm    {XM da VSSA}         VSSA
    XNB    nm    {db db VSSA}         VSSA
    XNX    nm    {dx db VSSA}         VSSA
    XCB    n050  {db PHI2 VSSA}       VSSA
    XRD    rd    {sa - sb}            VSSA
    XCX    p050  {dx phi2_b VDDA}     VDDA
    XPX    pm    {dx dx VDDA}         VDDA
    XPO    pm    {XM dx VDDA}         VDDA
    XMA_1  ppair {sa VOUT da}         sa
    XMBB_1 ppair {sb VMID db}         sb
    XMBB_2 ppair {sb VMID db}         sb
    XMA_2  ppair {sa VOUT da}         sa
    XMTA   ptail {sa pref VDDA}       VDDA
    XMPR   ptail {pref pref VDDA}     VDDA
    XMTB   ptail {sb pref VDDA}       VDDA
    XPU    p050  {pref EN VDDA}       VDDA
    XSB    psw   {IB en_b ibd}        VDDA
    XIEP   p084  {en_b EN VDDA}       VDDA
    XIP    p084  {phi2_b PHI2 VDDA}   VDDA
}

set x 0.6
set previous ""
set wells {}
foreach {inst cell nets body} $devices {
    lassign $nets first gate second

    # poly resistor, turned to lie along the row, both ends up to their tracks
    if {$cell eq "rd"} {
        set x [expr {$x + 8.1}]
        getcell helper_rd 90 child 0 0 parent [um $x] 0
        identify $inst
        foreach end {-6.25 6.25} net [list $first $second] {
            set end_x [expr {$x + $end}]
            rect m1 [expr {$end_x - 0.115}] -0.1 [expr {$end_x + 0.115}] $upper_y($net)
            upper $net $end_x
        }
        mcon $x 0.74
        rect m1 [expr {$x - 0.115}] 0.74 [expr {$x + 0.115}] $upper_y($body)
        upper $body $x
        set x [expr {$x + 8.1 + 1.0}]
        set previous "n:$body"
        continue
    }

    set w [dict get $size($cell) w]
    set l [dict get $size($cell) l]
    set nf [dict get $size($cell) nf]
    set polarity [string index $cell 0]
    if {$polarity eq "n"} {
        set shift 0.155
        set pad_gap 0.275
    } else {
        set shift 0.18
        set pad_gap 0.32
    }
    set finger [expr {$l + 0.29}]
    set half [expr {$nf * $finger / 2.0 + 0.655}]

    # n-wells of different nets stay 1.27 um apart, and from the n row
    set kind "$polarity:$body"
    if {$previous ne "" && $previous ne $kind} {
        set x [expr {$x + 1.5}]
    }
    set x [expr {$x + $half}]
    place helper_$cell $inst $x 0

    set col_top [expr {$w / 2.0 + $shift}]
    set col_bottom [expr {-$w / 2.0 + $shift}]
    set pad_y [expr {$col_bottom - $pad_gap}]

    # source and drain columns, alternating from the left
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + ($k - $nf / 2.0) * $finger}]
        if {$k % 2 == 0} { set net $first } else { set net $second }
        rect m1 [expr {$cx - 0.115}] [expr {$col_top - 0.2}] [expr {$cx + 0.115}] $upper_y($net)
        upper $net $cx
    }

    # gate pads joined, then down to the gate track
    set first_pad [expr {$x + (0.5 - $nf / 2.0) * $finger}]
    set last_pad [expr {$x + ($nf / 2.0 - 0.5) * $finger}]
    rect m1 [expr {$first_pad - 0.115}] [expr {$pad_y - 0.115}] [expr {$last_pad + 0.115}] [expr {$pad_y + 0.115}]
    rect m1 [expr {$first_pad - 0.115}] $lower_y($gate) [expr {$first_pad + 0.115}] $pad_y
    lower $gate $first_pad

    # guard ring to its body track
    set ring_x [expr {$x - $half + 0.085}]
    set ring_y [expr {$col_top + 0.475}]
    mcon $ring_x $ring_y
    rect m1 [expr {$ring_x - 0.115}] $ring_y [expr {$ring_x + 0.115}] $upper_y($body)
    upper $body $ring_x

    if {$polarity eq "p"} {
        set left [expr {$x - $half - 0.2}]
        set right [expr {$x + $half + 0.2}]
        set bottom [expr {$pad_y - 0.8}]
        set top [expr {$ring_y + 0.3}]
        if {$previous eq $kind} {
            lassign [lindex $wells end] well_left well_bottom well_right well_top
            set wells [lreplace $wells end end [list $well_left [expr {min($well_bottom, $bottom)}] $right [expr {max($well_top, $top)}]]]
        } else {
            lappend wells [list $left $bottom $right $top]
        }
    }
    set x [expr {$x + $half + 1.0}]
    set previous $kind
}
set row_end $x

# one n-well for each run of p devices on the same body
foreach well $wells {
    rect nwell {*}$well
}

# nets on both sets of tracks: an m3 jumper over the row, near the middle of the net
set jumpers {}
foreach net {en_b phi2_b ibd pref da db dx} {
    set xs [concat $upper_x($net) $lower_x($net)]
    set x [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 * 2.0) / 2.0}]
    while {[lsearch -exact $jumpers $x] >= 0 || [lsearch -exact $jumpers [expr {$x - 0.5}]] >= 0 \
            || [lsearch -exact $jumpers [expr {$x + 0.5}]] >= 0} {
        set x [expr {$x + 0.5}]
    }
    lappend jumpers $x
    rect m3 [expr {$x - 0.2}] $lower_y($net) [expr {$x + 0.2}] $upper_y($net)
    via2 $x $lower_y($net)
    via2 $x $upper_y($net)
    lappend upper_x($net) $x
    lappend lower_x($net) $x
}

# tracks
foreach net $upper_nets {
    set track_left($net) [expr {[tcl::mathfunc::min {*}$upper_x($net)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$upper_x($net)] + 0.3}]
    rect m2 $track_left($net) [expr {$upper_y($net) - 0.2}] $right [expr {$upper_y($net) + 0.2}]
}
foreach net $lower_nets {
    set track_left($net) [expr {[tcl::mathfunc::min {*}$lower_x($net)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$lower_x($net)] + 0.3}]
    rect m2 $track_left($net) [expr {$lower_y($net) - 0.2}] $right [expr {$lower_y($net) + 0.2}]
}

# pins
foreach net {VDDA VSSA IB XM} {
    pin $net m2 $track_left($net) [expr {$upper_y($net) - 0.2}] [expr {$track_left($net) + 0.6}] [expr {$upper_y($net) + 0.2}]
}
foreach net {EN PHI2 VOUT VMID} {
    pin $net m2 $track_left($net) [expr {$lower_y($net) - 0.2}] [expr {$track_left($net) + 0.6}] [expr {$lower_y($net) + 0.2}]
}

select top cell
puts "daerc_helper bbox [box values]"
drc check
drc catchup
puts "daerc_helper magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lindex $boxes 0]" }
gds write daerc_helper.gds
quit -noprompt
