# PLAVR bandgap core layout

set out build/layout/bandgap_core.magic.gds
if {[info exists ::env(MAGIC_GDS)]} {
    set out $::env(MAGIC_GDS)
}
set pdk $::env(PDK_ROOT)/ihp-sg13g2

# Read the kit's npn cells
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bandgap_core -force
select clear
puts "bandgap_core: kit cells read"

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One cut with both metals around it, pads at the minimum metal area
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Floorplan: resistor row at the bottom, npn array above it, mirror on top,
# and one vertical Metal4 spine for each net shared by two of them
array set spine {vss 1.0 va 2.0 vb 3.0 vref 4.0 ptat 5.0}

# Set out the resistor strings
set unit_pitch 0.98
set dummies 2
set strings {ptat 6 ctata 45 ctatb 45 out 35}
set start {ptat vb ctata va ctatb vb out vref}
set finish {ptat ptat ctata vss ctatb vss out vss}
set used 0
foreach {name count} $strings {
    incr used $count
}

# Interleave the units: each string takes the slots nearest its evenly spread
# places, and the two R_ctat strings take turns where their places coincide
set places {}
foreach {name count} $strings {
    for {set k 0} {$k < $count} {incr k} {
        set nudge [expr {$name eq "ctata" ? 0.01 : $name eq "ctatb" ? -0.01 : 0.0}]
        if {$k % 2} {
            set nudge [expr {-$nudge}]
        }
        lappend places [list [expr {($k + 0.5) * $used / $count - 0.5 + $nudge}] $name]
    }
}
set order {}
foreach place [lsort -real -index 0 $places] {
    lappend order [lindex $place 1]
}
set units [expr {$used + 2 * $dummies}]
set order [concat [lrepeat $dummies dummy] $order [lrepeat $dummies dummy]]
puts "bandgap_core: resistor row [string map {dummy D ptat P ctata A ctatb B out O} [join $order {}]]"

# Draw the row as one rhigh device with a strip for every unit
set row_y 6.5
set row_x0 7.0
set row_cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 3.64 nx $units bar 0 guard 0]
place $row_cell [expr {$row_x0 + ($units - 1) * $unit_pitch / 2}] $row_y
set head 2.1
set top_track {ptat 0 ctata 1 ctatb 2 out 3 va 4 vb 5 vref 6 ptat_end 7}
set bottom_track {ptat 0 ctata 1 ctatb 2 out 3}
set tie_y 0.65

proc track_y {end k} {
    global row_y
    if {$end eq "top"} {
        return [expr {$row_y + 2.7 + 0.6 * $k}]
    }
    return [expr {$row_y - 2.7 - 0.6 * $k}]
}

# Run a head up or down to a track
proc head_to {x end y} {
    global row_y head
    set sign [expr {$end eq "top" ? 1 : -1}]
    set y0 [expr {$row_y + $sign * $head}]
    rect metal1 [expr {$x - 0.15}] [expr {min($y0, $y)}] [expr {$x + 0.15}] [expr {max($y0, $y)}]
    via 1 $x $y
}

