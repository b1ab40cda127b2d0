set gds_out [file normalize build/layout/vco_core.gds]
file mkdir build/layout/cells
cd build/layout/cells
foreach stale [glob -nocomplain *.mag] { file delete $stale }
load vco_core
drc off
snap internal

# DRAWING
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cuts are painted last: Magic turns a cut back into plain metal where a wire is
# painted over it later.
set cuts {}

proc via {level x y} {
    global cuts
    set x [grid $x]
    set y [grid $y]
    switch $level {
        1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            lappend cuts [list via1 $x $y 0.26]
        }
        2 { square metal2 $x $y 0.4; square metal3 $x $y 0.4; lappend cuts [list via2 $x $y 0.4] }
        3 { square metal3 $x $y 0.4; square metal4 $x $y 0.4; lappend cuts [list via3 $x $y 0.4] }
    }
}

proc tag {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# GENERATED DEVICES
# Each generated cell is written out once and its shapes read back, so the wiring
# follows the kit's generator exactly.
array set shapes {}

proc cellshapes {def} {
    global shapes
    if {![info exists shapes($def)]} {
        writeall force $def
        set file [open $def.mag]
        set layer ""
        set found [dict create]
        while {[gets $file line] >= 0} {
            if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                dict lappend found $layer [list $a $b $c $d]
            }
            if {[regexp {^string FIXED_BBOX (.*)$} $line -> frame]} { dict set found FRAME $frame }
        }
        close $file
        if {![dict exists $found FRAME]} {
            # No fixed frame: the cell is placed by its bounding box.
            set all {}
            dict for {layer rects} $found { if {$layer ne "checkpaint"} { lappend all {*}$rects } }
            dict set found FRAME [lrange [extent $all] 0 1]
        }
        set shapes($def) $found
    }
    return $shapes($def)
}

# Places a device with the lower left of its frame at x, y and returns its shapes
# in microns on the top cell.
proc place {name type x y params} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$type $name {*}$params
    set found [cellshapes [instance list celldef $name]]
    lassign [dict get $found FRAME] fx fy
    set origin_x [expr {[grid $x] - $fx / 200.0}]
    set origin_y [expr {[grid $y] - $fy / 200.0}]
    set placed [dict create]
    dict for {layer rects} $found {
        if {$layer eq "FRAME"} { continue }
        foreach r $rects {
            lassign $r a b c d
            dict lappend placed $layer [list [expr {$a / 200.0 + $origin_x}] [expr {$b / 200.0 + $origin_y}] \
                [expr {$c / 200.0 + $origin_x}] [expr {$d / 200.0 + $origin_y}]]
        }
    }
    return $placed
}

