# Magic script for the leaf ring: writes ring.gds in the working folder
set root [file dirname [file dirname [file normalize [info script]]]]

# sizes from the schematics
set stream [open [file join $root cells lshift.sch]]
set text [read $stream]
close $stream
foreach {- name l w model} [regexp -all -inline {name=(M\d)\s+L=(\S+)\s+W=(\S+)[^\}]*?model=(\S+)} $text] {
    set size($name) [list $model $w $l]
}
set stream [open [file join $root spice ring.spice]]
set text [read $stream]
close $stream
if {[array size size] != 6 || ![regexp {\nxhold0 [^\n]* (\S+) w=(\S+) l=(\S+)} $text - model w l]} {
    error "ring.tcl: device sizes not found in the schematics"
}
set size(hold) [list [string map {sky130_fd_pr__ {}} $model] $w $l]

# ring slot: tap, inv_2 and fill_2
set pitch 2.76

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# instance with its origin at x y (refx: the child's x that lands there)
proc place {cell x y {orient 0} {refx 0}} {
    box 0 0 0 0
    getcell $cell $orient child [um $refx] 0 parent [um $x] [um $y]
}

# one transistor, gate contact on the top or bottom side
proc device {name x y gate} {
    lassign $::size($name) model w l
    magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select top cell
    edit
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    place $cell $x $y
}