# Widen the head pads, since the generator's Metal2 pads fall short of the minimum area
for {set i 0} {$i < $units} {incr i} {
    set x [expr {$row_x0 + $i * $unit_pitch}]
    foreach y [list [expr {$row_y - $head}] [expr {$row_y + $head}]] {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Tie the substrate under the row
rect psc 6.0 [expr {$tie_y - 0.15}] [expr {$row_x0 + $units * $unit_pitch}] [expr {$tie_y + 0.15}]
rect metal1 0.7 [expr {$tie_y - 0.25}] [expr {$row_x0 + $units * $unit_pitch}] [expr {$tie_y + 0.25}]
stack $spine(vss) $tie_y 1 4

# Wire each string in series, alternating link ends
foreach name {ptat ctata ctatb out} {
    set xs {}
    for {set i 0} {$i < $units} {incr i} {
        if {[lindex $order $i] eq $name} {
            lappend xs [expr {$row_x0 + $i * $unit_pitch}]
        }
    }
    set count [llength $xs]

    # join the first head to the start net
    set net [dict get $start $name]
    set y [track_y top [dict get $top_track $net]]
    head_to [lindex $xs 0] top $y
    rect metal2 $spine($net) [expr {$y - 0.15}] [lindex $xs 0] [expr {$y + 0.15}]

    # link the units
    for {set k 1} {$k < $count} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        set y [track_y $end [dict get $top_track $name]]
        set xa [lindex $xs [expr {$k - 1}]]
        set xb [lindex $xs $k]
        head_to $xa $end $y
        head_to $xb $end $y
        rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    }

    # join the last head to the end net
    set x [lindex $xs end]
    set end [expr {$count % 2 ? "bottom" : "top"}]
    if {[dict get $finish $name] eq "vss"} {
        rect metal1 [expr {$x - 0.15}] [expr {$tie_y}] [expr {$x + 0.15}] [expr {$row_y - $head}]
    } else {
        set y [track_y top [dict get $top_track ptat_end]]
        head_to $x top $y
        rect metal2 $spine(ptat) [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    }
}

# Short the dummies to the tie
for {set i 0} {$i < $units} {incr i} {
    if {[lindex $order $i] ne "dummy"} continue
    set x [expr {$row_x0 + $i * $unit_pitch}]
    rect metal1 [expr {$x - 0.15}] $tie_y [expr {$x + 0.15}] [expr {$row_y + $head}]
}
foreach net {va vb vref} {
    stack $spine($net) [track_y top [dict get $top_track $net]] 2 4
}
stack $spine(ptat) [track_y top [dict get $top_track ptat_end]] 2 4
puts "bandgap_core: $units resistor units wired"

# Place the npn array, Q1 at the four centre places
set pitch_x 6.7
set pitch_y 7.11
set array_x 15.35
set array_y 19.33
set vss_bus_y 14.9
set top_row [expr {$array_y + 5 * $pitch_y}]
set ptat_bus_y 59.48
set va_bus_y 60.18
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$array_x + $i * $pitch_x}]
    for {set j 0} {$j < 6} {incr j} {
        set y [expr {$array_y + $j * $pitch_y}]
        place npn13G2 $x $y

        # join base to collector
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y - 1.02}]
        rect metal1 [expr {$x + 0.6}] [expr {$y + 1.01}] [expr {$x + 1.5}] [expr {$y + 1.25}]
        rect metal1 [expr {$x + 1.15}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y + 1.25}]
        via 1 [expr {$x + 1.37}] $y

        # take Q1 to va and Q2 to ptat
        if {$i in {2 3} && $j in {2 3}} {
            rect metal2 [expr {$x + 1.37}] [expr {$y - 0.18}] [expr {$x + 2.18}] [expr {$y + 0.18}]
            via 2 [expr {$x + 2.0}] $y
        } else {
            via 2 [expr {$x + 1.37}] $y
        }

        # drop the emitter to vss
        via 2 $x $y

        # contact the ring on both sides
        foreach side {-2.9 2.9} {
            rect psc [expr {$x + $side - 0.15}] [expr {$y - 2.5}] [expr {$x + $side + 0.15}] [expr {$y + 2.9}]
        }
    }

    # run the column lines
    rect metal3 [expr {$x - 0.4}] [expr {$vss_bus_y - 0.6}] [expr {$x + 0.4}] $top_row
    rect metal3 [expr {$x + 1.22}] [expr {$array_y - 0.5}] [expr {$x + 1.52}] [expr {$ptat_bus_y + 0.18}]
    via 2 [expr {$x + 1.37}] $ptat_bus_y
    if {$i in {2 3}} {
        rect metal3 [expr {$x + 1.85}] [expr {$array_y + 2 * $pitch_y - 0.5}] [expr {$x + 2.15}] [expr {$va_bus_y + 0.18}]
        via 2 [expr {$x + 2.0}] $va_bus_y
    }
}

# Join the ring ties between the columns
set ring_top [expr {$top_row + 3.2}]
for {set i 0} {$i <= 6} {incr i} {
    set x [expr {$array_x + $i * $pitch_x - $pitch_x / 2}]
    set half [expr {$i == 0 || $i == 6 ? 0.35 : 0.6}]
    set center [expr {$i == 0 ? $x + 0.45 : $i == 6 ? $x - 0.45 : $x}]
    rect metal1 [expr {$center - $half}] [expr {$vss_bus_y - 0.6}] [expr {$center + $half}] $ring_top
    stack $center $vss_bus_y 1 3
}

# Draw the array buses
set array_right [expr {$array_x + 5 * $pitch_x + 3.35}]
rect metal1 [expr {$array_x - 3.35}] [expr {$vss_bus_y - 0.6}] $array_right [expr {$vss_bus_y + 0.6}]
rect metal3 [expr {$spine(vss) - 0.2}] [expr {$vss_bus_y - 0.6}] $array_right [expr {$vss_bus_y + 0.6}]
stack $spine(vss) $vss_bus_y 3 4
rect metal2 [expr {$spine(ptat) - 0.2}] [expr {$ptat_bus_y - 0.18}] [expr {$array_x + 5 * $pitch_x + 1.55}] [expr {$ptat_bus_y + 0.18}]
stack $spine(ptat) $ptat_bus_y 2 4
rect metal2 [expr {$spine(va) - 0.2}] [expr {$va_bus_y - 0.18}] [expr {$array_x + 3 * $pitch_x + 2.2}] [expr {$va_bus_y + 0.18}]
stack $spine(va) $va_bus_y 2 4
puts "bandgap_core: npn array wired"

