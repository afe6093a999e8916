# fvf, the follower leaf, drawn with the kit's device generators

units microns
snap internal
cellname rename (UNNAMED) fvf
select top cell
edit

# painting
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc horizontal {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A via area with both metals grown around it. Metal3 and metal4 pads are grown
# further to keep them over their minimum area, and via4 gets a 1.6 um metal5 pad.
proc via {n x y {width 0} {height 0}} {
    set size [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    set w [expr {max($width, $size) / 2.0}]
    set h [expr {max($height, $size) / 2.0}]
    foreach metal [list $n [expr {$n + 1}]] {
        set grow [dict get {1 0.06 2 0.06 3 0.11 4 0.11 5 0.21} $metal]
        rect metal$metal [expr {$x - $w - $grow}] [expr {$y - $h - $grow}] [expr {$x + $w + $grow}] [expr {$y + $h + $grow}]
    }
    rect via$n [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc stack {x y from to} {
    for {set n $from} {$n <= $to} {incr n} {
        via $n $x $y
    }
}

# Via1 on a finger strip. The strip is narrower than the via, so both metals
# are carried 0.03 um past its ends.
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc tap {type x1 x2 y} {
    set diffusion [dict get {n nsubdiff p psubdiff} $type]
    set contact [dict get {n nsubdiffcont p psubdiffcont} $type]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.1}] [expr {$x2 - 0.07}] [expr {$y + 0.1}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.15}] [expr {$x2 - 0.14}] [expr {$y + 0.15}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# device unit, with the generated cell's origin at x y
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select top cell
    edit
    set cell [instance list celldef $name]
    select cell $name
    delete
    box $x $y $x $y
    select cell [getcell $cell child 0 0]
    identify $name
    select top cell
    edit
}

proc mos {name model x y w l nf} {
    device $name $model $x $y w $w l $l nf $nf guard 0
}

# x of source or drain strip k (0 to nf) and of gate g
proc strip {x nf pitch k} {
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

proc gate {x nf pitch g} {
    expr {$x + ($g + 0.5 - $nf / 2.0) * $pitch}
}

# array: one row of 5 um fingers, each strip taken up to metal2 over its own span
proc array {name model x y l nf pitch spans} {
    mos $name $model $x $y 5 $l $nf
    set k 0
    foreach span $spans {
        lassign $span low high
        strip_via [strip $x $nf $pitch $k] [expr {$y + $low}] [expr {$y + $high}]
        incr k
    }
}

# strap: a metal3 column tying metal2 buses together at the given heights
proc strap {x y1 y2 heights} {
    vertical metal3 $x $y1 $y2 1.6
    foreach y $heights {
        via 2 $x $y 1.2 1.4
    }
}

# MIM array: decoupling CO1 CO2, Miller units CC1 to CC3
set mim_top 35.7
foreach {name x w l} {co1 18 30 35 co2 51 30 35 cc1 84 30 30 cc2 117 30 30 cc3 150 30 30} {
    device $name cap_mim_m3_1 $x [expr {$mim_top - $l / 2.0 - 0.2}] w $w l $l lmax 35
}

# force bar over the array
horizontal metal4 37.6 2.0 166.0 2.0
foreach x {18 51} {
    rect metal4 [expr {$x - 12}] 35.0 [expr {$x + 12}] 36.7
}
foreach x {84 117 150} {
    rect metal4 [expr {$x + 15.43}] 35.5 [expr {$x + 15.91}] 36.7
}

# zc on metal5 below the Miller units
# Via4 must not land on the MIM contact, so the top plates come out on metal4 first.
horizontal metal5 3.6 68.5 164.0 1.6
foreach x {84 117 150} {
    rect metal4 [expr {$x - 12}] 2.9 [expr {$x + 10}] 5.9
    via 4 [expr {$x - 1}] 3.6 22.0
}

# vssa rail and the decoupling bottom plates
tap p 2.5 165.5 39.25
horizontal metal2 39.7 2.0 166.0 1.8
rect via1 3.0 39.12 165.0 39.38
foreach x {21.5 46} {
    rect metal3 [expr {$x - 3}] 35.6 [expr {$x + 3}] 40.6
    via 2 $x 39.7 5.6 1.2
}

# vdda rail
horizontal metal1 66.7 2.4 65.0 1.1
horizontal metal2 66.85 2.0 86.0 1.5
rect via1 2.8 66.5 64.6 66.9
tap n 2.6 51.0 66.55
tap n 55.3 64.4 66.55

# M2: four rows of 60 fingers, sources to the upper bus, drains to the lower
set m2_x 27.0
set m2_rows {46.0 51.64 57.28 62.92}
set spans {}
for {set k 0} {$k <= 60} {incr k} {
    lappend spans [expr {$k % 2 ? {-2.05 -0.45} : {0.45 2.05}}]
}
foreach y $m2_rows row {0 1 2 3} {
    array m2_$row pfet_01v8 $m2_x $y 0.5 60 0.79 $spans
    rect metal2 3.1 [expr {$y + 0.3}] 50.9 [expr {$y + 2.2}]
    rect metal2 3.1 [expr {$y - 2.2}] 50.9 [expr {$y - 0.3}]
}

# M2 gate straps, shared by neighbouring rows, and the Z bar
foreach y [list 43.18 {*}[lmap y $m2_rows {expr {$y + 2.82}}]] {
    horizontal metal1 $y 3.465 51.6 0.23
}
vertical metal1 51.35 43.065 65.855 0.5

# M2 well and its taps
tap n 2.6 50.9 42.55
vertical metal1 2.65 42.3 67.2 0.5
rect nwell 2.2 42.1 51.4 67.0

# M2 straps: vdda up to the rail, force down to the force bar
foreach dx {-18 -6 6 18} {
    set x [expr {$m2_x + $dx}]
    strap $x 46.2 67.6 [lmap y $m2_rows {expr {$y + 1.25}}]
    via 2 $x 66.85 1.2 1.2
}
foreach dx {-12 0 12} {
    set x [expr {$m2_x + $dx}]
    strap $x 36.9 61.9 [lmap y $m2_rows {expr {$y - 1.25}}]
    via 3 $x 37.6 1.2 0.9
}

# force line and the Kelvin pair at the top edge
vertical metal4 52.8 36.6 67.6 1.0
horizontal metal4 64.5 53.9 93.4 1.0
vertical metal4 54.4 64.0 67.6 1.0

# M1: two rows of 84 fingers in units D C B A A B C D, two dummies at each end
set m1_x 128.0
set m1_rows {54.0 59.64}
set units {D C B A A B C D}
set bands {A -2.0 B -1.0 S 0.0 C 1.0 D 2.0}
set spans {}
for {set k 0} {$k <= 84} {incr k} {
    if {$k % 2 == 0 || $k == 1 || $k == 83} {
        set net S
    } else {
        set net [lindex $units [expr {($k - 2) / 10}]]
    }
    set band [dict get $bands $net]
    lappend spans [list [expr {$band - 0.2}] [expr {$band + 0.2}]]
}
foreach y $m1_rows row {0 1} {
    array m1_$row pfet_01v8_hvt $m1_x $y 0.5 84 0.79 $spans
    foreach {net band} $bands {
        horizontal metal2 [expr {$y + $band}] 86.5 [expr {[strip $m1_x 84 0.79 84] + 0.2}] 0.7
    }
}

# M1 gate straps on vin, dummy gates on sense
set first [expr {[gate $m1_x 84 0.79 2] - 0.23}]
set last [expr {[gate $m1_x 84 0.79 81] + 0.23}]
set dummies [list [expr {[gate $m1_x 84 0.79 0] - 0.23}] [expr {[gate $m1_x 84 0.79 1] + 0.23}] \
                  [expr {[gate $m1_x 84 0.79 82] - 0.23}] [expr {[gate $m1_x 84 0.79 83] + 0.23}]]
foreach y {51.18 56.82 62.46} {
    horizontal metal1 $y $first $last 0.23
    foreach {x1 x2} $dummies {
        horizontal metal1 $y $x1 $x2 0.23
    }
    set x [expr {$last - 0.23}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    horizontal metal2 $y [expr {$last - 0.5}] 163.4
    via 2 163.0 $y
}
foreach x [list [strip $m1_x 84 0.79 1] [strip $m1_x 84 0.79 83]] {
    rect metal1 [expr {$x - 0.115}] 51.2 [expr {$x + 0.115}] 51.5
    rect metal1 [expr {$x - 0.115}] 56.5 [expr {$x + 0.115}] 57.14
    rect metal1 [expr {$x - 0.115}] 62.14 [expr {$x + 0.115}] 62.44
}
vertical metal3 163.0 50.9 67.6 0.8

# M1 well and its sense taps, tied to the dummy straps
set left [expr {[strip $m1_x 84 0.79 0] - 0.2}]
set right [expr {[strip $m1_x 84 0.79 84] + 0.2}]
tap n $left $right 50.55
tap n $left $right 63.09
foreach {x1 x2} $dummies {
    rect metal1 $x1 50.6 $x2 51.2
    rect metal1 $x1 62.4 $x2 63.05
}
rect nwell [expr {$left - 0.4}] 50.1 [expr {$right + 0.4}] 63.55

# M1 drain and sense bars at the left end
foreach {net x bottom} {D 87.0 50.6 C 88.5 49.8 B 90.0 49.0 A 91.5 48.2 S 93.0 53.6} {
    set band [dict get $bands $net]
    set end [expr {$net eq "S" ? 65.0 : [lindex $m1_rows 1] + $band + 0.35}]
    vertical metal3 $x $bottom $end 0.8
    foreach y $m1_rows {
        via 2 $x [expr {$y + $band}] 0.6 0.4
    }
}
via 3 93.0 64.5 0.6 0.6

# switches MS1A to MS1D, gate pads joined around the left side
set nfet_y 44.5
foreach name {ms1a ms1b ms1c ms1d} x {65.0 68.0 71.0 74.0} {
    array $name nfet_01v8 $x $nfet_y 0.15 2 0.48 {{0.5 2.1} {-2.2 -0.5} {0.5 2.1}}
    rect metal1 [expr {$x - 1.0}] 41.61 [expr {$x - 0.76}] 48.0
    rect metal1 [expr {$x - 1.0}] 41.61 [expr {$x - 0.095}] 41.84
    rect metal1 [expr {$x - 1.0}] 47.16 [expr {$x + 0.385}] 47.39
    rect metal2 [expr {$x - 0.3}] 42.1 [expr {$x + 0.3}] 44.2
}
horizontal metal1 47.275 68.0 74.385 0.23
horizontal metal2 45.7 63.5 80.3 2.2

# M3 cascode
array m3 nfet_01v8 78.5 $nfet_y 0.5 4 0.79 {{0.5 2.1} {-2.2 -0.5} {0.5 2.1} {-2.2 -0.5} {0.5 2.1}}
rect metal2 77.5 42.1 79.5 44.2
horizontal metal1 41.725 77.085 80.8 0.23
horizontal metal1 47.275 77.085 80.8 0.23
vertical metal1 80.65 41.61 48.0 0.3

# RZ between Z and zc
device rz res_high_po_0p69 83.0 $nfet_y l 1.6 guard 0
stack 83.0 42.6 1 4
vertical metal5 83.0 2.8 43.4 1.6

# MPD and the nfets of the mode and power-down inverters, sources down to vssa
# The unused gate pads are widened to meet the metal1 minimum area.
foreach name {mpd mis mio} x {56.5 59.0 61.5} w {4 1 1} {
    mos $name nfet_01v8 $x $nfet_y $w 0.15 1
    rect metal1 [expr {$x - 0.145}] [expr {$nfet_y - $w / 2.0 - 0.49}] [expr {$x + 0.145}] [expr {$nfet_y - $w / 2.0 - 0.16}]
    set source [expr {$x - 0.22}]
    strip_via $source 44.25 44.75
    vertical metal2 $source 39.0 44.8 0.26
}

# MPZ and the inverter pfets, sources up to vdda
foreach name {mpz misp miop} x {56.5 59.0 61.5} w {4 2 2} {
    mos $name pfet_01v8 $x 62.0 $w 0.15 1
    rect metal1 [expr {$x - 0.145}] [expr {62.0 + $w / 2.0 + 0.205}] [expr {$x + 0.145}] [expr {62.0 + $w / 2.0 + 0.535}]
    set source [expr {$x - 0.22}]
    strip_via $source 62.2 62.8
    vertical metal2 $source 62.2 66.3 0.26
}
rect nwell 55.0 59.0 64.6 67.0

# MPD drain to the force line
strip_via 56.72 45.0 46.2
vertical metal2 56.72 44.9 48.0 0.26
horizontal metal2 47.8 52.5 56.85
stack 52.8 47.8 2 3

# inverter drains, slow_n and off
foreach x {59.22 61.72} {
    strip_via $x 44.25 44.75
    vertical metal2 $x 44.2 46.4 0.26
    via 2 $x 46.2
    strip_via $x 61.2 61.8
    via 2 $x 61.5
    vertical metal3 $x 46.2 61.5
}

# MPZ drain down to Z
strip_via 56.72 60.2 61.5
via 2 56.72 60.6
vertical metal3 56.72 54.8 60.6

# inverter and MPZ gates
foreach x {59.0 61.5} {
    rect metal1 [expr {$x - 0.145}] 45.16 [expr {$x + 0.145}] 47.2
    horizontal metal1 47.0 [expr {$x - 1.0}] [expr {$x + 0.145}]
    stack [expr {$x - 0.8}] 47.0 1 2
}
foreach x {56.5 59.0 61.5} pad {59.795 60.795 60.795} {
    rect metal1 [expr {$x - 0.145}] 59.3 [expr {$x + 0.145}] $pad
    horizontal metal1 59.5 [expr {$x - 1.0}] [expr {$x + 0.145}]
    stack [expr {$x - 0.8}] 59.5 1 2
}
vertical metal3 58.2 47.0 67.6
vertical metal3 60.7 47.0 67.6
vertical metal3 55.7 53.2 59.5

# MPD gate
vertical metal1 56.5 46.66 49.7 0.2
stack 56.5 49.5 1 2
vertical metal3 56.5 49.5 52.4

# slow_n, off and on tracks
horizontal metal2 51.6 59.0 67.4
horizontal metal2 52.4 56.3 61.9
horizontal metal2 53.2 55.5 60.9
foreach {x y} {59.22 51.6 67.2 51.6 56.5 52.4 61.72 52.4 55.7 53.2 60.7 53.2} {
    via 2 $x $y
}
stack 67.2 47.8 1 2
vertical metal3 67.2 47.8 51.6

# MS1A gate on vdda
stack 64.2 47.8 1 2
vertical metal3 64.2 47.8 66.85
via 2 64.2 66.85

# drain tracks from the switches to the M1 bars
foreach x {65.0 68.0 71.0 74.0} y {48.4 49.2 50.0 50.8} bar {91.5 90.0 88.5 87.0} {
    via 2 $x 42.6
    vertical metal3 $x 42.6 $y
    via 2 $x $y
    horizontal metal2 $y [expr {$x - 0.2}] [expr {$bar + 0.4}]
    via 2 $bar $y 0.6 0.28
}

# Z track from the M2 gate bar to M3, MPZ and RZ
horizontal metal2 54.8 51.1 83.2
via 1 51.35 54.8
foreach x {56.72 78.5 83.0} {
    via 2 $x 54.8
}
via 2 78.5 42.6
vertical metal3 78.5 42.6 54.8
stack 83.0 46.8 1 2
vertical metal3 83.0 46.8 67.6

# ib1 and vb up to the top edge
via 2 76.2 45.7
vertical metal3 76.2 45.7 67.6
stack 80.65 47.8 1 2
vertical metal3 80.65 47.8 67.6

# ports in the schematic's order
pin vdda 1 metal2 2.0 66.1 4.0 67.6
pin vssa 2 metal2 2.0 38.8 4.0 40.6
pin vin 3 metal3 162.6 66.8 163.4 67.6
pin on 4 metal3 60.5 66.8 60.9 67.6
pin slow 5 metal3 58.0 66.8 58.4 67.6
pin ib1 6 metal3 76.0 66.8 76.4 67.6
pin ib2 7 metal3 82.8 66.8 83.2 67.6
pin vb 8 metal3 80.45 66.8 80.85 67.6
pin force 9 metal4 52.3 66.6 53.3 67.6
pin sense 10 metal4 53.9 66.6 54.9 67.6

select top cell
gds write fvf.gds
quit -noprompt