proc unplace {name} {
    select cell $name
    delete
    select clear
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc centre_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# MOS DEVICE
# Gates on metal 1, joined at the right of the guard ring and brought up to a via
# stack above it. Drains and sources on metal 2 bars across the fingers: sources
# reach out to the left, drains to the right. The guard ring's bottom side is tied
# down to the row's rail.
proc mos {name type w l nf x y rail {align_right ""}} {
    set params [list w $w l $l nf $nf viagb 100]
    set shape [place $name sky130_fd_pr__$type $x $y $params]
    if {$align_right ne ""} {
        set ring [extent [dict get $shape [expr {[string match n* $type] ? "psubdiffcont" : "nsubdiffcont"}]]]
        set shift [expr {$align_right - [lindex $ring 2]}]
        unplace $name
        set shape [place $name sky130_fd_pr__$type [expr {$x + $shift}] $y $params]
    }
    if {[string match n* $type]} {
        set contacts [dict get $shape ndiffc]
        set ring [extent [dict get $shape psubdiffcont]]
    } else {
        set contacts [dict get $shape pdiffc]
        set ring [extent [dict get $shape nsubdiffcont]]
    }
    lassign $ring ring_left ring_bottom ring_right ring_top
    set stripes [lsort -real -index 0 $contacts]
    set first [lindex $stripes 0]
    set height [expr {[lindex $first 3] - [lindex $first 1]}]
    set middle [centre_y $first]
    if {$height >= 0.78} {
        set offset [expr {max($height / 4.0, 0.235)}]
        set y_drain [expr {$middle + $offset}]
        set y_source [expr {$middle - $offset}]
    } else {
        if {$nf > 1} { error "$name: fingers too short for two bars" }
        set y_drain $middle
        set y_source $middle
    }

    # SOURCES AND DRAINS
    set source_right -1e9
    set drain_left 1e9
    set index 0
    foreach stripe $stripes {
        set sx [centre_x $stripe]
        if {$index % 2 == 0} {
            via 1 $sx $y_source
            set source_right [expr {max($source_right, $sx)}]
        } else {
            via 1 $sx $y_drain
            set drain_left [expr {min($drain_left, $sx)}]
        }
        incr index
    }
    set source_x [expr {$ring_left - 0.65}]
    set drain_x [expr {$ring_right + 1.25}]
    hwire metal2 [expr {$source_x - 0.16}] [expr {$source_right + 0.13}] $y_source 0.32
    hwire metal2 [expr {$drain_left - 0.13}] [expr {$drain_x + 0.16}] $y_drain 0.32

    # GATE
    set gate_x [expr {$ring_right + 0.4}]
    set lowest 1e9
    foreach side {top bottom} {
        set pads {}
        foreach pad [dict get $shape polycont] {
            set above [expr {[centre_y $pad] > $middle}]
            if {($side eq "top") == $above} { lappend pads $pad }
        }
        if {[llength $pads] == 0} { continue }
        lassign [extent $pads] px1 py1 px2 py2
        rect metal1 [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$gate_x + 0.15}] [expr {$py2 + 0.03}]
        set lowest [expr {min($lowest, $py1 - 0.03)}]
    }
    set gate_y [expr {$ring_top + 0.95}]
    rect metal1 [expr {$gate_x - 0.15}] $lowest [expr {$gate_x + 0.15}] [expr {$ring_top + 0.45}]
    via 1 $gate_x [expr {$ring_top + 0.45}]
    vwire metal2 $gate_x [expr {$ring_top + 0.45}] $gate_y 0.32
    via 2 $gate_x $gate_y

    # BODY
    rect metal1 [expr {$ring_left + 0.2}] $rail [expr {$ring_right - 0.2}] [expr {$ring_bottom + 0.1}]

    return [dict create s [list $source_x $y_source] d [list $drain_x $y_drain] g [list $gate_x $gate_y] \
        top [expr {$gate_y + 0.2}] left [expr {$ring_left - 0.9}] right [expr {$ring_right + 1.5}] ring $ring]
}

