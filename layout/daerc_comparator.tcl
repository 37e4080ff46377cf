# DAERC auto-zeroed comparator: PMOS row over NMOS row, three routing channels, MIMs below

# The devices come from the PDK generators, each in its own cell, and the placed parts are
# flattened at the end so that implants, wells and contacts merge in one cell.

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um \
        [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device geometry of one generator call with the gate contacts on one side
# (ring and contact offsets read from the generator's output for sky130A)
proc geometry {model w l nf side} {
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set s [expr {$side eq "top" ? 1.0 : -1.0}]
    set pitch [expr {$l + 0.29}]
    if {$kind eq "p"} {
        set yc [expr {-0.18 * $s}]
        set gate [expr {$w / 2.0 + 0.32}]
        set ring [expr {$w / 2.0 + 0.74}]
    } else {
        set yc [expr {-0.155 * $s}]
        set gate [expr {$w / 2.0 + 0.275}]
        set ring [expr {$w / 2.0 + 0.715}]
    }
    return [dict create kind $kind s $s pitch $pitch yc $yc gate $gate \
        xr [expr {$nf * $pitch / 2.0 + 0.655}] yr $ring]
}

# columns, left to right: {nmos pmos}
# a device is {name model w l nf strip_nets gate_nets tie}, where tie joins strip 0 to the ring
# A strip named - is the inner node of a series stack (the diode XMB) and stays unrouted.
# XM12 and XM34 hold XM1/XM2 and XM3/XM4 as fingers in the order dummy A B B A dummy. Each dummy
# has gate, source and drain on X, so it stays off and LVS drops it.
# The NORs take two columns each, with the p stack's inner node on a short track.
set columns {
    {{XAI_N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AONB} {AON} 1}
     {XAI_P sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA AONB} {AON} 1}}
    {{XAZ1N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AZB} {PHIAZ} 1}
     {XAZ1P sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA AZB} {PHIAZ} 1}}
    {{XAZ2N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AZ} {AZB} 1}
     {XAZ2P sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA AZ} {AZB} 1}}
    {{XAA1N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AZAB} {PHIAZ} 1}
     {XAA1T sky130_fd_pr__pfet_01v8_hvt 2 0.15 1 {VDDA AZA_STACK} {AONB} 1}}
    {{XAA1M sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AZAB} {AONB} 1}
     {XAA1P sky130_fd_pr__pfet_01v8 2 0.15 1 {AZA_STACK AZAB} {PHIAZ} 0}}
    {{XAA2N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA AZA} {AZAB} 1}
     {XAA2P sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA AZA} {AZAB} 1}}
    {{XPM sky130_fd_pr__nfet_01v8 0.42 1 1 {VSSA M} {AONB} 1} {}}
    {{XTMN sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 {M VMID} {AZAB} 0}
     {XTMP sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {M VMID} {AZA} 0}}
    {{XTPN sky130_fd_pr__nfet_01v8_lvt 0.42 1 1 {M P} {AZ} 0}
     {XTPP sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {M P} {AZB} 0}}
    {{XTAN sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 {M A} {AZA} 0}
     {XTAP sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {M A} {AZAB} 0}}
    {{XM12 sky130_fd_pr__nfet_01v8_lvt 4 0.3 6 {X X TAIL P TAIL X X} {X VTH A A VTH X} 0}
     {XM34 sky130_fd_pr__pfet_01v8_lvt 2 0.5 6 {X X VDDA P VDDA X X} {X X X X X X} 0}}
    {{XMT sky130_fd_pr__nfet_01v8 4 2 1 {VSSA TAIL} {IB} 1}
     {XMPD sky130_fd_pr__pfet_01v8_lvt 1 1 1 {VDDA PBIAS} {PBIAS} 1}}
    {{XMB sky130_fd_pr__nfet_01v8 4.6 2 4 {VSSA - - - IB} {IB IB IB IB} 1} {}}
    {{XMBP sky130_fd_pr__nfet_01v8 1 2 1 {VSSA PBIAS} {IB} 1} {}}
    {{XTSN sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 {S G2} {SB} 0} {}}
    {{XTDN sky130_fd_pr__nfet_01v8_lvt 0.42 1 1 {S D2} {SB} 0}
     {XTDP sky130_fd_pr__pfet_01v8_lvt 0.42 1 1 {S D2} {SBB} 0}}
    {{XTVN sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 {S VMID} {SBB} 0}
     {XTVP sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1 {S VMID} {SB} 0}}
    {{XPS sky130_fd_pr__nfet_01v8 0.42 1 1 {VSSA S} {AONB} 1} {}}
    {{XMN1 sky130_fd_pr__nfet_01v8 1 0.25 1 {VSSA D2} {G2} 1}
     {XMPL1 sky130_fd_pr__pfet_01v8_lvt 2 1 1 {VDDA D2} {PBIAS} 1}}
    {{XMN2 sky130_fd_pr__nfet_01v8 1 0.25 1 {VSSA D3} {D2} 1}
     {XMPL2 sky130_fd_pr__pfet_01v8_lvt 2 1 1 {VDDA D3} {PBIAS} 1}}
    {{XPD3 sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA D3} {AONB} 1} {}}
    {{XON sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA COMP} {D3} 1}
     {XOP sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA COMP} {D3} 1}}
    {{XSB1N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA SBB} {PHIAZ2} 1}
     {XSB1T sky130_fd_pr__pfet_01v8_hvt 2 0.15 1 {VDDA SB_STACK} {AONB} 1}}
    {{XSB1M sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA SBB} {AONB} 1}
     {XSB1P sky130_fd_pr__pfet_01v8 2 0.15 1 {SB_STACK SBB} {PHIAZ2} 0}}
    {{XSB2N sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSSA SB} {SBB} 1}
     {XSB2P sky130_fd_pr__pfet_01v8 0.84 0.15 1 {VDDA SB} {SBB} 1}}
}

