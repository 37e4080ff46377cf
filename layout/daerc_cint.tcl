# daerc_cint: C_int bank, 5 x 5 MIM array with its switches and decode in one row below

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

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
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
device cint_unit sky130_fd_pr__cap_mim_m3_1 {w 8.51 l 8.51}
set mos {
    n042  sky130_fd_pr__nfet_01v8      {w 0.42 l 0.15}
    n084  sky130_fd_pr__nfet_01v8      {w 0.84 l 0.15}
    nl100 sky130_fd_pr__nfet_01v8_lvt  {w 1 l 0.15}
    nl200 sky130_fd_pr__nfet_01v8_lvt  {w 2 l 0.15}
    nl400 sky130_fd_pr__nfet_01v8_lvt  {w 4 l 0.15}
    p084  sky130_fd_pr__pfet_01v8      {w 0.84 l 0.15}
    nl050 sky130_fd_pr__nfet_01v8_lvt  {w 0.5 l 0.15}
    pl100 sky130_fd_pr__pfet_01v8_lvt  {w 1 l 0.35}
    pl1   sky130_fd_pr__pfet_01v8_lvt  {w 4.5 l 0.35}
    pl2   sky130_fd_pr__pfet_01v8_lvt  {w 4.5 l 0.35 nf 2}
    pl4   sky130_fd_pr__pfet_01v8_lvt  {w 4.5 l 0.35 nf 4}
}
foreach {name type params} $mos {
    device cint_$name $type [dict merge {topc 0 botc 1} $params]
    set size(cint_$name) [dict merge {nf 1} $params]
}

load daerc_cint
box 0 0 0 0

# unit array
# Common centroid for the groups of 1, 2 and 4 in the inner 3 x 3, with a ring of
# dummies. Dummies have both plates on VSSA, so they hold no charge and LVS drops them.
set unit_x0 5.185
set unit_y0 24.455
set pitch_x 13.57
set pitch_y 12.11
set plan {
    {D D D D D}
    {D 4 2 4 D}
    {D D 1 D D}
    {D 4 2 4 D}
    {D D D D D}
}
proc unit_x {col} { global unit_x0 pitch_x; return [expr {$unit_x0 + $col * $pitch_x}] }
proc unit_y {row} { global unit_y0 pitch_y; return [expr {$unit_y0 + $row * $pitch_y}] }
# Channels between m3 bottom plates are 3.2 um wide, because unrelated m3 must stay
# 1.34 um from a MIM top plate.
# vertical channel to the right of a column
proc channel_x {col} { return [expr {[unit_x $col] + 6.785}] }

for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set kind [lindex $plan $row $col]
        place cint_unit C${kind}_${col}_${row} [unit_x $col] [unit_y $row]
    }
}

# dummies: top plate m4 tied to the bottom plate's m4 strip
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        if {[lindex $plan $row $col] ne "D"} continue
        set x [unit_x $col]
        set y [unit_y $row]
        rect m4 [expr {$x + 3.2}] [expr {$y - 1}] [expr {$x + 4.8}] [expr {$y + 1}]
    }
}

# dummy ring and the two inner dummies joined on m4
for {set col 0} {$col < 4} {incr col} {
    foreach row {0 4} {
        set y [unit_y $row]
        rect m4 [expr {[unit_x $col] + 5.0}] [expr {$y - 1}] [expr {[unit_x [expr {$col + 1}]] - 4.6}] [expr {$y + 1}]
    }
}
for {set row 0} {$row < 4} {incr row} {
    foreach col {0 4} {
        set x [unit_x $col]
        rect m4 [expr {$x - 2}] [expr {[unit_y $row] + 3.9}] [expr {$x + 0}] [expr {[unit_y [expr {$row + 1}]] - 3.9}]
    }
}
foreach col {0 3} {
    set y [unit_y 2]
    rect m4 [expr {[unit_x $col] + 5.0}] [expr {$y - 1}] [expr {[unit_x [expr {$col + 1}]] - 4.6}] [expr {$y + 1}]
}

# bottom plates: m3 lines in the channels between units
set bridge 1.0
proc bridge_left {col row line_x} {
    global bridge
    set y [unit_y $row]
    rect m3 [expr {$line_x - 0.4}] [expr {$y - $bridge}] [expr {[unit_x $col] - 5.0}] [expr {$y + $bridge}]
}
proc bridge_right {col row line_x} {
    global bridge
    set y [unit_y $row]
    rect m3 [expr {[unit_x $col] + 5.0}] [expr {$y - $bridge}] [expr {$line_x + 0.4}] [expr {$y + $bridge}]
}

set bot4_left [channel_x 0]
set bot4_right [channel_x 3]
set bot4_top [expr {[unit_y 3] + 6.055}]
set bot2_x [channel_x 1]
set bot1_x [channel_x 2]
set vssa_x [expr {[unit_x 0] - 4.185}]