# VARACTOR
# Gates (the stage node) on a metal 1 bar along the top pads, brought out to the
# right; the wells on a metal 2 bar out to the left. The generator's guard ring is
# left out and one n-well is drawn over all fingers, because the kit's Magic rules
# want 0.15 um of well around the gate poly (varac.5), which the generated wells
# and ring leave no room for.
proc varactor {name nf x y} {
    set shape [place $name sky130_fd_pr__cap_var_lvt $x $y [list w 5 l 0.18 nf $nf guard 0]]
    lassign [extent [dict get $shape nwell]] ring_left ring_bottom ring_right ring_top
    lassign [extent [dict get $shape poly]] px1 py1 px2 py2
    rect nwell $ring_left [expr {$py1 - 0.2}] $ring_right [expr {$py2 + 0.2}]
    set fingers [lsort -real -index 0 [dict get $shape varactor]]
    set middle [centre_y [lindex $fingers 0]]

    # One cut a finger, on its left well contact.
    set contacts [lsort -real -index 0 [dict get $shape nsubdiffcont]]
    set last 0
    foreach finger $fingers {
        foreach contact $contacts {
            if {[centre_x $contact] < [centre_x $finger]} { set left [centre_x $contact] }
        }
        via 1 $left $middle
        set last $left
    }
    set well_x [expr {$ring_left - 0.65}]
    hwire metal2 [expr {$well_x - 0.16}] [expr {$last + 0.13}] $middle 0.32

    set pads {}
    set lower {}
    foreach pad [dict get $shape polycont] {
        if {[centre_y $pad] > $middle} { lappend pads $pad } else { lappend lower $pad }
    }
    # The lower pads stay apart, each stretched away from the wells for its area,
    # so that no bar couples the stage node to vint along the fingers.
    foreach pad $lower {
        lassign $pad px1 py1 px2 py2
        rect metal1 [expr {$px1 - 0.06}] [expr {$py1 - 0.25}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]
    }
    lassign [extent $pads] px1 py1 px2 py2
    set gate_x [expr {$ring_right + 0.4}]
    rect metal1 [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$gate_x + 0.15}] [expr {$py2 + 0.03}]
    set pad_y [centre_y [list 0 $py1 0 $py2]]
    via 1 $gate_x $pad_y
    set gate_y [expr {$ring_top + 0.7}]
    vwire metal2 $gate_x $pad_y $gate_y 0.32
    via 2 $gate_x $gate_y

    return [dict create w [list $well_x $middle] g [list $gate_x $gate_y] top [expr {$gate_y + 0.2}] \
        right [expr {$ring_right + 1.0}]]
}

# BANK BIT
# A MIM array whose columns bring both plates to the array's edges on metal 4. The
# top plates are carried up to the stage's top bar, the bottom plates down to a bar
# of their own under the bit.
proc mimbit {name nx ny x y} {
    set shape [place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w 2 l 2 nx $nx ny $ny]]
    set columns {}
    foreach unit [dict get $shape mimcapcontact] {
        set cx [grid [centre_x $unit]]
        if {[lsearch -exact $columns $cx] < 0} { lappend columns $cx }
    }
    set columns [lsort -real $columns]
    set strips {}
    foreach cut [dict get $shape via3] {
        lappend strips [list [lindex $cut 0] [lindex $cut 2]]
    }
    lassign [extent [dict get $shape metal4]] mx1 bottom mx2 top
    set plate_top [centre_y [lindex [lsort -real -index 1 [dict get $shape mimcapcontact]] end]]
    return [dict create columns $columns strips $strips top $top bottom $bottom plate_top $plate_top \
        x $x y $y nx $nx ny $ny]
}

# RESISTOR
proc resistor {name l x y} {
    set shape [place $name sky130_fd_pr__res_high_po_0p35 $x $y [list w 0.35 l $l]]
    set ends [lsort -real -index 1 [dict get $shape metal1]]
    set low [extent [lrange $ends 0 3]]
    set high [extent [lrange $ends end-3 end]]
    return [dict create low [list [centre_x $low] [expr {[lindex $low 1] + 0.3}]] \
        high [list [centre_x $high] [expr {[lindex $high 3] - 0.3}]] \
        right [expr {[lindex [extent [dict get $shape psubdiffcont]] 2] + 0.3}]]
}

# ROUTING
# Every net runs on metal 2 tracks in the channels between the rows, reached by
# metal 3 risers from the devices' access points. Tracks are drawn at the end over
# the span of their connections.
array set taps {}

proc want {channel net x} {
    global taps
    lappend taps($channel,$net) $x
}

proc riser {point channel net} {
    global track_y
    lassign $point x y
    set ty $track_y($channel,[lindex [split $net :] 0])
    via 2 $x $y
    vwire metal3 $x $y $ty 0.3
    via 2 $x $ty
    want $channel $net $x
}

proc tie {point rail} {
    lassign $point x y
    via 1 $x $y
    vwire metal1 $x $rail $y 0.32
}

