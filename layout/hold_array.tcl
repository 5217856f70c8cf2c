# Hold array of the TDI column: 17 hold cells on mirror-ordered buses, dummy capacitors at both ends.
# magic -dnull -noconsole -rcfile <kit magicrc> hold_array.tcl OUT_DIR writes hold_array.mag and its devices.

set out [lindex $argv end]
drc off
snap internal
load hold_array -silent

# sizes as in xschem/hold_cell.sch: model, total width, length (um). Wide devices are drawn as
# parallel single-finger devices of at most 2 um, so that every device fits the row.
set ch 15.88
set size {
    in_n  {sg13_lv_nmos 1.6 0.4}
    tg_n  {sg13_lv_nmos 3.0 0.4}
    tg_p  {sg13_lv_pmos 5.0 0.3}
    clr_n {sg13_lv_nmos 0.5 0.3}
    clr_p {sg13_lv_pmos 1.0 0.3}
}
set widest 2.0

# Left half of a cell from the channel outwards, the right half mirrored: device (gate, drain,
# source) or a gap for the top-plate stack, the n-well tap, the bottom-plate stack and the
# substrate tap. The input-bus switches sit next to the channel to keep the input track short.
# A bus terminal is always the drain: it drops to its track below the row, while the plates rise
# to theirs above it, so no bus wire runs beside a plate wire.
set order {
    in_n seln in bottom
    in_n sels in top
    top_stack
    well_tap
    tg_p seln_b out top
    tg_p sels_b out bottom
    clr_p clr_b top bottom
    bottom_stack
    tg_n seln out top
    tg_n sels out bottom
    clr_n clr bottom top
    substrate_tap
}

# floor plan (um): cells stacked in y, the buses in a channel at x = 0. The buses stand wide apart,
# because the coupling of an input bus to the opposite output bus adds straight to Cptotal, and the
# coupling between the two input buses counts twice in the differential bus node.
set cells 17
set pitch 30.4
set row 8.4
set cap_y 12.1
set channel 6.0
set device_pitch 1.7
# a bus terminal drops to its track this far out from the device centre, clear of the gate wire
set bus_drop 0.6
set bus_x {outp -4.8 inn -1.8 inp 1.8 outn 4.8}
# The input track keeps 0.6 um from its neighbours, because at minimum spacing its coupling to vss
# and seln was a fifth of the bus node.
set track_y {vss -0.4 in 0.5 seln 1.6 sels 2.2 clr 2.8 seln_b 3.4 sels_b 4.0 clr_b 4.6 vdd 5.2 out 5.9 top 10.2 bottom 10.9}
set side_bus {-1 {in inn out outp} 1 {in inp out outn}}

proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal `low` (2 to 5) up to metal `high`, centred at x y
proc stack {x y low high} {
    set cut {2 via2 3 via3 4 via4}
    set metal {2 metal2 3 metal3 4 metal4 5 metal5}
    for {set level $low} {$level < $high} {incr level} {
        square [dict get $metal $level] $x $y 0.2
        square [dict get $cut $level] $x $y 0.1
    }
    square [dict get $metal $high] $x $y 0.2
}

# an input-bus drop in metal4, clear of the metal3 gate wires beside it
proc high_jumper {x y_from y_to} {
    stack $x $y_from 2 4
    rect metal4 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
    stack $x $y_to 2 4
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# a wire in metal3 from a metal2 pad to a track
proc jumper {x y_from y_to} {
    set lean [expr {$y_to > $y_from ? 0.1 : -0.1}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.2}] [expr {$y_from + $lean - 0.2}] [expr {$x + 0.2}] [expr {$y_from + $lean + 0.2}]
    }
    square via2 $x $y_from 0.1
    rect metal3 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
    stack $x $y_to 2 3
}

# A source or drain leaves its device through via1 and a metal2 pad that sits a little above the
# terminal, away from the gate contact below it, which short devices bring close.
proc terminal {x y} {
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# one generated device of each kind, placed later by getcell; its pins are read from the labels that
# the generator writes, in the device's own coordinates
proc pins {def} {
    load $def
    save $def
    load hold_array
    set scale 1.0
    set found {}
    set file [open $def.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {double($a) / $b}] }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1 + $x2) * $scale * 0.005}] [expr {($y1 + $y2) * $scale * 0.005}]]
        }
    }
    close $file
    return $found
}

