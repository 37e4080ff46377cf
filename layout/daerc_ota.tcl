# daerc_ota: PMOS row over NMOS row, m2 tracks around each row, Rz and Cc below

snap internal

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias centred on (x, y)
proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square m3 $x $y 0.22
    square m4 $x $y 0.23
    square via3 $x $y 0.16
}

# One generated cell per device, drawn around its own origin
proc device {name type params} {
    load $name -silent
    box 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

# Every connection to a track is recorded, so a track spans only its own connections.
proc land {channel net x} {
    global track_y track_x
    if {![info exists track_y($channel,$net)]} {
        error "no $net track in channel $channel"
    }
    via1 $x $track_y($channel,$net)
    lappend track_x($channel,$net) $x
}

proc jumper {net x stops} {
    global track_y track_x
    set ys {}
    foreach stop $stops {
        if {[string is double $stop]} {
            lappend ys $stop
            continue
        }
        set y $track_y($stop,$net)
        via2 $x $y
        lappend track_x($stop,$net) $x
        lappend ys $y
    }
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Place one multi-finger device and run its strips and gates to their channels.
# The strips go towards the middle of the cell and the gates away from it. A strip named -
# is the inner node of a series stack and stays unrouted.
proc transistor {cell x y polarity w l strips gates body} {
    global channel_sd channel_gate
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.655}]
    if {$polarity eq "n"} {
        set side -1
        set shift 0.155
        set pad {0.16 0.39}
        set ring [expr {$w / 2.0 + 0.63}]
    } else {
        set side 1
        set shift 0.18
        set pad {0.205 0.435}
        set ring [expr {$w / 2.0 + 0.655}]
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]

    # strips, from their inner end to the track
    set strip_end [expr {$y - $side * ($w / 2.0 + $shift)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "-"} continue
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect m1 [expr {$sx - 0.115}] $strip_end [expr {$sx + 0.115}] [track $channel_sd($polarity) $net]
        land $channel_sd($polarity) $net $sx
    }

    # gate pads of one net are joined, then one stub per run
    set pad_inner [expr {$y + $side * ($w / 2.0 - $shift + [lindex $pad 0])}]
    set pad_outer [expr {$y + $side * ($w / 2.0 - $shift + [lindex $pad 1])}]
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i < $nf && [lindex $gates $i] eq [lindex $gates $start]} continue
        set net [lindex $gates $start]
        set left [expr {$x + ($start - ($nf - 1) / 2.0) * $pitch - ($l - 0.04) / 2.0}]
        set right [expr {$x + ($i - 1 - ($nf - 1) / 2.0) * $pitch + ($l - 0.04) / 2.0}]
        rect m1 $left $pad_inner $right $pad_outer
        set gx [expr {$x + (($start + $i - 1) / 2.0 - ($nf - 1) / 2.0) * $pitch}]
        set gx [expr {round($gx * 200.0) / 200.0}]
        rect m1 [expr {$gx - 0.115}] $pad_outer [expr {$gx + 0.115}] [track $channel_gate($polarity) $net]
        land $channel_gate($polarity) $net $gx
        set start $i
    }

    # guard ring at its outer corner to the body track
    set tie_x [expr {$x - $half + 0.085}]
    set tie_y [expr {$y + $side * $ring}]
    mcon $tie_x $tie_y
    rect m1 [expr {$tie_x - 0.115}] $tie_y [expr {$tie_x + 0.115}] [track $channel_gate($polarity) $body]
    land $channel_gate($polarity) $body $tie_x
    return $half
}

proc track {channel net} {
    global track_y
    return $track_y($channel,$net)
}

proc pin {name channel} {
    global track_y track_x
    set y $track_y($channel,$name)
    set x [expr {[tcl::mathfunc::min {*}$track_x($channel,$name)] - 0.3}]
    box [um $x] [um [expr {$y - 0.2}]] [um [expr {$x + 0.6}]] [um [expr {$y + 0.2}]]
    label $name c m2
    port make
}

# device cells
device ota_pair sky130_fd_pr__nfet_01v8_lvt {w 10 l 2 nf 10 topc 0 botc 1}
device ota_sink sky130_fd_pr__nfet_01v8 {w 3 l 2 nf 25 topc 0 botc 1}
device ota_load sky130_fd_pr__pfet_01v8_lvt {w 2 l 2 nf 10 topc 1 botc 0}
set second_w 3.06
device ota_second sky130_fd_pr__pfet_01v8_lvt [list w $second_w l 0.5 nf 1 topc 1 botc 0]
set rz_length 34
device ota_rz sky130_fd_pr__res_high_po_0p35 [list l $rz_length]
set cc_size 10.8
device ota_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_size l $cc_size]

load daerc_ota -silent
box 0 0 0 0

# Channels, each listed from its row outwards: B under the NMOS row, A over it,
# C under the PMOS row and D over it. A and C meet in the middle of the cell.
set channel_sd(n) A
set channel_gate(n) B
set channel_sd(p) C
set channel_gate(p) D
set pitch_track 0.8
set order(B) {tail INP INN IB VSSA}
set order(A) {tail XM mir OUT IB VSSA}
set order(C) {VDDA mir XM OUT}
set order(D) {mir XM VDDA}
set base(B) -6.5
set base(A) 6.5
set base(C) [expr {$base(A) + $pitch_track * ([llength $order(A)] + [llength $order(C)] - 1)}]
set base(D) [expr {$base(C) + 8.0}]
foreach channel {B A C D} direction {-1 1 -1 1} {
    set index 0
    foreach net $order($channel) {
        set track_y($channel,$net) [expr {$base($channel) + $direction * $index * $pitch_track}]
        incr index
    }
}