proc jog {x1 x2 y} {
    hwire metal2 $x1 $x2 $y 0.3
    via 2 $x1 $y
}

proc channel {name base nets} {
    global track_y
    set index 0
    foreach net $nets {
        set track_y($name,$net) [expr {$base + 0.5 + 0.8 * $index}]
        incr index
    }
    return [expr {$base + 0.8 * $index + 0.5}]
}

proc rail {name y x1 x2} {
    hwire metal1 $x1 $x2 [expr {$y + 0.3}] 0.6
    return [expr {$y + 0.6}]
}

# FLOORPLAN
set pitch 78.0              ;# stage pitch
set end_x [expr {3 * $pitch}]
set core_left -2.0
set stage_in {ph3 ph1 ph2}
set stage_out {ph1 ph2 ph3}
# Spines join a stage's nets between the channels, at the stage's left edge.
set spine_x {ph_in 0.6 ph_out 1.4 gy 2.2 sink 3.0 en 3.8}
set start_x 5.2             ;# first device frame in a stage
set gap 2.8                 ;# between guard rings, room for the access risers
set bank_x 5.0              ;# bank's left edge within a stage

# N ROW
set rail_a 0.0
set rail_a_top [rail vss $rail_a $core_left [expr {$end_x + 40}]]
set row_y [expr {$rail_a_top + 0.4}]
set high $row_y
set nrow {}
for {set s 0} {$s < 3} {incr s} {
    set x0 [expr {$s * $pitch}]
    set cursor [expr {$x0 + $start_x}]
    if {$s < 2} {
        set devices [list xmn nfet_01v8 4.48 0.15 2]
    } else {
        set devices [list xmna nfet_01v8 4.48 0.15 4 xmnb nfet_01v8 4.48 0.15 4]
    }
    lappend devices xmg1 nfet_01v8 2.34 0.15 2 xmi2 nfet_01v8 8.32 2 5
    foreach {name type w l nf} $devices {
        set d [mos s${s}_$name $type $w $l $nf $cursor $row_y $rail_a]
        dict set nrow $s $name $d
        set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
        set high [expr {max($high, [dict get $d top])}]
    }
}

# End block: band drivers, tap inverter and bias devices.
set cursor [expr {$end_x + $start_x}]
set endn {}
for {set k 0} {$k < 6} {incr k} {
    set d [mos bn$k nfet_01v8 0.42 0.15 1 $cursor $row_y $rail_a]
    dict set endn bn$k $d
    set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
}
foreach {name w l nf} {tn 2 0.15 1 dn 2 2 2 ln 2 2 2 cn 5 5 1} {
    set d [mos $name nfet_01v8 $w $l $nf $cursor $row_y $rail_a]
    dict set endn $name $d
    set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
    set high [expr {max($high, [dict get $d top])}]
}
set end_n_right $cursor

# C1
# Ring nodes cross between stages on the upper channel only; on the lower one each
# stage keeps its own short pieces. Static nets sit between the ring nodes' tracks to
# keep the phases from coupling.
set c1_nets {ph1 nbias ph2 pdio ph3 en gy mid sink}
set c1_top [channel c1 [expr {$high + 0.2}] $c1_nets]