# vertical m3 links between channels, {gap net stops}; gap k lies right of column k
# Links that share a gap stand 0.8 um apart in the order listed.
set links {
    {0 AON {top bottom}}
    {1 AONB {top mid bottom}}
    {2 AZB {top mid bottom}}
    {3 AZ {mid bottom}}
    {4 PHIAZ {top bottom}}
    {5 AZAB {top mid bottom}}
    {6 AZA {top mid bottom}}
    {10 A {mid bottom caz}}
    {11 X {top mid bottom}}
    {11 VDDA {top mid}}
    {12 PBIAS {top mid}}
    {13 IB {mid bottom}}
    {14 P {mid c2}}
    {15 G2 {mid bottom c2}}
    {19 D2 {mid bottom}}
    {21 D3 {top mid bottom}}
    {22 SBB {top mid bottom}}
    {23 PHIAZ2 {top bottom}}
    {25 SB {top mid bottom}}
}

# tracks, from the device row outwards (mid: from the PMOS row down)
# The T-switch middle nodes M and S rest on VMID during the count, so charge coupled into them
# moves VMID. Each has a short track by each device row (M@p, M@n), joined beside its VMID
# switch, so that no M or S stub crosses the channel next to P, A, G2 or D2.
# Nets in braces share one track height to keep the channel, and every stub across it, short.
# Overlapping tracks of A, P, G2, D2, D3, COMP, M, S and VMID are never neighbours. Shield
# tracks between them added more load on D2 and D3 than the coupling they removed.
set order(top) {X PBIAS {AZA D3} AZAB AZB SB SBB PHIAZ {PHIAZ2 AON} AONB VDDA}
set order(mid) {{M@p S@p AZA_STACK SB_STACK} {VMID AONB} {AZB AZAB VDDA SBB} {A X PBIAS COMP}
    {TAIL IB} {AZ AZA G2 SB} {P D2} D3 {M@n S@n}}
set order(bottom) {A VTH IB X G2 D2 {AZ D3} {AZB AZA} AZAB SB SBB {PHIAZ PHIAZ2 AON} AONB VSSA}
set pitch_track 0.6

# nets split into a track by each device row, and the column where the two are joined
set split_join {M XTMN S XTVN}

# device cells
foreach column $columns {
    foreach device [lrange $column 0 1] {
        if {$device eq ""} continue
        lassign $device name model w l nf
        set side [expr {[string match *pfet* $model] ? "top" : "bot"}]
        load cmp_$name -silent
        set params [dict merge [sky130::${model}_defaults] \
            [dict create w $w l $l nf $nf topc [expr {$side eq "top"}] botc [expr {$side eq "bot"}]]]
        sky130::${model}_draw $params
    }
}
foreach {cell size} {cmp_caz 22.4 cmp_c2 10} {
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $size l $size]]
}