cd $out
foreach {kind spec} $size {
    lassign $spec model width length
    set count [expr {int(ceil($width / $widest - 1e-9))}]
    box 0 0 0 0
    magic::gencell sg13g2::$model gen_$kind w [expr {$width / $count}] l $length nf 1 topc 0 viasrc 0 viadrn 0
    set def [file tail [instance list celldef gen_$kind]]
    select cell gen_$kind
    delete
    set found [pins $def]
    lassign [dict get $found S] source_x source_y
    set gate_y [lindex [dict get $found G] 1]
    dict set device $kind [dict create def $def count $count pin [expr {abs($source_x)}] \
        offset $source_y gate [expr {$source_y - $gate_y}]]
}

# x of every item of the left half
set x [expr {-$channel - 0.6}]
set places {}
set items {}
set index 0
while {$index < [llength $order]} {
    set name [lindex $order $index]
    if {[dict exists $device $name]} {
        lassign [lrange $order $index [expr {$index + 3}]] kind gate drain source
        for {set copy 0} {$copy < [dict get $device $kind count]} {incr copy} {
            lappend items [list $kind $x $gate $drain $source]
            set x [expr {$x - $device_pitch}]
        }
        incr index 4
    } else {
        dict set places $name [expr {$x + 0.3}]
        set x [expr {$x - 0.9}]
        incr index
    }
}
set edge [expr {-$x + 0.6}]
set strap_x [dict create vss [expr {-$edge - 0.6}] vdd [expr {-$edge - 1.4}]]
set pin_x [expr {-$edge - 2.0}]
set pmos_x {}
foreach item $items {
    if {[string match *_p [lindex $item 0]]} { lappend pmos_x [lindex $item 1] }
}
set well [list [expr {[tcl::mathfunc::min {*}$pmos_x] - 0.8}] [expr {[dict get $places well_tap] + 0.5}]]

# each track of the left half spans its pins, its stack and its bus
foreach item $items {
    lassign $item kind xd gate drain source
    set pin [dict get $device $kind pin]
    if {$drain in {in out}} { set xdrain [expr {$xd - $bus_drop}] } else { set xdrain [expr {$xd - $pin}] }
    foreach {net xp} [list $drain $xdrain $source [expr {$xd + $pin}]] { dict lappend span $net $xp }
}
dict lappend span top [dict get $places top_stack]
dict lappend span bottom [dict get $places bottom_stack]
dict lappend span in [dict get $bus_x inn]
dict lappend span out [dict get $bus_x outp]

# MIM drawn in place, so that its TopMetal1 lead is in the same cell as its contact. Both plates come
# down to the top and bottom tracks beside the capacitor, never under it. The metal5 plate keeps a
# fixed size, because the bottom-plate tab lands at its outer edge.
set cap_size 17.48
proc capacitor {side base} {
    global ch cap_size cap_y channel places track_y
    set x0 [expr {$side < 0 ? -($channel + $cap_size) : $channel}]
    set y0 [expr {$base + $cap_y}]
    rect metal5 $x0 $y0 [expr {$x0 + $cap_size}] [expr {$y0 + $cap_size}]
    rect mimcap [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 0.6 + $ch}] [expr {$y0 + 0.6 + $ch}]
    rect mimcc [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $ch}] [expr {$y0 + 0.4 + $ch}]

    # bottom plate: a metal5 tab, far enough from the MIM for via4
    set xb [expr {$side * -[dict get $places bottom_stack]}]
    set yb [expr {$base + [dict get $track_y bottom]}]
    rect metal5 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$y0 + 0.3}]
    stack $xb $yb 2 5

    # top plate: TopMetal1 out of the MIM contact, TopVia1 onto a metal5 island
    set xt [expr {$side * -[dict get $places top_stack]}]
    set yt [expr {$base + [dict get $track_y top]}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yt - 0.65}] [expr {$xt + 0.82}] [expr {$y0 + 2.4}]
    rect metal5 [expr {$xt - 0.45}] [expr {$yt - 0.45}] [expr {$xt + 0.45}] [expr {$yt + 0.45}]
    square via5 $xt $yt 0.31
    stack $xt $yt 2 5
}