for {set s 0} {$s < 3} {incr s} {
    set in [lindex $stage_in $s]
    set out [lindex $stage_out $s]
    set n [dict get $nrow $s]
    if {$s < 2} {
        riser [dict get $n xmn d] c1 $out:$s
        riser [dict get $n xmn g] c1 $in:$s
        tie [dict get $n xmn s] $rail_a_top
    } else {
        riser [dict get $n xmna d] c1 $out:$s
        riser [dict get $n xmna g] c1 $in:$s
        riser [dict get $n xmna s] c1 mid:$s
        riser [dict get $n xmnb d] c1 mid:$s
        riser [dict get $n xmnb g] c1 en
        tie [dict get $n xmnb s] $rail_a_top
    }
    riser [dict get $n xmg1 d] c1 gy:$s
    riser [dict get $n xmg1 g] c1 $out:$s
    tie [dict get $n xmg1 s] $rail_a_top
    riser [dict get $n xmi2 d] c1 sink:$s
    riser [dict get $n xmi2 g] c1 nbias
    tie [dict get $n xmi2 s] $rail_a_top
}
for {set k 0} {$k < 6} {incr k} { tie [dict get $endn bn$k s] $rail_a_top }
tie [dict get $endn tn s] $rail_a_top
tie [dict get $endn dn s] $rail_a_top
tie [dict get $endn ln s] $rail_a_top
tie [dict get $endn cn s] $rail_a_top
tie [dict get $endn cn d] $rail_a_top
riser [dict get $endn ln g] c1 nbias
riser [dict get $endn cn g] c1 nbias
riser [dict get $endn ln d] c1 pdio

# V ROW
set rail_b [expr {$c1_top + 0.2}]
set rail_b_top [rail vss $rail_b $core_left [expr {$end_x - 1.0}]]
set row_y [expr {$rail_b_top + 0.4}]
set high $row_y
set vrow {}
for {set s 0} {$s < 3} {incr s} {
    set x0 [expr {$s * $pitch}]
    set vi [varactor s${s}_xvi 18 [expr {$x0 + $start_x}] $row_y]
    set vp [varactor s${s}_xvp 6 [expr {[dict get $vi right] + $gap}] $row_y]
    dict set vrow $s [dict create vi $vi vp $vp]
    set high [expr {max($high, [dict get $vi top])}]
}

# C2
set c2_top [channel c2 [expr {$high + 0.2}] {vint vprop out}]
for {set s 0} {$s < 3} {incr s} {
    set v [dict get $vrow $s]
    riser [dict get $v vi w] c2 vint
    riser [dict get $v vp w] c2 vprop
    riser [dict get $v vi g] c2 out:$s
    riser [dict get $v vp g] c2 out:$s
}

# P ROW
set rail_p [expr {$c2_top + 0.2}]
set rail_p_top [rail vdd $rail_p $core_left [expr {$end_x + 40}]]
set row_y [expr {$rail_p_top + 0.4}]
set high $row_y

# The bank is placed first, so that each band switch lands under its own bit.
set bits {5 4 8 4 2 8 3 1 8 2 1 4 1 1 2 0 1 1}
set banks {}
for {set s 0} {$s < 3} {incr s} {
    set x0 [expr {$s * $pitch + $bank_x}]
    set bank {}
    set next_column [expr {$x0 + 2.0}]
    foreach {bit nx ny} $bits {
        set b [mimbit s${s}_c$bit $nx $ny $x0 100.0]
        set shift [expr {$next_column - [lindex [dict get $b columns] 0]}]
        unplace s${s}_c$bit
        set b [mimbit s${s}_c$bit $nx $ny [expr {$x0 + $shift}] 100.0]
        set next_column [expr {[lindex [dict get $b columns] end] + 5.06}]
        dict set bank $bit $b
    }
    dict set banks $s $bank
}