# The source-drain tracks run below the array, one m2 track per net.
# The supply tracks lie between VOUT and the bottom-plate tracks, so no bottom-plate
# line crosses VOUT.
set track_nets {nor_mid nand_mid nor12 cint0_b or12 en1 en1_b en2_b en4_b VMID VOUT VDDA VSSA bot1 bot2 bot4}
set track_base 4.0
set track_pitch 0.9
set index 0
foreach net $track_nets {
    set track_y($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set gate_nets {en4_b en2_b en1_b en1 or12 cint0_b nor12 CINT2 CINT1 CINT0}
set index 0
foreach net $gate_nets {
    set gate_y($net) [expr {-$track_base - $index * $track_pitch}]
    incr index
}

# group of four: corner units joined over the top row of the core
rect m3 [expr {$bot4_left - 0.4}] [expr {$bot4_top - 0.4}] [expr {$bot4_right + 0.4}] [expr {$bot4_top + 0.4}]
rect m3 [expr {$bot4_right - 0.4}] [expr {[unit_y 1] - $bridge}] [expr {$bot4_right + 0.4}] [expr {$bot4_top + 0.4}]
rect m3 [expr {$bot4_left - 0.4}] [expr {$track_y(bot4) - 0.2}] [expr {$bot4_left + 0.4}] [expr {$bot4_top + 0.4}]
foreach row {1 3} {
    bridge_left 1 $row $bot4_left
    bridge_right 3 $row $bot4_right
}
via2 $bot4_left $track_y(bot4)

# group of two
rect m3 [expr {$bot2_x - 0.4}] [expr {$track_y(bot2) - 0.2}] [expr {$bot2_x + 0.4}] [expr {[unit_y 3] + $bridge}]
foreach row {1 3} {
    bridge_left 2 $row $bot2_x
}
via2 $bot2_x $track_y(bot2)

# single unit
rect m3 [expr {$bot1_x - 0.4}] [expr {$track_y(bot1) - 0.2}] [expr {$bot1_x + 0.4}] [expr {[unit_y 2] + $bridge}]
bridge_right 2 2 $bot1_x
via2 $bot1_x $track_y(bot1)

# dummy network to VSSA through the corner dummy's bottom plate
rect m3 [expr {$vssa_x - 0.4}] [expr {$track_y(VSSA) - 0.2}] [expr {$vssa_x + 0.4}] [expr {[unit_y 0] - 4.0}]
via2 $vssa_x $track_y(VSSA)

# VG on m5 over the core, leaving the array at the top, away from VOUT
# Each top plate is brought out on m4 into the channel below it, because via4 may not
# sit on the plate's own contacts.
set vg_x [expr {[unit_x 2] - 0.73}]
set vg_top [expr {[unit_y 4] + 7.0}]
proc vg_tap_y {row} { return [expr {[unit_y $row] - 6.055}] }
foreach {col row} {1 1  2 1  3 1  2 2  1 3  2 3  3 3} {
    set x [expr {[unit_x $col] - 0.73}]
    rect m4 [expr {$x - 0.65}] [vg_tap_y $row] [expr {$x + 0.65}] [expr {[unit_y $row] - 3.9}]
    via4 $x [vg_tap_y $row]
}
foreach row {1 2 3} {
    set left [expr {$row == 2 ? 2 : 1}]
    set right [expr {$row == 2 ? 2 : 3}]
    rect m5 [expr {[unit_x $left] - 1.53}] [expr {[vg_tap_y $row] - 0.8}] [expr {[unit_x $right] + 0.07}] [expr {[vg_tap_y $row] + 0.8}]
}
rect m5 [expr {$vg_x - 0.8}] [expr {[vg_tap_y 1] - 0.8}] [expr {$vg_x + 0.8}] $vg_top

# switch and decode row
# Each transistor has its gate contact below, its source and drain columns above.
# Columns climb on m1 to the m2 tracks above and gates drop to the m2 tracks below.
set devices {
    XMNOR_N1  n042  {nor12 CINT1 VSSA}
    XMNOR_N2  n042  {nor12 CINT2 VSSA}
    XMINV0_N  n042  {cint0_b CINT0 VSSA}
    XMINV12_N n042  {or12 nor12 VSSA}
    XMNAND_N1 n084  {en1 cint0_b nand_mid}
    XMNAND_N2 n084  {nand_mid or12 VSSA}
    XMEN1B_N  n042  {en1_b en1 VSSA}
    XMEN2B_N  n042  {en2_b CINT1 VSSA}
    XMEN4B_N  n042  {en4_b CINT2 VSSA}
    XPK1_N    nl050 {VMID en1_b bot1}
    XPK2_N    nl050 {VMID en2_b bot2}
    XPK4_N    nl050 {VMID en4_b bot4}
    XSW1_N    nl100 {VOUT en1 bot1}
    XSW2_N    nl200 {VOUT CINT1 bot2}
    XSW4_N    nl400 {VOUT CINT2 bot4}
    XSW4_P    pl4   {VOUT en4_b bot4}
    XSW2_P    pl2   {VOUT en2_b bot2}
    XSW1_P    pl1   {VOUT en1_b bot1}
    XPK1_P    pl100 {VMID en1 bot1}
    XPK2_P    pl100 {VMID CINT1 bot2}
    XPK4_P    pl100 {VMID CINT2 bot4}
    XMNOR_P1  p084  {nor_mid CINT1 VDDA}
    XMNOR_P2  p084  {nor12 CINT2 nor_mid}
    XMINV0_P  p084  {cint0_b CINT0 VDDA}
    XMINV12_P p084  {or12 nor12 VDDA}
    XMNAND_P1 p084  {en1 cint0_b VDDA}
    XMNAND_P2 p084  {en1 or12 VDDA}
    XMEN1B_P  p084  {en1_b en1 VDDA}
    XMEN2B_P  p084  {en2_b CINT1 VDDA}
    XMEN4B_P  p084  {en4_b CINT2 VDDA}
}

set x 0.6
set previous ""
set nwell_left ""
set nwell_bottom 0
set nwell_top 0
foreach {inst cell nets} $devices {
    lassign $nets first gate second
    set w [dict get $size(cint_$cell) w]
    set l [dict get $size(cint_$cell) l]
    set nf [dict get $size(cint_$cell) nf]
    set polarity [string index $cell 0]
    if {$polarity eq "n"} {
        set shift 0.155
        set pad_gap 0.275
        set body VSSA
    } else {
        set shift 0.18
        set pad_gap 0.32
        set body VDDA
    }
    set finger [expr {$l + 0.29}]
    set half [expr {$nf * $finger / 2.0 + 0.655}]

    # a wider gap where the p-well side meets the n-well
    if {$previous eq "n" && $polarity eq "p"} {
        set x [expr {$x + 1.5}]
    }
    set x [expr {$x + $half}]
    place cint_$cell $inst $x 0

    set col_top [expr {$w / 2.0 + $shift}]
    set col_bottom [expr {-$w / 2.0 + $shift}]
    set pad_y [expr {$col_bottom - $pad_gap}]

    # source and drain columns, alternating from the left
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + ($k - $nf / 2.0) * $finger}]
        if {$k % 2 == 0} { set net $first } else { set net $second }
        rect m1 [expr {$cx - 0.115}] [expr {$col_top - 0.2}] [expr {$cx + 0.115}] $track_y($net)
        via1 $cx $track_y($net)
    }

    # gate pads joined, then down to the gate track
    set first_pad [expr {$x + (0.5 - $nf / 2.0) * $finger}]
    set last_pad [expr {$x + ($nf / 2.0 - 0.5) * $finger}]
    rect m1 [expr {$first_pad - 0.115}] [expr {$pad_y - 0.115}] [expr {$last_pad + 0.115}] [expr {$pad_y + 0.115}]
    rect m1 [expr {$first_pad - 0.115}] $gate_y($gate) [expr {$first_pad + 0.115}] $pad_y
    via1 $first_pad $gate_y($gate)

    # guard ring to its supply track
    set ring_x [expr {$x - $half + 0.085}]
    set ring_y [expr {$col_top + 0.475}]
    mcon $ring_x $ring_y
    rect m1 [expr {$ring_x - 0.115}] $ring_y [expr {$ring_x + 0.115}] $track_y($body)
    via1 $ring_x $track_y($body)

    if {$polarity eq "p"} {
        if {$nwell_left eq ""} { set nwell_left [expr {$x - $half - 0.2}] }
        set nwell_bottom [expr {min($nwell_bottom, $pad_y - 0.8)}]
        set nwell_top [expr {max($nwell_top, $ring_y + 0.3)}]
    }
    set x [expr {$x + $half + 1.0}]
    set previous $polarity
}
set row_end $x