proc hold_cell {index} {
    global pitch row items device track_y bus_x side_bus span places well pin_x edge bus_drop
    set base [expr {$index * $pitch}]
    set y [expr {$base + $row}]

    foreach side {-1 1} {
        foreach item $items {
            lassign $item kind x gate drain source
            set xd [expr {$side * -$x}]
            set pin [expr {$side * [dict get $device $kind pin]}]
            getcell [dict get $device $kind def] child 0 [um [dict get $device $kind offset]] parent [um $xd] [um $y]
            set yg [expr {$y - [dict get $device $kind gate]}]
            rect metal2 [expr {$xd - 0.1}] [expr {$yg - 0.65}] [expr {$xd + 0.1}] $yg
            jumper $xd [expr {$yg - 0.65}] [expr {$base + [dict get $track_y $gate]}]
            terminal [expr {$xd + $pin}] $y
            terminal [expr {$xd - $pin}] $y
            if {$drain in {in out}} {
                set xb [expr {$xd + $side * $bus_drop}]
                rect metal2 [expr {$xd + $pin}] [expr {$y - 0.1}] [expr {$xb + $side * 0.2}] [expr {$y + 0.3}]
                if {$drain eq "in"} {
                    high_jumper $xb [expr {$y + 0.1}] [expr {$base + [dict get $track_y $drain]}]
                } else {
                    jumper $xb [expr {$y + 0.1}] [expr {$base + [dict get $track_y $drain]}]
                }
            } else {
                jumper [expr {$xd + $pin}] $y [expr {$base + [dict get $track_y $drain]}]
            }
            jumper [expr {$xd - $pin}] $y [expr {$base + [dict get $track_y $source]}]
        }

        # local tracks, and the taps onto the buses
        foreach {net xs} $span {
            track [expr {$base + [dict get $track_y $net]}] [expr {$side * -([tcl::mathfunc::min {*}$xs] - 0.2)}] \
                [expr {$side * -([tcl::mathfunc::max {*}$xs] + 0.2)}]
        }
        foreach {net bus} [dict get $side_bus $side] {
            stack [dict get $bus_x $bus] [expr {$base + [dict get $track_y $net]}] 2 4
        }

        # n-well and its tap, substrate tap
        lassign $well x1 x2
        rect nwell [expr {$side * -$x1}] [expr {$y - 1.45}] [expr {$side * -$x2}] [expr {$y + 1.45}]
        foreach {tap diffusion contact rail} {well_tap nsd nsc vdd substrate_tap psd psc vss} {
            set xw [expr {$side * -[dict get $places $tap]}]
            square $diffusion $xw $y 0.25
            square $contact $xw $y 0.12
            rect metal1 [expr {$xw - 0.15}] [expr {$base + [dict get $track_y $rail] - 0.15}] [expr {$xw + 0.15}] [expr {$y + 0.2}]
            square via1 $xw [expr {$base + [dict get $track_y $rail]}] 0.1
        }

        capacitor $side $base
    }

    # substrate tap in the channel, for the input switches
    square psd 0 $y 0.25
    square psc 0 $y 0.12
    rect metal1 -0.15 [expr {$base + [dict get $track_y vss] - 0.15}] 0.15 [expr {$y + 0.2}]
    square via1 0 [expr {$base + [dict get $track_y vss]}] 0.1

    # control lines and rails run the whole width
    foreach net {vss seln sels clr seln_b sels_b clr_b vdd} {
        track [expr {$base + [dict get $track_y $net]}] [expr {$pin_x - 0.2}] $edge
    }
}

# dummy capacitors at both ends, both plates on vss
proc dummy_row {index} {
    global pitch track_y strap_x edge
    set base [expr {$index * $pitch}]
    foreach side {-1 1} { capacitor $side $base }
    set x [dict get $strap_x vss]
    foreach net {top bottom} {
        track [expr {$base + [dict get $track_y $net]}] [expr {$x - 0.3}] $edge
    }
    rect metal2 [expr {$x - 0.3}] [expr {$base + [dict get $track_y top]}] [expr {$x + 0.3}] [expr {$base + [dict get $track_y bottom]}]
    stack $x [expr {$base + [dict get $track_y top]}] 2 3
}

for {set index 0} {$index < $cells} {incr index} { hold_cell $index }
dummy_row -1
dummy_row $cells

# buses and supply straps over the whole height
set bottom [expr {-$pitch}]
set top [expr {($cells + 1) * $pitch}]
foreach {bus x} $bus_x {
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
}
foreach {net x} $strap_x {
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    for {set index 0} {$index < $cells} {incr index} {
        stack $x [expr {$index * $pitch + [dict get $track_y $net]}] 2 3
    }
}

# ports
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
foreach {bus x} $bus_x { pin $bus metal4 $x [expr {$bottom + 0.5}] }
foreach {net x} $strap_x { pin $net metal3 $x [expr {$bottom + 0.5}] }
for {set index 0} {$index < $cells} {incr index} {
    foreach net {seln seln_b sels sels_b clr clr_b} {
        pin $net$index metal2 [expr {$pin_x + 0.1}] [expr {$index * $pitch + [dict get $track_y $net]}]
    }
}

writeall force
quit -noprompt
