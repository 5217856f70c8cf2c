# Hold array of the TDI column: 17 hold cells with their buses, and a row of dummy capacitors at each end.
# Run in Magic with the kit's rc file; writes hold_array.mag into the folder given as the first argument.

set out [lindex $argv end]
drc off
snap internal
load hold_array -silent

# sizes, as in xschem/hold_cell.sch (um)
set ch 16.28
array set size {
    in_n  {sg13_lv_nmos 1.4 0.4}
    tg_n  {sg13_lv_nmos 2.0 0.3}
    tg_p  {sg13_lv_pmos 2.0 0.3}
    clr_n {sg13_lv_nmos 1.0 0.3}
    clr_p {sg13_lv_pmos 2.0 0.3}
}

# floor plan (um): cells stacked in y, the buses in a channel at x = 0, wide apart because the coupling
# of an input bus to the opposite output bus adds straight to Cptotal
set cells 17
set pitch 30.0
set row 7.2
set cap_y 11.8
set channel 4.0
set bus_x {outp -3.4 inn -1.0 inp 1.0 outn 3.4}
set track_y {vss 0.4 seln 1.0 sels 1.6 clr 2.2 seln_b 2.8 sels_b 3.4 clr_b 4.0 vdd 4.6 in 8.8 top 9.4 bottom 10.0 out 10.6}
set edge 22.6
set strap_x {vss -23.2 vdd -24.0}
set pin_x -24.6

# left half of a cell, the right half mirrored: device, x, gate, drain, source. The input-bus
# switches sit next to the channel to keep the input track short.
set devices {
    in_n  -4.6 seln in bottom
    in_n  -6.0 sels in top
    tg_p  -8.6 seln_b top out
    tg_p  -10.0 seln_b top out
    tg_p  -11.4 sels_b bottom out
    tg_p  -12.8 sels_b bottom out
    clr_p -14.2 clr_b top bottom
    tg_n  -16.2 seln out top
    tg_n  -17.6 sels out bottom
    clr_n -19.0 clr bottom top
}
set well {-15.0 -7.0}
set well_tap_x -7.5
set top_stack_x -7.2
set bottom_stack_x -20.2
set tap_x -21.2
set track_span {in {-6.5 -1.0} top {-18.9 -5.4} bottom {-20.4 -4.0} out {-18.1 -3.4}}

proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal `low` (2..5) up to `high`, centred at x y
proc stack {x y low high} {
    set cut {2 via2 3 via3 4 via4}
    set metal {2 metal2 3 metal3 4 metal4 5 metal5}
    for {set level $low} {$level < $high} {incr level} {
        square [dict get $metal $level] $x $y 0.2
        square [dict get $cut $level] $x $y 0.1
    }
    square [dict get $metal $high] $x $y 0.2
}

# one generated cell of each device kind, placed later by getcell
set kind_def {}
set kind_gate {}
foreach kind [array names size] {
    lassign $size($kind) model width length
    box 0 0 0 0
    magic::gencell sg13g2::$model gen_$kind w $width l $length nf 1 topc 0
    dict set kind_def $kind [file tail [instance list celldef gen_$kind]]
    dict set kind_gate $kind [expr {$width / 2.0 + 0.22}]
    select cell gen_$kind
    lassign [box values] x1 y1 x2 y2
    dict set kind_half $kind [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    delete
}
# MIM drawn in place, so that its TopMetal1 lead is in the same cell as its contact
set cap_size [expr {$ch + 1.2}]

proc place {def x y half_x half_y} {
    box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    getcell $def
}

# a device terminal reaches its track through metal3
proc jumper {x y_from y_to} {
    stack $x $y_from 2 3
    set low [expr {min($y_from, $y_to)}]
    set high [expr {max($y_from, $y_to)}]
    rect metal3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    stack $x $y_to 2 3
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# capacitor with its two plates taken down to the bottom and top tracks at stack_x positions
proc capacitor {side base} {
    global ch cap_size cap_y channel top_stack_x bottom_stack_x track_y
    set x0 [expr {$side < 0 ? -($channel + $cap_size) : $channel}]
    set y0 [expr {$base + $cap_y}]
    rect metal5 $x0 $y0 [expr {$x0 + $cap_size}] [expr {$y0 + $cap_size}]
    rect mimcap [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 0.6 + $ch}] [expr {$y0 + 0.6 + $ch}]
    rect mimcc [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $ch}] [expr {$y0 + 0.4 + $ch}]
    set top_x [expr {$side * -$top_stack_x}]
    set bottom_x [expr {$side * -$bottom_stack_x}]
    set top_y [expr {$base + [dict get $track_y top]}]
    set bottom_y [expr {$base + [dict get $track_y bottom]}]

    # bottom plate: a metal5 tab out of the plate, far enough from the MIM for via4
    rect metal5 [expr {$bottom_x - 0.3}] [expr {$bottom_y - 0.3}] [expr {$bottom_x + 0.3}] [expr {$y0 + 0.3}]
    stack $bottom_x $bottom_y 2 5

    # top plate: TopMetal1 out of the MIM contact, TopVia1 onto a metal5 island
    rect metal6 [expr {$top_x - 0.82}] [expr {$top_y - 0.65}] [expr {$top_x + 0.82}] [expr {$y0 + 2.4}]
    rect metal5 [expr {$top_x - 0.45}] [expr {$top_y - 0.45}] [expr {$top_x + 0.45}] [expr {$top_y + 0.45}]
    square via5 $top_x $top_y 0.31
    stack $top_x $top_y 2 5
}