set prow {}
for {set s 0} {$s < 3} {incr s} {
    set x0 [expr {$s * $pitch}]
    set cursor [expr {$x0 + $start_x}]
    # Each switch's drain riser must land on its bit's bar, so the switches are spread
    # under the bank and the other devices fill the room between them.
    set devices {xms5 pfet_01v8 4 0.15 8 xmi1 pfet_01v8 10.4 1 6 xms4 pfet_01v8 4 0.15 4
        xms3 pfet_01v8 4 0.15 2 xms2 pfet_01v8 4 0.15 1 xms1 pfet_01v8 2 0.15 1 xms0 pfet_01v8 1 0.15 1
        xmp pfet_01v8 4.48 0.15 4 xmg2 pfet_01v8 4.68 0.15 2}
    if {$s == 2} { lappend devices xmpb pfet_01v8 2 0.15 2 }
    foreach {name type w l nf} $devices {
        set x $cursor
        if {[string match xms* $name]} {
            set b [dict get $banks $s [string index $name end]]
            set bar_left [expr {[lindex [dict get $b columns] 0] - 1.86}]
            set shape [place s${s}_$name sky130_fd_pr__$type $x $row_y [list w $w l $l nf $nf viagb 100]]
            set drain_x [expr {[lindex [extent [dict get $shape nsubdiffcont]] 2] + 1.25}]
            unplace s${s}_$name
            set x [expr {max($x, $x + $bar_left + 0.4 - $drain_x)}]
        }
        set d [mos s${s}_$name $type $w $l $nf $x $row_y $rail_p]
        dict set prow $s $name $d
        set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
        set high [expr {max($high, [dict get $d top])}]
    }
    if {$cursor > $x0 + $pitch - 0.5} { error "stage $s is wider than its pitch: $cursor" }
}

# End block P devices, each under its N partner where they share nets.
set endp {}
for {set k 0} {$k < 6} {incr k} {
    set n [dict get $endn bn$k]
    set right [lindex [dict get $n ring] 2]
    set d [mos bp$k pfet_01v8 0.84 0.15 1 [lindex [dict get $n ring] 0] $row_y $rail_p $right]
    dict set endp bp$k $d
    set high [expr {max($high, [dict get $d top])}]
}
set n [dict get $endn tn]
set d [mos tp pfet_01v8 4 0.15 1 [lindex [dict get $n ring] 0] $row_y $rail_p [lindex [dict get $n ring] 2]]
dict set endp tp $d
set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
set cursor [expr {max($cursor, $end_n_right)}]
foreach {name w l nf} {dp 3 1 2 cp 8 8 1} {
    set d [mos $name pfet_01v8 $w $l $nf $cursor $row_y $rail_p]
    dict set endp $name $d
    set cursor [expr {[lindex [dict get $d ring] 2] + $gap}]
    set high [expr {max($high, [dict get $d top])}]
}
set end_right $cursor

# C3
set c3_nets {sw0 ph1 sw1 sw2 ph2 sw3 sw4 ph3 sw5 pbias gy en sink pdio}
set c3_top [channel c3 [expr {$high + 0.2}] $c3_nets]

for {set s 0} {$s < 3} {incr s} {
    set in [lindex $stage_in $s]
    set out [lindex $stage_out $s]
    set p [dict get $prow $s]
    if {$s < 2} {
        riser [dict get $p xmp d] c3 $out
        riser [dict get $p xmp g] c3 $in
        tie [dict get $p xmp s] $rail_p_top
    } else {
        riser [dict get $p xmp d] c3 $out
        riser [dict get $p xmp g] c3 $in
        tie [dict get $p xmp s] $rail_p_top
        riser [dict get $p xmpb d] c3 $out
        riser [dict get $p xmpb g] c3 en
        tie [dict get $p xmpb s] $rail_p_top
    }
    riser [dict get $p xmg2 s] c3 $out
    riser [dict get $p xmg2 g] c3 gy:$s
    riser [dict get $p xmg2 d] c3 sink:$s
    riser [dict get $p xmi1 d] c3 gy:$s
    riser [dict get $p xmi1 g] c3 pbias
    tie [dict get $p xmi1 s] $rail_p_top
    for {set bit 0} {$bit < 6} {incr bit} {
        riser [dict get $p xms$bit g] c3 sw$bit
        tie [dict get $p xms$bit s] $rail_p_top
    }
}

# BANKS
set bank_bottom [expr {$c3_top + 2.4}]
set bank_top -1e9
for {set s 0} {$s < 3} {incr s} {
    set placed {}
    dict for {bit b} [dict get $banks $s] {
        set y [expr {[dict get $b y] + $bank_bottom - [dict get $b bottom]}]
        unplace s${s}_c$bit
        set b [mimbit s${s}_c$bit [dict get $b nx] [dict get $b ny] [dict get $b x] $y]
        dict set placed $bit $b
        set bank_top [expr {max($bank_top, [dict get $b top])}]
    }
    dict set banks $s $placed
}
set top_bar [expr {$bank_top + 0.6}]