# one n-well over the p row
rect nwell $nwell_left $nwell_bottom [expr {$row_end - 0.8}] $nwell_top

# nets used both as gates and as drains: m3 jumpers beyond the row
set x [expr {$row_end + 1.0}]
foreach net {nor12 cint0_b or12 en1 en1_b en2_b en4_b} {
    rect m3 [expr {$x - 0.2}] $gate_y($net) [expr {$x + 0.2}] $track_y($net)
    via2 $x $gate_y($net)
    via2 $x $track_y($net)
    set x [expr {$x + 1.0}]
}
set right_edge $x

# tracks
foreach net $track_nets {
    rect m2 0 [expr {$track_y($net) - 0.2}] $right_edge [expr {$track_y($net) + 0.2}]
}
foreach net $gate_nets {
    rect m2 0 [expr {$gate_y($net) - 0.2}] $right_edge [expr {$gate_y($net) + 0.2}]
}

# pins
foreach net {VDDA VSSA VOUT VMID} {
    pin $net m2 0 [expr {$track_y($net) - 0.2}] 1.0 [expr {$track_y($net) + 0.2}]
}
foreach net {CINT0 CINT1 CINT2} {
    pin $net m2 0 [expr {$gate_y($net) - 0.2}] 1.0 [expr {$gate_y($net) + 0.2}]
}
pin VG m5 [expr {$vg_x - 0.8}] [expr {$vg_top - 1.6}] [expr {$vg_x + 0.8}] $vg_top

select top cell
puts "daerc_cint bbox [box values]"
drc check
drc catchup
puts "daerc_cint magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lindex $boxes 0]" }
gds write daerc_cint.gds
quit -noprompt