load daerc_comparator_parts -silent
box values 0 0 0 0

# column x positions
set gap_vias [lrepeat [expr {[llength $columns] + 1}] 0]
foreach link $links {
    set k [lindex $link 0]
    lset gap_vias $k [expr {[lindex $gap_vias $k] + 1}]
}
proc gap_width {count} {
    return [expr {$count == 0 ? 1.0 : 1.2 + 0.8 * ($count - 1)}]
}
set x [gap_width [lindex $gap_vias 0]]
set gap_x(0) [expr {$x / 2.0}]
set index 0
foreach column $columns {
    incr index
    set half 0
    foreach device [lrange $column 0 1] {
        if {$device eq ""} continue
        lassign $device name model w l nf
        set g [geometry $model $w $l $nf [expr {[string match *pfet* $model] ? "top" : "bot"}]]
        set half [expr {max($half, [dict get $g xr])}]
    }
    set column_x($index) [expr {$x + $half}]
    set x [expr {$x + 2 * $half}]
    set width [gap_width [lindex $gap_vias $index]]
    set gap_x($index) [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
}
set right_edge $x

# row and channel y positions, P row ring bottoms at y = 0
set p_top 0
foreach column $columns {
    set device [lindex $column 1]
    if {$device eq ""} continue
    lassign $device name model w l nf
    set g [geometry $model $w $l $nf top]
    set p_top [expr {max($p_top, 2 * [dict get $g yr])}]
}
set index 0
foreach entry $order(top) {
    foreach net $entry {
        set track(top,$net) [expr {$p_top + 0.8 + $pitch_track * $index}]
    }
    incr index
}
set index 0
foreach entry $order(mid) {
    foreach net $entry {
        set track(mid,$net) [expr {-0.8 - $pitch_track * $index}]
    }
    incr index
}
set n_top [expr {-0.8 - $pitch_track * ([llength $order(mid)] - 1) - 0.8}]
set n_bottom 0
foreach column $columns {
    set device [lindex $column 0]
    lassign $device name model w l nf
    set g [geometry $model $w $l $nf bot]
    set n_bottom [expr {min($n_bottom, $n_top - 2 * [dict get $g yr])}]
}
set index 0
foreach entry $order(bottom) {
    foreach net $entry {
        set track(bottom,$net) [expr {$n_bottom - 0.8 - $pitch_track * $index}]
    }
    incr index
}

# landing of an m2 stub on an m1 track
proc land {x y} {
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
}

proc stub {channel net x y} {
    global track span
    if {![info exists track($channel,$net)]} {
        error "no $channel track for $net"
    }
    set yt $track($channel,$net)
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    land $x $yt
    lappend span($channel,$net) $x
}

# column of each device
set index 0
foreach column $columns {
    incr index
    foreach device [lrange $column 0 1] {
        if {$device ne ""} {
            set column_of([lindex $device 0]) $index
        }
    }
}

# place devices and draw their stubs
set sd_stubs {}
set index 0
foreach column $columns {
    incr index
    foreach device [lrange $column 0 1] row {n p} {
        if {$device eq ""} continue
        lassign $device name model w l nf strips gates tie
        set side [expr {$row eq "p" ? "top" : "bot"}]
        set g [geometry $model $w $l $nf $side]
        dict with g {}
        set xo $column_x($index)
        set yo [expr {$row eq "p" ? $yr : $n_top - $yr}]
        box values [um $xo]um [um $yo]um [um $xo]um [um $yo]um
        getcell cmp_$name child 0 0 parent [um $xo]um [um $yo]um
        set supply [expr {$row eq "p" ? "VDDA" : "VSSA"}]
        set gate_channel [expr {$row eq "p" ? "top" : "bottom"}]

        # source and drain strips into the middle channel
        set d [expr {-$s}]
        set ye [expr {$yo + $yc - $s * $w / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            set xs [expr {$xo + ($j - $nf / 2.0) * $pitch}]
            if {$j == 0 && $tie} {
                rect locali [expr {$xo - $xr + 0.05}] [expr {$yo + $yc - 0.085}] $xs [expr {$yo + $yc + 0.085}]
                continue
            }
            if {$net eq "-"} continue
            rect via1 [expr {$xs - 0.13}] [expr {$ye - $d * 0.23}] [expr {$xs + 0.13}] [expr {$ye + $d * 0.03}]
            set outward [expr {$j < $nf / 2.0 ? -1 : 1}]
            foreach layer {metal1 metal2} {
                rect $layer [expr {$xs - 0.13 * $outward}] [expr {$ye - $d * 0.26}] \
                    [expr {$xs + 0.16 * $outward}] [expr {$ye + $d * 0.09}]
            }
            if {[dict exists $split_join $net]} {
                if {$column_of([dict get $split_join $net]) == $index} {
                    set join_x($net@$row) $xs
                }
                set net $net@$row
            }
            stub mid $net $xs $ye
            lappend sd_stubs [list $row $net $xs]
        }

        # gates into the outer channel
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates $i]
            set xg [expr {$xo + ($i - ($nf - 1) / 2.0) * $pitch}]
            set yg [expr {$yo + $yc + $s * $gate}]
            square via1 $xg $yg 0.13
            foreach layer {metal1 metal2} {
                rect $layer [expr {$xg - 0.16}] [expr {$yg - $s * 0.13}] [expr {$xg + 0.16}] [expr {$yg + $s * 0.19}]
            }
            stub $gate_channel $net $xg $yg
        }

        # ring to its supply track
        set xt [expr {$xo - $xr + 0.085}]
        set yt [expr {$yo + $s * ($yr - 0.085)}]
        square mcon $xt $yt 0.085
        square metal1 $xt $yt 0.16
        square via1 $xt $yt 0.13
        square metal2 $xt $yt 0.16
        stub $gate_channel $supply $xt $yt
    }
}