proc hold_cell {index} {
    global pitch row devices size kind_def kind_gate kind_half track_y bus_x edge tap_x track_span well well_tap_x pin_x
    set base [expr {$index * $pitch}]
    set y [expr {$base + $row}]

    foreach side {-1 1} {
        set nets [expr {$side < 0 ? {in inn out outp} : {in inp out outn}}]
        foreach {kind x gate drain source} $devices {
            set xd [expr {$side * -$x}]
            lassign [dict get $kind_half $kind] half_x half_y
            place [dict get $kind_def $kind] $xd $y $half_x $half_y
            set yg [expr {$y - [dict get $kind_gate $kind]}]
            rect metal2 [expr {$xd - 0.1}] [expr {$yg - 0.65}] [expr {$xd + 0.1}] $yg
            jumper $xd [expr {$yg - 0.65}] [expr {$base + [dict get $track_y $gate]}]
            jumper [expr {$xd + $side * 0.34}] $y [expr {$base + [dict get $track_y $drain]}]
            jumper [expr {$xd - $side * 0.34}] $y [expr {$base + [dict get $track_y $source]}]
        }

        # local tracks of this side, out to the buses
        foreach {net span} $track_span {
            lassign $span x1 x2
            track [expr {$base + [dict get $track_y $net]}] [expr {min($side * -$x1, $side * -$x2)}] [expr {max($side * -$x1, $side * -$x2)}]
        }
        foreach {net bus} $nets {
            stack [dict get $bus_x $bus] [expr {$base + [dict get $track_y $net]}] 2 4
        }

        # n-well of this side's pMOS, with its tap next to the input switches
        lassign $well x1 x2
        rect nwell [expr {min($side * -$x1, $side * -$x2)}] [expr {$y - 1.45}] [expr {max($side * -$x1, $side * -$x2)}] [expr {$y + 1.45}]
        set xw [expr {$side * -$well_tap_x}]
        rect nsd [expr {$xw - 0.25}] [expr {$y - 0.25}] [expr {$xw + 0.25}] [expr {$y + 0.25}]
        square nsc $xw $y 0.12
        rect metal1 [expr {$xw - 0.15}] [expr {$base + [dict get $track_y vdd] - 0.15}] [expr {$xw + 0.15}] [expr {$y + 0.2}]
        square via1 $xw [expr {$base + [dict get $track_y vdd]}] 0.1

        # substrate tap
        set xt [expr {$side * -$tap_x}]
        rect psd [expr {$xt - 0.25}] [expr {$y - 0.25}] [expr {$xt + 0.25}] [expr {$y + 0.25}]
        square psc $xt $y 0.12
        rect metal1 [expr {$xt - 0.15}] [expr {$base + [dict get $track_y vss] - 0.15}] [expr {$xt + 0.15}] [expr {$y + 0.2}]
        square via1 $xt [expr {$base + [dict get $track_y vss]}] 0.1

        capacitor $side $base
    }

    # control lines and rails run the whole width
    foreach net {vss seln sels clr seln_b sels_b clr_b vdd} {
        track [expr {$base + [dict get $track_y $net]}] [expr {$pin_x - 0.2}] $edge
    }
}

# dummy capacitors at both ends, both plates on vss
proc dummy_row {index} {
    global pitch track_y strap_x
    set base [expr {$index * $pitch}]
    foreach side {-1 1} { capacitor $side $base }
    set x [dict get $strap_x vss]
    foreach net {top bottom} {
        track [expr {$base + [dict get $track_y $net]}] [expr {$x - 0.3}] 20.4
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

cd $out
writeall force
quit -noprompt