for {set s 0} {$s < 3} {incr s} {
    set x_out [expr {$s * $pitch + [dict get $spine_x ph_out]}]
    set right -1e9
    dict for {bit b} [dict get $banks $s] {
        set bottom [dict get $b bottom]
        set columns [dict get $b columns]
        foreach cx $columns {
            rect metal4 [expr {$cx - 0.26}] [dict get $b plate_top] [expr {$cx + 0.26}] [expr {$top_bar + 0.8}]
            set right [expr {max($right, $cx + 0.26)}]
        }
        set strip_right -1e9
        foreach strip [dict get $b strips] {
            lassign $strip sx1 sx2
            rect metal4 [expr {$sx1 - 0.1}] [expr {$bottom - 2.2}] [expr {$sx2 + 0.1}] $bottom
            set strip_right [expr {max($strip_right, $sx2 + 0.1)}]
        }
        set bar_left [expr {[lindex $columns 0] - 1.86}]
        rect metal4 $bar_left [expr {$bottom - 2.2}] $strip_right [expr {$bottom - 1.4}]

        # Switch drain up to the bit's bar.
        lassign [dict get $prow $s xms$bit d] dx dy
        if {$dx < $bar_left + 0.2 || $dx > $strip_right - 0.2} { error "stage $s bit $bit switch misses its bar: $dx $bar_left $strip_right $columns" }
        via 2 $dx $dy
        vwire metal3 $dx $dy [expr {$bottom - 1.8}] 0.3
        via 3 $dx [expr {$bottom - 1.8}]
    }
    rect metal4 [expr {$x_out - 0.2}] $top_bar $right [expr {$top_bar + 0.8}]
}

# SPINES
for {set s 0} {$s < 3} {incr s} {
    set x0 [expr {$s * $pitch}]
    set nets [list ph_in [lindex $stage_in $s] ph_out [lindex $stage_out $s] gy gy:$s sink sink:$s]
    if {$s == 2} { lappend nets en en }
    foreach {role net} $nets {
        set x [expr {$x0 + [dict get $spine_x $role]}]
        set base [lindex [split $net :] 0]
        set y1 $track_y(c1,$base)
        set y2 $track_y(c3,$base)
        via 2 $x $y1
        via 2 $x $y2
        vwire metal3 $x $y1 $y2 0.3
        if {[string match ph* $net]} { want c1 $net:$s $x } else { want c1 $net $x }
        want c3 $net $x
        if {$role eq "ph_out"} {
            via 2 $x $track_y(c2,out)
            want c2 out:$s $x
            set y3 [expr {$c3_top + 0.4}]
            vwire metal3 $x $y2 $y3 0.3
            via 3 $x $y3
            vwire metal4 $x $y3 [expr {$top_bar + 0.8}] 0.4
        }
    }
}

# END BLOCK WIRING
set core_top [expr {$top_bar + 1.2}]
set columns_top {}
for {set k 0} {$k < 6} {incr k} {
    set n [dict get $endn bn$k]
    set p [dict get $endp bp$k]
    lassign [dict get $n g] gx gy
    vwire metal3 $gx $gy $core_top 0.3
    dict set columns_top band$k $gx
    lassign [dict get $n d] dx dy
    via 2 $dx $dy
    via 2 {*}[dict get $p d]
    vwire metal3 $dx $dy $track_y(c3,sw$k) 0.3
    via 2 $dx $track_y(c3,sw$k)
    want c3 sw$k $dx
    tie [dict get $p s] $rail_p_top
}

