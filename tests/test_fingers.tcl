# merging parallel fingers of an extracted netlist

source [file join $root scripts fingers.tcl]

# Instance line of a merged netlist, by name
proc finger_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no instance $name"
}

proc finger_value {line key} {
    regexp "(^| )$key=(\\S+)" $line -> {} value
    return $value
}

set finger_netlist {* test cell
.subckt cell vdd vss in out
X1 out in vss vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=10 ps=20 w=5 l=0.15
X2 vss in out vss sky130_fd_pr__nfet_01v8 ad=7 as=4 pd=70 ps=40 w=5 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=3 as=3 pd=30 ps=30 w=2
+ l=0.15
C1 out vss 1e-15
.ends cell}

check fingers_merge_keeps_totals {
    set merged [fingers::merge $finger_netlist]
    set line [finger_line $merged X1]
    expect {[lrange $line 1 4] eq {out in vss vss}} "terminals of the first finger: $line"
    expect {[finger_value $line m] == 2} "two fingers: $line"
    # The flipped finger's source side is the group's drain side.
    expect {[finger_value $line ad] == 2.5 && [finger_value $line as] == 4.5} "areas per side: $line"
    expect {[finger_value $line pd] == 25 && [finger_value $line ps] == 45} "perimeters per side: $line"
    expect {[string first X2 $merged] < 0} "second finger merged away"
    expect {[finger_value [finger_line $merged X3] m] == 1} "lone pfet kept"
    expect {[string first "C1 out vss 1e-15" $merged] > 0} "capacitor kept"
    expect {[string first "+" $merged] < 0} "continuation joined"
}

check fingers_take_schematic_names {
    set schematic {XMN vss in out vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1}
    set merged [fingers::merge $finger_netlist [fingers::schematic $schematic]]
    set line [finger_line $merged XMN]
    # The schematic's drain is vss, so the sides swap with it.
    expect {[lrange $line 1 4] eq {vss in out vss}} "schematic drain side: $line"
    expect {[finger_value $line ad] == 4.5 && [finger_value $line as] == 2.5} "areas follow the drain: $line"
    expect {[finger_line $merged XMP] ne ""} "pfet named"
}

check fingers_skip_unsure_names {
    # a finger count that differs, and two schematic devices that look alike
    set schematic {XMN vss in out vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 m=1
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMP2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1}
    set merged [fingers::merge $finger_netlist [fingers::schematic $schematic]]
    expect {[finger_line $merged X1] ne ""} "nfet keeps its extracted name"
    expect {[finger_line $merged X3] ne ""} "pfet keeps its extracted name"
}

check fingers_reject_bad_netlists {
    expect_error {fingers::merge [string map {".ends cell" ""} $finger_netlist]} "*not one subcircuit*"
    expect_error {fingers::merge [string map {" w=5 l=0.15" " l=0.15"} $finger_netlist]} "*has no w*"
    expect_error {fingers::merge [string map {ad=7 ad=x} $finger_netlist]} "*ad of X2*"
    expect_error {fingers::merge [string map {"ad=1 " "ad=1 junk "} $finger_netlist]} "*not a parameter*"
}