# A P-row stub and an N-row stub in the same place must stop on opposite sides of each other.
foreach upper $sd_stubs {
    lassign $upper row_u net_u x_u
    if {$row_u ne "p"} continue
    foreach lower $sd_stubs {
        lassign $lower row_l net_l x_l
        if {$row_l ne "n" || abs($x_u - $x_l) >= 0.5} continue
        if {$net_u eq $net_l} {
            # the two landings would sit closer than the m2 spacing, so join them
            set y $track(mid,$net_u)
            rect metal2 [expr {min($x_u, $x_l) - 0.16}] [expr {$y - 0.19}] [expr {max($x_u, $x_l) + 0.16}] [expr {$y + 0.19}]
            continue
        }
        if {$track(mid,$net_u) <= $track(mid,$net_l) + 0.3} {
            error "stubs of $net_u and $net_l cross at x = $x_u"
        }
    }
}

# split nets joined by one m2 bar through the channel
foreach net [dict keys $split_join] {
    set xp $join_x($net@p)
    set xn $join_x($net@n)
    rect metal2 [expr {min($xp, $xn) - 0.1}] $track(mid,$net@n) [expr {max($xp, $xn) + 0.1}] $track(mid,$net@p)
}

# MIMs below the bottom channel, top plates (c0) up on A and G2
# C_AZ is centred under the A link, so the link lands on its top plate.
set placed [lrepeat [expr {[llength $columns] + 1}] 0]
foreach link $links {
    lassign $link k net
    set count [lindex $gap_vias $k]
    set link_x($net) [expr {$gap_x($k) + 0.8 * ([lindex $placed $k] - ($count - 1) / 2.0)}]
    lset placed $k [expr {[lindex $placed $k] + 1}]
}
set cap_top [expr {$track(bottom,VSSA) - 3.0}]
set caz_x [expr {max($link_x(A), 22.4 / 2.0 + 0.93 + 0.5)}]
set caz_y [expr {$cap_top - 22.4 / 2.0 - 0.2}]
box values [um $caz_x]um [um $caz_y]um [um $caz_x]um [um $caz_y]um
getcell cmp_caz child 0 0 parent [um $caz_x]um [um $caz_y]um
set c2_x [expr {($link_x(P) + $link_x(G2)) / 2.0 - 0.5}]
set c2_y [expr {$cap_top - 10 / 2.0 - 0.2}]
box values [um $c2_x]um [um $c2_y]um [um $c2_x]um [um $c2_y]um
getcell cmp_c2 child 0 0 parent [um $c2_x]um [um $c2_y]um
if {$c2_x - 5.93 < $caz_x + 12.13 + 1.5} {
    error "C2 overlaps C_AZ"
}