# Tap inverter
set n [dict get $endn tn]
set p [dict get $endp tp]
lassign [dict get $n g] gx gy
vwire metal3 $gx $gy $track_y(c3,ph2) 0.3
via 2 $gx $track_y(c3,ph2)
want c3 ph2 $gx
lassign [dict get $n d] dx dy
via 2 $dx $dy
via 2 {*}[dict get $p d]
vwire metal3 $dx $dy $core_top 0.3
dict set columns_top vco $dx
tie [dict get $p s] $rail_p_top

# Bias mirrors
set n [dict get $endn dn]
lassign [dict get $n d] iai_x dy
via 2 $iai_x $dy
vwire metal3 $iai_x $dy $core_top 0.3
lassign [dict get $n g] gx gy
jog $iai_x $gx $gy
vwire metal3 $gx $gy [expr {$gy + 0.8}] 0.3
dict set columns_top iai $iai_x

set p [dict get $endp dp]
riser [dict get $p d] c3 pdio
riser [dict get $p g] c3 pdio
tie [dict get $p s] $rail_p_top
set p [dict get $endp cp]
riser [dict get $p g] c3 pbias
tie [dict get $p s] $rail_p_top
tie [dict get $p d] $rail_p_top

set pdio_x [expr {$end_right + 0.4}]
via 2 $pdio_x $track_y(c1,pdio)
via 2 $pdio_x $track_y(c3,pdio)
vwire metal3 $pdio_x $track_y(c1,pdio) $track_y(c3,pdio) 0.3
want c1 pdio $pdio_x
want c3 pdio $pdio_x

# Filter resistors, one end each on the bias nets and the other on the mirror gates.
proc lift {point dy} {
    lassign $point x y
    via 1 $x $y
    set y2 [expr {$y + $dy}]
    vwire metal2 $x $y $y2 0.32
    return [list $x $y2]
}
set res_y [expr {$rail_a_top + 0.6}]
set rn [resistor xrn 75 [expr {$end_right + 1.6}] $res_y]
set rp [resistor xrp 75 [expr {[dict get $rn right] + 1.0}] $res_y]
riser [lift [dict get $rn low] 0.5] c1 nbias
riser [lift [dict get $rp low] 0.5] c1 pdio
riser [lift [dict get $rp high] -0.5] c3 pbias
set top_end [lift [dict get $rn high] -0.5]
jog $iai_x [lindex $top_end 0] [lindex $top_end 1]
set core_top [expr {max($core_top, [lindex [dict get $rn high] 1] + 1.0)}]
set core_right [expr {[dict get $rp right] + 0.5}]

# RAILS
rail vss $rail_a $core_left $core_right
rail vss $rail_b $core_left [expr {$end_x - 1.0}]
rail vdd $rail_p $core_left $core_right
vwire metal1 [expr {$core_left + 0.5}] $rail_a [expr {$rail_b + 0.6}] 0.6

# TRACKS
foreach key [array names taps] {
    lassign [split $key ,] channel net
    set base [lindex [split $net :] 0]
    set xs [lsort -real $taps($key)]
    hwire metal2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track_y($channel,$base) 0.3
}

# PORTS
tag vss metal1 [expr {$core_left + 0.3}] [expr {$rail_a + 0.3}]
tag vdd metal1 [expr {$core_left + 0.3}] [expr {$rail_p + 0.3}]
foreach {name channel net} {ph1 c3 ph1 ph2 c3 ph2 ph3 c3 ph3 en_vco c1 en vint c2 vint vprop c2 vprop} {
    set xs [lsort -real $taps($channel,$net)]
    tag $name metal2 [lindex $xs 0] $track_y($channel,$net)
}
dict for {name x} $columns_top {
    vwire metal3 $x [expr {$core_top - 1.0}] $core_top 0.3
    tag $name metal3 $x [expr {$core_top - 0.2}]
}

# CUTS
foreach cut $cuts { square {*}$cut }

# OUTPUT
select top cell
puts "vco_core bbox [box values]"
gds write $gds_out
quit -noprompt