# NMOS row
# Pair fingers: dummy, XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1, dummy. Each dummy has its gate and
# both strips on the tail, so LVS drops it. With the gate on VSSA it would be a real device.
set pair_x 12.605
transistor ota_pair $pair_x 0 n 10 2 \
    {tail tail XM tail mir tail mir tail XM tail tail} \
    {tail INP INP INN INN INN INN INP INP tail} VSSA

# Sink units of two fingers each, in the order XM7 XMT XM7 XMT XMB XMT XM7 XMT XM7, so that
# the tail, the second stage and the diode share one centroid. Dummies at both ends.
# The diode in the middle is a stack of four fingers and a stack of three, back to back on IB.
set sink_half [expr {25 * 2.29 / 2.0 + 0.655}]
set sink_x [expr {$pair_x + 12.105 + 1.5 + $sink_half}]
set strips {VSSA VSSA}
foreach drain {OUT tail OUT tail} {
    lappend strips $drain VSSA
}
lappend strips - - - IB - -
foreach drain {VSSA tail VSSA OUT VSSA tail VSSA OUT VSSA} {
    lappend strips $drain
}
lappend strips VSSA
set gates [concat VSSA [lrepeat 23 IB] VSSA]
transistor ota_sink $sink_x 0 n 3 2 $strips $gates VSSA

# PMOS row
# Mirror fingers: dummy, XM3 XM3 XM4 XM4 XM4 XM4 XM3 XM3, dummy, all gates on mir.
set load_y [expr {$base(C) + 0.8 + 1.74}]
transistor ota_load $pair_x $load_y p 2 2 \
    {VDDA VDDA mir VDDA XM VDDA XM VDDA mir VDDA VDDA} \
    {VDDA mir mir mir mir mir mir mir mir VDDA} VDDA
set second_x 31.0
transistor ota_second $second_x [expr {$base(C) + 0.8 + $second_w / 2.0 + 0.74}] p $second_w 0.5 {VDDA OUT} {XM} VDDA

# Rz under channel B, turned to lie along x, its left end on XM and its right end on cz
set rz_x [expr {0.5 + $rz_length / 2.0 + 2.91}]
set rz_y [expr {[track B VSSA] - 2.0}]
box [um $rz_x] [um $rz_y] [um $rz_x] [um $rz_y]
getcell ota_rz 90 child 0 0 parent [um $rz_x] [um $rz_y]
set rz_left [expr {$rz_x - $rz_length / 2.0 - 1.0}]
set rz_right [expr {$rz_x + $rz_length / 2.0 + 1.0}]
foreach end [list $rz_left $rz_right] {
    via1 $end $rz_y
    via2 $end $rz_y
}
mcon $rz_x [expr {$rz_y + 0.74}]
rect m1 [expr {$rz_x - 0.115}] [expr {$rz_y + 0.74}] [expr {$rz_x + 0.115}] [track B VSSA]
land B VSSA $rz_x

# Cc right of Rz, top plate (m4 over capm) on cz, bottom plate (m3) on OUT
set cc_x [expr {$rz_right + 2.0 + $cc_size / 2.0 + 0.93 + 0.2}]
set cc_y [expr {$rz_y - 4.0}]
box [um $cc_x] [um $cc_y] [um $cc_x] [um $cc_y]
getcell ota_cc child 0 0 parent [um $cc_x] [um $cc_y]

# cz: up to m4 beside the Rz end, then along m4 onto the top plate
set cz_x [expr {$rz_right + 0.7}]
rect m3 [expr {$rz_right - 0.2}] [expr {$rz_y - 0.2}] [expr {$cz_x + 0.22}] [expr {$rz_y + 0.2}]
via3 $cz_x $rz_y
rect m4 [expr {$cz_x - 0.3}] [expr {$cc_y - 0.3}] [expr {$cc_x - 1.0}] [expr {$cc_y + 0.3}]
rect m4 [expr {$cz_x - 0.3}] [expr {$cc_y - 0.3}] [expr {$cz_x + 0.3}] [expr {$rz_y + 0.23}]

# jumpers between channels
jumper XM $rz_left [list D C A $rz_y]
jumper mir 4.0 {D C A}
jumper tail 25.46 {A B}
jumper VDDA 26.5 {D C}
jumper OUT [expr {$cc_x - 2.0}] [list A C [expr {$cc_y + 4.0}]]
jumper IB 60.0 {A B}
jumper VSSA 70.0 {A B}

# tracks
foreach name [array names track_x] {
    lassign [split $name ,] channel net
    set y $track_y($channel,$net)
    rect m2 [expr {[tcl::mathfunc::min {*}$track_x($name)] - 0.3}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$track_x($name)] + 0.3}] [expr {$y + 0.2}]
}

# ports
pin VDDA D
pin VSSA B
pin IB B
pin INP B
pin INN B
pin OUT A
pin XM A

select top cell
puts "daerc_ota bbox [box values]"
drc check
drc catchup
puts "daerc_ota magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lindex $boxes 0]" }
gds write daerc_ota.gds
quit -noprompt