# Place the PMOS mirror, two units per device in ABCDDCBA
set mirror_x 17.65
set mirror_y 66.2
set mirror_pitch 5.3
set mirror_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 l 4 nf 1 guard 0 botc 0]
set pattern {va vb vref icopy icopy vref vb va}
set mirror_track {vout 0 va 1 vb 2 vref 3 icopy 4}
set last_x [expr {$mirror_x + 7 * $mirror_pitch}]
set gate_y [expr {$mirror_y + 2.9}]
set tap_y [expr {$mirror_y + 3.75}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$mirror_x + $k * $mirror_pitch}]
    set flip [expr {$k >= 4}]
    place $mirror_cell $x $mirror_y [expr {$flip ? "h" : 0}]

    # take drain and source to their tracks
    set drain_x [expr {$flip ? $x + 2.19 : $x - 2.19}]
    set source_x [expr {$flip ? $x - 2.19 : $x + 2.19}]
    foreach {sx net} [list $drain_x [lindex $pattern $k] $source_x vout] {
        set y [expr {$mirror_y - 2.9 - 0.6 * [dict get $mirror_track $net]}]
        rect metal2 [expr {$sx - 0.1}] $y [expr {$sx + 0.1}] [expr {$mirror_y - 2.0}]
        via 2 $sx $y
    }

    # lift the gate to its bus
    rect metal2 [expr {$x - 0.15}] [expr {$mirror_y + 2.2}] [expr {$x + 0.15}] $gate_y
}
rect metal2 [expr {$mirror_x - 3.0}] [expr {$gate_y - 0.15}] [expr {$last_x + 0.3}] [expr {$gate_y + 0.15}]
foreach {net k} $mirror_track {
    set y [expr {$mirror_y - 2.9 - 0.6 * $k}]
    set left [expr {[info exists spine($net)] ? $spine($net) - 0.2 : $mirror_x - 3.5}]
    rect metal3 $left [expr {$y - 0.15}] [expr {$last_x + 2.4}] [expr {$y + 0.15}]
    if {[info exists spine($net)]} {
        via 3 $spine($net) $y
    }
}

# Tie the well to vout
rect nwell [expr {$mirror_x - 3.9}] [expr {$mirror_y - 2.5}] [expr {$last_x + 3.0}] [expr {$mirror_y + 4.4}]
rect nsc [expr {$mirror_x - 3.0}] [expr {$tap_y - 0.15}] [expr {$last_x + 2.4}] [expr {$tap_y + 0.15}]
rect metal1 [expr {$mirror_x - 3.5}] [expr {$tap_y - 0.25}] [expr {$last_x + 2.5}] [expr {$tap_y + 0.25}]
set tie_x [expr {$mirror_x - 3.2}]
stack $tie_x $tap_y 1 3
rect metal3 [expr {$tie_x - 0.15}] [expr {$mirror_y - 2.9}] [expr {$tie_x + 0.15}] $tap_y
puts "bandgap_core: mirror wired"

# Draw the spines
foreach {net low high} [list vss $tie_y $vss_bus_y va [track_y top 4] [expr {$mirror_y - 3.5}] \
        vb [track_y top 5] [expr {$mirror_y - 4.1}] vref [track_y top 6] [expr {$mirror_y - 4.7}] \
        ptat [track_y top 7] $ptat_bus_y] {
    rect metal4 [expr {$spine($net) - 0.2}] [expr {$low - 0.2}] [expr {$spine($net) + 0.2}] [expr {$high + 0.2}]
}

# Label the ports
foreach {net y} [list vss 4.0 va [track_y top 4] vb [track_y top 5] vref [track_y top 6]] {
    set x $spine($net)
    pin $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set y [expr {$mirror_y - 2.9}]
pin vout metal3 [expr {$mirror_x - 3.5}] [expr {$y - 0.15}] [expr {$mirror_x - 3.0}] [expr {$y + 0.15}]
set y [expr {$mirror_y - 2.9 - 2.4}]
pin icopy metal3 [expr {$mirror_x - 3.5}] [expr {$y - 0.15}] [expr {$mirror_x - 3.0}] [expr {$y + 0.15}]
pin gate metal2 [expr {$mirror_x - 3.0}] [expr {$gate_y - 0.15}] [expr {$mirror_x - 2.5}] [expr {$gate_y + 0.15}]

# Write the GDS
select top cell
puts "bandgap_core: [box values]"
gds write $out
puts "bandgap_core: wrote $out"
quit -noprompt