# grounded m1 under both MIMs, joined to the VSSA track
foreach {cx cy half} [list $caz_x $caz_y [expr {22.4 / 2.0 + 0.93}] $c2_x $c2_y [expr {10 / 2.0 + 0.93}]] {
    rect metal1 [expr {$cx - $half - 0.5}] [expr {$cy - $half - 0.5}] [expr {$cx + $half + 0.5}] $track(bottom,VSSA)
}

# links: m3 with stacked vias at each track
proc via_stack {x y} {
    square metal1 $x $y 0.2
    square via1 $x $y 0.13
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}
foreach link $links {
    lassign $link k net stops
    set x $link_x($net)
    set ys {}
    foreach stop $stops {
        switch $stop {
            caz - c2 {
                if {$net eq "P"} {
                    lappend ys [expr {$cap_top - 0.5}]
                } else {
                    # top plate: via3 clear of the bottom plate (capm.11), then m4 down onto capm
                    set yv [expr {$cap_top + 1.9}]
                    square via3 $x $yv 0.16
                    square metal3 $x $yv 0.22
                    square metal4 $x $yv 0.23
                    rect metal4 [expr {$x - 0.3}] $yv [expr {$x + 0.3}] [expr {$cap_top - 1.5}]
                    lappend ys $yv
                }
            }
            default {
                set y $track($stop,$net)
                via_stack $x $y
                lappend span($stop,$net) $x
                lappend ys $y
            }
        }
    }
    rect metal3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# tracks
foreach name [array names span] {
    lassign [split $name ,] channel net
    set extent($name) [list [expr {[tcl::mathfunc::min {*}$span($name)] - 0.35}] \
        [expr {[tcl::mathfunc::max {*}$span($name)] + 0.35}]]
}
foreach first [array names extent] {
    foreach second [array names extent] {
        if {$first >= $second} continue
        lassign [split $first ,] channel_a net_a
        lassign [split $second ,] channel_b net_b
        if {$channel_a ne $channel_b || $track($first) != $track($second)} continue
        lassign $extent($first) a0 a1
        lassign $extent($second) b0 b1
        if {$a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {
            error "tracks of $net_a and $net_b overlap"
        }
    }
}
foreach name [array names span] {
    lassign [split $name ,] channel net
    set xs $span($name)
    set y $track($channel,$net)
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$y + 0.16}]
}

# one n-well over the PMOS row
rect nwell -0.2 -0.2 [expr {$right_edge + 0.2}] [expr {$p_top + 0.2}]

# flatten and label
flatten daerc_comparator
load daerc_comparator
proc pin {name layer x y {port 1}} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    if {$port} {
        port make
    }
}
proc track_x {channel net} {
    global span
    return [expr {[tcl::mathfunc::min {*}$span($channel,$net)] - 0.2}]
}
pin VDDA metal1 [track_x top VDDA] $track(top,VDDA)
pin VSSA metal1 [track_x bottom VSSA] $track(bottom,VSSA)
pin IB metal1 [track_x bottom IB] $track(bottom,IB)
pin VTH metal1 [track_x bottom VTH] $track(bottom,VTH)
pin VMID metal1 [track_x mid VMID] $track(mid,VMID)
pin PHIAZ metal1 [track_x top PHIAZ] $track(top,PHIAZ)
pin PHIAZ2 metal1 [track_x top PHIAZ2] $track(top,PHIAZ2)
pin AON metal1 [track_x top AON] $track(top,AON)
pin COMP metal1 [track_x mid COMP] $track(mid,COMP)
pin VIN metal3 [expr {$caz_x - 11.5}] $caz_y

# inner nets named for probes
foreach net {A P X TAIL G2 D2 D3 PBIAS AZ AZB AZA AZAB SB SBB AONB} {
    pin $net metal1 [track_x mid $net] $track(mid,$net) 0
}
foreach net [dict keys $split_join] {
    pin $net metal1 [track_x mid $net@n] $track(mid,$net@n) 0
}

gds write daerc_comparator.gds
quit -noprompt