# via1 with its metal pads, long side along x or y
proc via1 {x y {long y}} {
    set dx [expr {$long eq "x" ? 0.16 : 0.13}]
    set dy [expr {$long eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# mcon and via1 stacked on a standard cell's li1 pin
proc pin_via {x y} {
    via1 $x $y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# label at a point of the top cell's own metal; index > 0 makes it a port
proc tag {name x y layer {index 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$index > 0} { port make $index }
}

# minimum-width metal2 along a list of points; returns the drawn length
proc path {points} {
    set length 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} break
        rect metal2 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
            [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $length
}

drc off

# shifter
# Devices sit in three columns (M1 under M3, M2 under M4, M5 under M6). M1 and M2
# take their gates from below, where the tap wires arrive.
load lshift
select top cell
edit
device M1 0 0 bottom
device M2 1.2 0.1 bottom
device M5 2.4 0.15 top
device M3 0 1.7 bottom
device M4 1.2 1.7 bottom
device M6 2.4 1.7 bottom

# sources to the rails
rect metal1 -0.475 -0.215 -0.105 0.1
rect metal1 -0.475 -0.85 -0.335 -0.215
rect metal1 0.745 -0.215 1.095 0.1
rect metal1 0.745 -0.85 0.885 -0.215
rect metal1 2.065 -0.85 2.295 -0.215
foreach x {-0.235 0.88 2.18} {
    rect metal1 [expr {$x - 0.115}] 2.09 [expr {$x + 0.115}] 2.4
}

# latch nodes
rect metal1 0.105 0.385 0.425 0.525
rect metal1 0.285 0.385 0.425 1.81
rect metal1 0.12 1.67 0.425 1.81
rect metal1 0.285 1.235 1.2 1.465
rect metal1 1.29 0.3 1.635 0.46
rect metal1 1.495 0.3 1.635 1.75
rect metal1 1.495 0.365 2.545 0.595
rect metal1 2.255 0.365 2.545 1.465
via1 1.42 0.3
via1 0 1.35
path {1.42 0.3 1.42 1.35 0 1.35}

# output
rect metal1 2.505 0.065 2.825 0.205
rect metal1 2.685 0.065 2.825 1.81
rect metal1 2.505 1.67 2.825 1.81
via1 2.62 1.88

# inputs
via1 0 -0.49 x
via1 1.2 -0.49 x

# shifter site
# One shifter, its tap's hold or dummy NMOS and a well tap. The tap's bottom rail
# lines up with the hold NMOS, because their n+ implants touch and a step between
# them is narrower than nsdm.2 allows.
set tap_y -0.15
set rail_y [expr {$tap_y + 2.72}]
load lshift_site
place lshift 0 0
device hold -1.0 -0.16 bottom
place sky130_fd_sc_hd__tapvpwrvgnd_1 -1.95 $tap_y

# hold source and tap to vssa
rect metal1 -1.55 -0.215 -1.105 0.06
rect metal1 -1.95 -1.1 -1.49 -0.39

# hold drain to ina
via1 -0.78 0
path {0 -0.49 0 0 -0.78 0}

# rails and well
# They span two ring slots, so the sites of one side abut.
rect metal1 -2.14 -1.1 [expr {-2.14 + 2 * $pitch}] -0.8
rect metal1 -2.14 [expr {$tap_y + 2.48}] [expr {-2.14 + 2 * $pitch}] [expr {$tap_y + 2.96}]
rect nwell -2.14 [expr {$tap_y + 1.305}] [expr {-2.14 + 2 * $pitch}] [expr {$tap_y + 2.91}]

# ring
load ring
set order {0 10 1 9 2 8 3 7 4 6 5}
set pin_y 1.2
set upper_y [expr {$pin_y + 3.0}]
set lower_y [expr {$pin_y - 3.0}]

# track offset from the pins
# The upper and lower tracks couple less the farther apart they are, and 0.6 um is
# about the most that still lets the end detours clear the pins of slot 0.
set rise 0.6

# slot geometry
# Stages on even slots run left to right and keep their wires and shifters above
# the pins. Odd slots are the mirror image, with wires and shifters below.
proc slot_of {stage} { lsearch $::order $stage }
proc side {slot} { expr {$slot % 2 ? -1 : 1} }
proc pin {slot which} {
    set x [expr {$slot * $::pitch + 0.46}]
    set offset [dict get {A 0.27 Y 0.73} $which]
    expr {[side $slot] > 0 ? $x + $offset : $x + 1.38 - $offset}
}
proc site_x {slot} {
    expr {([pin $slot A] + [pin $slot Y]) / 2 - 0.6 * [side $slot]}
}
proc local {slot x y} {
    set s [side $slot]
    list [expr {[site_x $slot] + $s * $x}] [expr {($s > 0 ? $::upper_y : $::lower_y) + $s * $y}]
}

# stage-to-stage wire
# A wire rises from its pin to the track of its side and runs two slots on. The odd
# slots are mirrored, so these wires are all one length. A wire whose ends are on
# opposite sides (5 to 6 and 10 to 0) crosses the row beyond its end slot, at the
# x that gives it the same length.
proc wire {from to length} {
    set x1 [pin $from Y]
    set x2 [pin $to A]
    set y1 [expr {$::pin_y + [side $from] * $::rise}]
    set y2 [expr {$::pin_y + [side $to] * $::rise}]
    if {[side $from] == [side $to]} {
        return [path [list $x1 $::pin_y $x1 $y1 $x2 $y1 $x2 $::pin_y]]
    }
    set spare [expr {$length - 4 * $::rise}]
    set beyond [expr {max($x1, $x2) > 5 * $::pitch ? 1 : -1}]
    set xe [expr {$beyond > 0 ? ($spare + $x1 + $x2) / 2 : ($x1 + $x2 - $spare) / 2}]
    path [list $x1 $::pin_y $x1 $y1 $xe $y1 $xe $y2 $x2 $y2 $x2 $::pin_y]
}

# ring row
for {set slot 0} {$slot < 11} {incr slot} {
    set x [expr {$slot * $pitch}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $x 0
    if {[side $slot] > 0} {
        place sky130_fd_sc_hd__inv_2 [expr {$x + 0.46}] 0
    } else {
        place sky130_fd_sc_hd__inv_2 [expr {$x + 0.46}] 0 h 1.38
    }
    place sky130_fd_sc_hd__fill_2 [expr {$x + 1.84}] 0
    pin_via [pin $slot A] $pin_y
    pin_via [pin $slot Y] $pin_y
}

# shifter sites and tap-to-shifter wires
for {set slot 0} {$slot < 11} {incr slot} {
    set stage [lindex $order $slot]
    set s [side $slot]
    set gate_y [lindex [local $slot 0 -0.49] 1]
    if {$s > 0} {
        place lshift_site {*}[local $slot 0 0]
    } else {
        place lshift_site {*}[local $slot 0 0] 180
    }
    path [list [pin $slot A] $pin_y [pin $slot A] $gate_y [lindex [local $slot 0 0] 0] $gate_y]
    path [list [pin $slot Y] $pin_y [pin $slot Y] $gate_y [lindex [local $slot 1.2 0] 0] $gate_y]

    # tap clock out to the edge
    lassign [local $slot 2.62 1.88] x y
    path [list $x $y $x [lindex [local $slot 0 3.0] 1]]
    tag ck$stage $x [lindex [local $slot 0 2.95] 1] metal2 [expr {5 + $stage}]

    # dummy gates to vssa
    if {$stage != 0} {
        rect metal1 {*}[local $slot -1.145 -0.85] {*}[local $slot -0.855 -0.375]
    }
}

# stage-to-stage wires
# Tap nets are labelled, so that benches can probe them in the extracted netlist.
set common [expr {2 * $rise + 2 * $pitch - ([pin 0 Y] - [pin 0 A])}]
for {set stage 0} {$stage < 11} {incr stage} {
    set next [expr {($stage + 1) % 11}]
    set length [wire [slot_of $stage] [slot_of $next] $common]
    puts [format "wire to tap%d: %.3f um" $next $length]
    tag tap$next [pin [slot_of $next] A] [expr {$pin_y + [side [slot_of $next]] * $rise}] metal2
}

# run driver and hold gate
set driver_x [expr {[site_x 0] - 1.95 - 1.38}]
set driver_y [expr {$upper_y + $tap_y}]
place sky130_fd_sc_hd__inv_1 $driver_x $driver_y
set run_x [expr {$driver_x + 0.485}]
set hold_x [expr {$driver_x + 0.935}]
rect metal1 [expr {$run_x - 0.13}] [expr {$driver_y + 1.04}] [expr {$run_x + 0.13}] [expr {$driver_y + 1.36}]
rect mcon [expr {$run_x - 0.085}] [expr {$driver_y + 1.115}] [expr {$run_x + 0.085}] [expr {$driver_y + 1.285}]
pin_via $hold_x [expr {$driver_y + 1.2}]
lassign [local 0 -1.0 -0.49] gate_x gate_y
via1 $gate_x $gate_y x
path [list $hold_x [expr {$driver_y + 1.2}] $hold_x $gate_y $gate_x $gate_y]

# supply straps
set strap_x -0.45
rect metal1 -0.61 -0.24 0 0.24
rect metal1 -0.61 [expr {$lower_y + 0.8}] [lindex [local 1 3.38 0] 0] [expr {$lower_y + 1.1}]
rect metal2 [expr {$strap_x - 0.15}] [expr {$lower_y + 0.7}] [expr {$strap_x + 0.15}] [expr {$upper_y - 0.8}]
foreach y [list [expr {$lower_y + 0.95}] 0 [expr {$upper_y - 0.95}]] { via1 $strap_x $y x }
set right [expr {[lindex [local 10 3.38 0] 0] + 0.4}]
rect metal1 {*}[local 9 -2.14 [expr {$rail_y - 0.24}]] $right [lindex [local 9 0 [expr {$rail_y + 0.24}]] 1]
rect metal1 {*}[local 10 3.38 [expr {$rail_y - 0.24}]] $right [lindex [local 10 0 [expr {$rail_y + 0.24}]] 1]
set strap_x [expr {$right - 0.2}]
rect metal2 [expr {$strap_x - 0.15}] [expr {$lower_y - $rail_y - 0.24}] [expr {$strap_x + 0.15}] [expr {$upper_y + $rail_y + 0.24}]
foreach y [list [expr {$lower_y - $rail_y}] [expr {$upper_y + $rail_y}]] { via1 $strap_x $y x }

# supply ports
rect metal1 0.9 [expr {$upper_y + $rail_y - 0.14}] 1.1 [expr {$upper_y + $rail_y + 0.14}]
rect metal1 0.9 2.58 1.1 2.86
tag vdda 1.0 [expr {$upper_y + $rail_y}] metal1 1
tag vssa -0.3 0 metal1 2
tag vring 1.0 2.72 metal1 3
tag run $run_x [expr {$driver_y + 1.32}] metal1 4

gds write ring
