# SMALL DEVICES
# Every device of ip/bvp_output_stage.sp outside the legs, sized as in the schematic (w is the total width).
# The bulk picks the band (VSS pull-down, nw dynamic well, VDD pull-up well) and the placement the row on
# either side of that band's channel, or the bottom row under the lower one. Each row fills left to right in
# table order. The PMOS devices with their bulk on return_well share a well of their own at the right end of the
# pull-down band's upper row; the first of them has its drain on return_well, which taps the well.
set devices {
    {xlift          pfet_01v8_lvt  10    1     2   trk         VDD         PAD         nw   upper}
    {xnw_pad        pfet_01v8_lvt  40    1     8   nw          VDD         PAD         nw   upper}
    {xnw_trk        pfet_01v8      80    0.18  16  nw          trk         VDD         nw   upper}
    {xnw_vdd        pfet_01v8_lvt  12    1     2   nw          PAD         VDD         nw   upper}
    {xreturn_pad    pfet_01v8      8     0.35  2   trk         PAD         trk_return  nw   upper}
    {xdetect        pfet_01v8_lvt  2     0.35  1   detect      VDD         PAD         nw   lower}
    {xsense         pfet_01v8_lvt  2     1     1   sense       VDD         PAD         nw   lower}
    {xsense_fast    pfet_01v8      1     0.18  1   sense       VDD         PAD         nw   lower}
    {xnw_follow     pfet_01v8      4     0.35  2   nw          follow      PAD         nw   lower}
    {xfollow        pfet_01v8      0.42  2     1   follow      follow      PAD         nw   lower}
    {xfollow_up     pfet_01v8_lvt  0.5   1     1   follow      PAD         VDD         nw   lower}
    {xtrk_pull_top  nfet_01v8      100   0.18  20  trk         VDD         trk_pull    VSS  upper}
    {xtrk_pull_bot  nfet_01v8      100   0.15  20  trk_pull    trk_hold    VSS         VSS  upper}
    {xwell_vdd      pfet_01v8      2     0.5   1   return_well trk         VDD         return_well upper}
    {xwell_sense    pfet_01v8      1     0.5   1   VDD         sense       return_well return_well upper}
    {xwell_trk      pfet_01v8      2     0.15  1   return_well VDD         trk         return_well upper}
    {xreturn_lift   pfet_01v8      4     0.35  1   trk         trk         trk_return  return_well upper}
    {xreturn_band   pfet_01v8      4     0.18  1   trk_return  sense       trk         return_well upper}
    {xfollow_top    nfet_01v8      0.42  0.5   1   follow      VDD         follow_load VSS  lower}
    {xbias_n        nfet_01v8      2     0.5   1   bias        bias        VSS         VSS  lower}
    {xdetect_top    nfet_01v8      0.42  2     1   detect      VDD         detect_load VSS  lower}
    {xdetect_bot    nfet_01v8      0.42  0.15  1   detect_load TXEN        VSS         VSS  lower}
    {xblock         nfet_01v8_lvt  0.42  0.5   1   detect      VDD         detect_low  VSS  lower}
    {xclear_n       nfet_01v8      0.84  0.15  1   clear       detect_low  VSS         VSS  lower}
    {xhold_na       nfet_01v8      0.84  0.15  1   trk_hold_b  TXEN        hold_stack  VSS  lower}
    {xhold_nb       nfet_01v8      0.84  0.15  1   hold_stack  clear       VSS         VSS  lower}
    {xhold_n        nfet_01v8      2     0.15  1   trk_hold    trk_hold_b  VSS         VSS  lower}
    {xsense_top     nfet_01v8      1     0.25  1   sense       VDD         sense_load  VSS  bottom}
    {xsense_sink    nfet_01v8      0.42  16    1   sense_load  bias        VSS         VSS  bottom}
    {xfollow_sink   nfet_01v8      0.42  16    1   follow_load bias        VSS         VSS  bottom}
    {xsense_clear   nfet_01v8      1     0.15  1   sense_load  trk_hold    VSS         VSS  bottom}
    {xreceive_set   pfet_01v8      0.84  0.15  1   detect_low  TXEN        VDD         VDD  lower}
    {xkeep          pfet_01v8      0.42  2     1   detect_low  clear       VDD         VDD  lower}
    {xdetect_cap    pfet_01v8      8     1     2   VDD         detect_low  VDD         VDD  lower}
    {xclear_p       pfet_01v8      1.5   0.15  1   clear       detect_low  VDD         VDD  lower}
    {xhold_pa       pfet_01v8      0.84  0.15  1   trk_hold_b  TXEN        VDD         VDD  lower}
    {xhold_pb       pfet_01v8      0.84  0.15  1   trk_hold_b  clear       VDD         VDD  lower}
    {xhold_p        pfet_01v8      4     0.15  1   trk_hold    trk_hold_b  VDD         VDD  lower}
    {xreturn_rx     pfet_01v8      16    0.15  4   trk_return  trk_hold    VDD         VDD  lower}
    {xbias_p        pfet_01v8      0.42  16    1   bias        VSS         VDD         VDD  upper}
}

# LEGS
# Leg order along each row, left to right, with its finger count. The odd legs sit at the row ends so that
# neighbouring legs share a source diffusion, and a dummy finger closes each end.
set pulldown_legs {{0 29} {4 8} {3 4} {2 2} {1 1}}
set pullup_legs {{0 27} {4 8} {3 4} {2 2} {1 1}}
set pulldown_finger 1.5
set pullup_finger 6.5

# GEOMETRY HELPERS
# Coordinates are in um on Magic's 5 nm grid.
proc grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc mcon_at {x y} {
    square li $x $y 0.085
    square mcon $x $y 0.085
    square m1 $x $y 0.16
}

proc via1_at {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.165
}

proc via3_at {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.2
}

# Stack up to metal 3
proc stack_at {kind x y} {
    if {$kind eq "li"} { mcon_at $x $y }
    if {$kind in {li m1}} {
        via1_at $x $y
        square m1 $x $y 0.16
        square m2 $x $y 0.185
    }
    via2_at $x $y
}

# Generator geometry, measured from the kit's cells: strip and gate centres, gate contact offset.
proc finger_pitch {l} { return [expr {ceil((max($l, 0.185) + 0.29) * 100 - 1e-6) / 100.0}] }

proc device_shape {model w l nf} {
    set finger [expr {double($w) / $nf}]
    if {$nf == 1} {
        set offset [expr {$l / 2.0 + 0.145}]
        set strips [list [expr {-$offset}] $offset]
        set gates {0.0}
    } else {
        set pitch [finger_pitch $l]
        set strips {}
        set gates {}
        for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {($k - $nf / 2.0) * $pitch}] }
        for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}] }
    }
    set reach [expr {[string match nfet* $model] ? 0.275 : 0.32}]
    set pad [expr {max($l - 0.16, 0.17) + 0.16}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    return [dict create finger $finger strips $strips gates $gates reach $reach pad $pad alternate $alternate]
}

# Fingers contacted on one edge (1 top, -1 bottom)
proc contacted {shape side} {
    set result {}
    set index 0
    foreach gate [dict get $shape gates] {
        if {![dict get $shape alternate] || ($index % 2 == 1) == ($side == 1)} { lappend result $gate }
        incr index
    }
    return $result
}

proc make_device {model w l nf} {
    set finger [expr {double($w) / $nf}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model w $finger l $l nf $nf guard 0 viagate 0]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Gate contacts of one edge joined on local interconnect
proc gate_bar {shape cx cy side gates depth {left {}} {right {}}} {
    set half [expr {[dict get $shape pad] / 2.0}]
    set y0 [expr {$cy + $side * ([dict get $shape finger] / 2.0 + [dict get $shape reach] - 0.085)}]
    set y1 [expr {$y0 + $side * (0.17 + $depth)}]
    if {$left eq ""} { set left [expr {$cx + [lindex $gates 0] - $half}] }
    if {$right eq ""} { set right [expr {$cx + [lindex $gates end] + $half}] }
    rect li $left $y0 $right $y1
    return [list $y0 $y1]
}

# CHANNEL PINS
# A pin is a point that joins its net's track in the band's channel through a metal-3 stub, or, for a
# drop, through a metal-1 strap. Kinds: li, m1, m2 (stack from that layer), drop (metal-1 strap).
set pins [dict create]

proc pin {band net kind x y} {
    global pins
    dict lappend pins $band [list $net $kind [grid $x] [grid $y]]
}

# LEG MAP
# Finger f lies between diffusions f and f + 1. Odd diffusions are leg mid nodes, even ones the rail
# (VSS or VDD on the gated row, PAD on the row at the pad), and the two outer diffusions join the end legs'
# mid nodes. Legs between the ends must have an even finger count to start and end on the rail.
proc leg_map {legs} {
    set owner {dummy}
    set index 0
    foreach leg $legs {
        lassign $leg id count
        set odd [expr {$index == 0 || $index == [llength $legs] - 1}]
        if {$count % 2 != $odd} { error "leg $id has $count fingers, which leaves a mid node on a shared diffusion" }
        incr index
        for {set k 0} {$k < $count} {incr k} { lappend owner $id }
    }
    lappend owner dummy
    set nf [llength $owner]
    set mids {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0} {
            lappend mids [lindex $owner 1]
        } elseif {$k == $nf} {
            lappend mids [lindex $owner end-1]
        } elseif {$k % 2 == 1} {
            set leg [lindex $owner $k]
            if {$leg eq "dummy"} { set leg [lindex $owner [expr {$k - 1}]] }
            lappend mids $leg
        } else {
            lappend mids {}
        }
    }
    return [dict create owner $owner mids $mids nf $nf]
}

# Strip and gate centres along a leg row
proc strip_x {x0 k} { return [expr {$x0 + 0.48 * $k}] }
proc gate_x {x0 f} { return [expr {$x0 + 0.48 * $f + 0.24}] }

# Fingers of one leg contacted on one edge
proc leg_fingers {map id side} {
    set result {}
    set f 0
    foreach owner [dict get $map owner] {
        if {$owner eq $id && (($f % 2 == 1) == ($side == 1))} { lappend result $f }
        incr f
    }
    return $result
}

# Rail column for a leg's gate stack
proc stack_column {map id fingers} {
    set middle [expr {([lindex $fingers 0] + [lindex $fingers end] + 1) / 2.0}]
    set best {}
    for {set k 2} {$k < [dict get $map nf] - 1} {incr k 2} {
        set left [lindex [dict get $map owner] [expr {$k - 1}]]
        set right [lindex [dict get $map owner] $k]
        if {$left ne $id && $right ne $id} continue
        if {$best eq "" || abs($k - $middle) < abs($best - $middle)} { set best $k }
    }
    return $best
}

proc leg_span {map id x0} {
    set ks {}
    set k 0
    foreach mid [dict get $map mids] {
        if {$mid eq $id} { lappend ks $k }
        incr k
    }
    return [list [strip_x $x0 [lindex $ks 0]] [strip_x $x0 [lindex $ks end]]]
}

# DEVICES
# Every cell is generated before units change, because the generators draw in internal units.
set cells [dict create]
foreach device $devices {
    lassign $device name model w l nf drain gate source bulk placement
    set kind [expr {$bulk eq "VSS" ? "nfet" : "pfet"}]
    if {$bulk ni {VSS nw VDD return_well} || ![string match $kind* $model] || $placement ni {upper lower bottom}} {
        error "$name: a $model with bulk $bulk in row $placement has no place in this floorplan"
    }
    if {$bulk eq "return_well" && $placement ne "upper"} {
        error "$name: a device in the return well must sit in the pull-down band's upper row"
    }
    if {$nf > 1 && double($w) / $nf < 0.78} { error "$name: fingers under 0.78 um leave no room for two strip bars" }
    dict set cells $name [make_device $model $w $l $nf]
}
set pd_map [leg_map $pulldown_legs]
set pu_map [leg_map $pullup_legs]
set nf [dict get $pd_map nf]
set pd_low_cell [make_device nfet_01v8 [expr {$pulldown_finger * $nf}] 0.15 $nf]
set pd_high_cell [make_device nfet_01v8 [expr {$pulldown_finger * $nf}] 0.18 $nf]
set nf [dict get $pu_map nf]
set pu_low_cell [make_device pfet_01v8 [expr {$pullup_finger * $nf}] 0.15 $nf]
set pu_high_cell [make_device pfet_01v8 [expr {$pullup_finger * $nf}] 0.18 $nf]


# FLOORPLAN IN X
# The pre-driver is on the left, where the leg gates and TXEN enter on metal 2.
set pd_x0 2.52
set pu_x0 [expr {$pd_x0 + 0.24 * ([dict get $pd_map nf] - [dict get $pu_map nf])}]
set pd_x1 [strip_x $pd_x0 [dict get $pd_map nf]]
set pu_x1 [strip_x $pu_x0 [dict get $pu_map nf]]
set edge_left 0.05
set well_inset 1.9                            ;# p+ ring to n+ ring, leaves 1.55 um from n-well to p+ tap
set gutter [list [expr {$pd_x1 + 1.3}] [expr {$pd_x1 + 2.0}]]
set leg_end [expr {[lindex $gutter end] + 0.3}]
set small_start [expr {[lindex $gutter end] + 0.7}]
set row_start [dict create N,upper $small_start N,lower 1.0 N,bottom 1.0 nw,upper $small_start nw,lower 2.6 \
    nw,bottom 2.6 VDD,lower $small_start VDD,upper 2.6]
set leg_row [dict create N upper nw upper VDD lower]
set band_of [dict create VSS N nw nw VDD VDD return_well N]

# Stub columns of a device with its first strip at x
proc device_columns {shape x} {
    set strips [dict get $shape strips]
    set shift [expr {$x - [lindex $strips 0]}]
    return [list [expr {$x - 0.7}] $shift [expr {[lindex $strips end] + $shift + 0.7}]]
}

# One row, left to right, each device moved right until none of its stubs meets a stub of the rows already
# placed in its band. A device whose drain is the source of the one before it shares that stub. The return
# well closes its row, and its first device taps it.
proc place_row {band row} {
    global devices band_of row_start forbidden placed shapes row_end well_inset
    if {![dict exists $row_start $band,$row]} return
    set x [expr {[dict get $row_start $band,$row] + 0.7}]
    set row_columns {}
    set closed 0
    set last_source {}
    set last_right {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source bulk placement
        if {[dict get $band_of $bulk] ne $band || $placement ne $row} continue
        if {$closed && $bulk ne "return_well"} { error "$name: no device may follow the return well in its row" }
        set shape [device_shape $model $w $l $nf]
        if {$bulk eq "return_well"} {
            dict set shape inwell 1
            if {!$closed} {
                if {$drain ne "return_well"} { error "$name: the first device of the return well must tap it with its drain" }
                dict set shape well 1
                set x [expr {$x + $well_inset}]
                set closed 1
                set last_source {}
            }
        }
        dict set shapes $name $shape
        set shared [expr {$drain eq $last_source}]
        if {$shared} { set x [expr {$last_right + 0.7}] }
        while 1 {
            set clash 0
            foreach column [device_columns $shape $x] {
                foreach other [dict get $forbidden $band] {
                    if {abs($column - $other) < 0.7} { set clash 1 }
                }
            }
            if {!$clash} break
            if {$shared} {
                set x [expr {$last_right + 1.4}]
                set shared 0
            } else {
                set x [expr {$x + 0.05}]
            }
        }
        lassign [device_columns $shape $x] left centre right
        lappend row_columns $left $centre $right
        dict set placed $name [list $band $row $centre]
        set x [expr {$right + 1.4}]
        set last_source $source
        set last_right $right
        dict set row_end $band,$row $right
    }
    dict lappend forbidden $band {*}$row_columns
}

# The leg row of each band first, then its bottom row, whose long devices have few stubs, then its facing row
set vdd_tap [expr {$pd_x1 + 0.55}]
set forbidden [dict create N [list $vdd_tap] nw $gutter VDD {}]
set placed [dict create]
foreach band {N nw VDD} {
    place_row $band [dict get $leg_row $band]
    place_row $band bottom
    place_row $band [expr {[dict get $leg_row $band] eq "upper" ? "lower" : "upper"}]
}
foreach device $devices {
    if {![dict exists $placed [lindex $device 0]]} { error "[lindex $device 0]: this band has no bottom row" }
}
set small_end $leg_end
dict for {key value} $row_end { set small_end [expr {max($small_end, $value)}] }
set well_left $small_end
dict for {name shape} $shapes {
    if {[dict exists $shape well]} { set well_left [expr {[lindex [dict get $placed $name] 2] - $well_inset - 1.0}] }
}

# CHANNEL TRACKS
# Pin columns of every net in each band, then one metal-2 track a net and band, packed into slots. The leg
# gates keep the slots nearest their row across the whole leg part, so no device stub crosses a leg stub.
set columns [dict create]
set stubs [dict create N {} nw {} VDD {}]
proc column {band net x {leg_side 1}} {
    global columns stubs
    dict lappend columns $band,$net $x
    dict lappend stubs $band [list $net $x $leg_side]
}

foreach device $devices {
    lassign $device name model w l nf drain gate source bulk
    lassign [dict get $placed $name] band row centre
    set shape [dict get $shapes $name]
    set half [expr {([lindex [dict get $shape strips] end] - [lindex [dict get $shape strips] 0]) / 2.0}]
    set leg_side [expr {$row eq [dict get $leg_row $band]}]
    column $band $drain [expr {$centre - $half - 0.7}] $leg_side
    column $band $gate $centre $leg_side
    column $band $source [expr {$centre + $half + 0.7}] $leg_side
}

set leg_nets [dict create N {} nw {} VDD {}]
foreach leg $pulldown_legs {
    set id [lindex $leg 0]
    dict lappend leg_nets N NGATE$id
    column N NGATE$id $edge_left
}
foreach leg $pullup_legs {
    set id [lindex $leg 0]
    dict lappend leg_nets VDD PGATE$id
    column VDD PGATE$id $edge_left
}
column N VDD $vdd_tap
column nw trk [lindex $gutter 0]
column nw PAD [lindex $gutter 1]
column VDD TXEN $edge_left

# Supply nets end on the left edge of a ring in the same band: VSS on the p+ ring of every band, nw and
# VDD on the n+ ring of their own well. Nets that reach another band otherwise get a metal-4 trunk.
set anchors [dict create N,VSS 0 nw,VSS 0 VDD,VSS 0 nw,nw $well_inset VDD,VDD $well_inset]
dict for {key x} $anchors {
    if {[dict exists $columns $key]} { dict lappend columns $key $x }
}
set trunked {}
set net_bands [dict create]
dict for {key value} $columns {
    lassign [split $key ,] band net
    dict lappend net_bands $net $band
}
dict for {net bands} $net_bands {
    set loose 0
    foreach band $bands { if {![dict exists $anchors $band,$net]} { incr loose } }
    if {[llength $bands] > 1 && $loose > 0} { lappend trunked $net }
}
set trunked [lsort $trunked]

# The detector's and hold gate's nodes, sense and sense_load are held by 0.42 to 0.84 um devices, long loads
# or a 30 nA sink, so a track near an edge of TXEN, the hold signals, PAD or sense kicks them past the rails. A
# quiet net keeps two slots from a loud one where their spans meet, and 2 um between trunks; so does each pair
# listed apart.
set quiet_nets {detect detect_load detect_low clear hold_stack sense sense_load}
set loud_nets {TXEN trk_hold trk_hold_b trk_return PAD trk PGATE0 PGATE1 PGATE2 PGATE3 PGATE4 NGATE0 NGATE1 NGATE2 NGATE3 NGATE4}
set apart_pairs {{sense sense_load} {sense follow}}
proc apart {net other} {
    global quiet_nets loud_nets apart_pairs
    if {[list $net $other] in $apart_pairs || [list $other $net] in $apart_pairs} { return 1 }
    return [expr {($net in $quiet_nets && $other in $loud_nets) || ($net in $loud_nets && $other in $quiet_nets)}]
}

# A trunk may pass over devices on metal 4, and it stays right of the supply and pad straps. Where it drops
# into a channel it keeps clear of every stub that reaches its slot. Before the slots are known, that is every
# stub column of the band.
proc drop_clear {net x band} {
    global stubs slots
    if {![dict exists $slots $band,$net]} {
        foreach stub [dict get $stubs $band] {
            if {abs([lindex $stub 1] - $x) < 0.75} { return 0 }
        }
        return 1
    }
    set slot [dict get $slots $band,$net]
    foreach stub [dict get $stubs $band] {
        lassign $stub other column leg_side
        if {abs($column - $x) >= 0.75 || ($other eq $net && abs($column - $x) < 0.001)} continue
        set reach [dict get $slots $band,$other]
        if {$leg_side && $slot <= $reach + 1} { return 0 }
        if {!$leg_side && $slot >= $reach - 1} { return 0 }
    }
    return 1
}

# A trunk never runs along a stub of a net kept apart from it, in any band it crosses
proc trunk_clear {net x} {
    global net_bands stubs trunk_x
    set order {N nw VDD}
    set indices {}
    foreach band [dict get $net_bands $net] { lappend indices [lsearch $order $band] }
    foreach band [lrange $order [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]] {
        foreach stub [dict get $stubs $band] {
            lassign $stub other column
            if {[apart $net $other] && abs($column - $x) < 0.75} { return 0 }
        }
    }
    foreach band [dict get $net_bands $net] {
        if {![drop_clear $net $x $band]} { return 0 }
    }
    dict for {other column} $trunk_x {
        if {abs($column - $x) < ([apart $net $other] ? 2.0 : 0.8)} { return 0 }
    }
    return 1
}

# Track of a net in one band as {lo hi}, with its trunk at x
proc span {band net x} {
    global columns leg_nets leg_end
    set xs [dict get $columns $band,$net]
    if {$x ne ""} { lappend xs $x }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$net in [dict get $leg_nets $band]} { set hi $leg_end }
    return [list $lo $hi]
}

proc trunk_of {net} {
    global trunk_x
    if {[dict exists $trunk_x $net]} { return [dict get $trunk_x $net] }
    return ""
}

# With the slots held, a trunk at x must leave its tracks clear of every track in the same slot and apart
# from the nets kept apart from it
proc tracks_clear {net x} {
    global columns slots
    dict for {key xs} $columns {
        lassign [split $key ,] band other
        if {$other eq $net || ![dict exists $columns $band,$net]} continue
        lassign [span $band $net $x] lo hi
        lassign [span $band $other [trunk_of $other]] other_lo other_hi
        set distance [expr {abs([dict get $slots $band,$net] - [dict get $slots $band,$other])}]
        if {$distance == 0 && $other_lo < $hi + 0.6 && $other_hi > $lo - 0.6} { return 0 }
        if {$distance <= 2 && [apart $net $other] && $other_lo < $hi && $other_hi > $lo} { return 0 }
    }
    return 1
}

# Trunk places from the left, every 0.05 um and on each stub of the net's own, where the drop can sit on the
# stub's end. A net whose pull-down band pins all sit in the return well starts there, so that its track does
# not run over the well, which its edges would kick.
proc trunk_candidates {net} {
    global leg_end stubs well_left
    set start [expr {$leg_end + 0.5}]
    set inside 0
    foreach stub [dict get $stubs N] {
        lassign $stub other column
        if {$other ne $net} continue
        if {$column < $well_left} { set inside 0; break }
        if {!$inside || $column < $start} { set start $column }
        set inside 1
    }
    if {!$inside} { set start [expr {$leg_end + 0.5}] }
    set candidates {}
    for {set x $start} {$x < 200} {set x [expr {$x + 0.05}]} { lappend candidates $x }
    dict for {band entries} $stubs {
        foreach stub $entries {
            lassign $stub other column
            if {$other eq $net && $column >= $start} { lappend candidates $column }
        }
    }
    return [lsort -real -unique $candidates]
}

# Each trunk in turn, in the order given, moves to the leftmost place that holds against the others, until none
# moves. Returns 0 if a trunk finds no place.
proc place_trunks {order} {
    global trunk_x leg_end slots
    for {set sweep 0} {$sweep < 10} {incr sweep} {
        set moved 0
        foreach net $order {
            set old [trunk_of $net]
            dict unset trunk_x $net
            set x {}
            foreach candidate [trunk_candidates $net] {
                if {[trunk_clear $net $candidate] && ([dict size $slots] == 0 || [tracks_clear $net $candidate])} {
                    set x $candidate
                    break
                }
            }
            if {$x eq ""} { return 0 }
            dict set trunk_x $net $x
            if {$old eq "" || abs($old - $x) > 0.01} { set moved 1 }
        }
        if {!$moved} { return 1 }
    }
    return 1
}

# Slots of one band's tracks, first fit in the order given. The leg gates keep the slots nearest their row.
proc fit_slots {band intervals} {
    global leg_nets leg_end edge_left
    set held {}
    set result [dict create]
    foreach net [dict get $leg_nets $band] {
        dict set result $net [llength $held]
        lappend held [list [list $net $edge_left $leg_end]]
    }
    foreach interval $intervals {
        lassign $interval net lo hi
        if {$net in [dict get $leg_nets $band]} continue
        set slot 0
        while 1 {
            set clash 0
            foreach track [lindex $held $slot] {
                lassign $track other other_lo other_hi
                if {$other_lo < $hi + 0.6 && $other_hi > $lo - 0.6} { set clash 1 }
            }
            foreach near [list [expr {$slot - 2}] [expr {$slot - 1}] [expr {$slot + 1}] [expr {$slot + 2}]] {
                if {$near < 0} continue
                foreach track [lindex $held $near] {
                    lassign $track other other_lo other_hi
                    if {[apart $net $other] && $other_lo < $hi && $other_hi > $lo} { set clash 1 }
                }
            }
            if {!$clash} break
            incr slot
        }
        while {$slot >= [llength $held]} { lappend held {} }
        lset held $slot [concat [lindex $held $slot] [list [list $net $lo $hi]]]
        dict set result $net $slot
    }
    return [list [llength $held] $result]
}

# Tracks sorted by their left end, or grouped loud, quiet and other in every order, with the left end or the
# longest first inside a group. The packing with the fewest slots is kept, the first of equals.
proc pack_slots {} {
    global columns slots slot_count quiet_nets loud_nets
    set slots [dict create]
    set slot_count [dict create N 0 nw 0 VDD 0]
    foreach band {N nw VDD} {
        set intervals {}
        dict for {key xs} $columns {
            lassign [split $key ,] b net
            if {$b ne $band} continue
            lassign [span $band $net [trunk_of $net]] lo hi
            set group [expr {$net in $loud_nets ? 0 : ($net in $quiet_nets ? 1 : 2)}]
            lappend intervals [list $net $lo $hi $group [expr {$lo - $hi}]]
        }
        set orders [list [lsort -real -index 1 $intervals]]
        foreach groups {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
            foreach key {1 4} {
                set order {}
                foreach group $groups {
                    set members {}
                    foreach interval $intervals { if {[lindex $interval 3] == $group} { lappend members $interval } }
                    lappend order {*}[lsort -real -index $key $members]
                }
                lappend orders $order
            }
        }
        set best {}
        foreach order $orders {
            set packed [fit_slots $band $order]
            if {$best eq "" || [lindex $packed 0] < [lindex $best 0]} { set best $packed }
        }
        dict set slot_count $band [lindex $best 0]
        dict for {net slot} [lindex $best 1] { dict set slots $band,$net $slot }
    }
}

# One um of width costs about as much area as two slots
proc layout_cost {} {
    global trunk_x small_end slot_count
    set right $small_end
    dict for {net x} $trunk_x { set right [expr {max($right, $x)}] }
    return [expr {$right + 0.5 * ([dict get $slot_count N] + [dict get $slot_count nw] + [dict get $slot_count VDD])}]
}

# Trunks clear of every stub column first, which always holds, and slots packed on those tracks. Then the
# trunks move left with the slots held, and the slots are packed again on the shorter tracks, a few times
# over for each order of the trunks. The cheapest of these is kept.
set orders [list $trunked [lreverse $trunked]]
foreach group [list $loud_nets $quiet_nets] {
    set first {}
    set rest {}
    foreach net $trunked { if {$net in $group} { lappend first $net } else { lappend rest $net } }
    lappend orders [concat $first $rest] [concat $rest $first]
}
set best {}
foreach order $orders {
    set slots [dict create]
    set trunk_x [dict create]
    place_trunks $order
    pack_slots
    for {set pass 0} {$pass < 6} {incr pass} {
        if {$pass > 0} { pack_slots }
        if {![place_trunks $order]} break
        set cost [layout_cost]
        if {$best eq "" || $cost < [lindex $best 0] - 1e-6} { set best [list $cost $trunk_x $slots $slot_count $order] }
    }
}
lassign $best cost trunk_x slots slot_count order

# A search over the slots of each band for a packing a slot shorter than the best first fit. It gives up after a
# fixed number of steps. The trunks are then placed again on the new slots, and the packing is taken only if
# that costs less.
proc search_slots {tracks assigned limit} {
    global search_steps search_result
    if {[incr search_steps] > 100000} { return 0 }
    if {[llength $tracks] == 0} {
        set search_result $assigned
        return 1
    }
    set tracks [lassign $tracks track]
    lassign $track net lo hi
    for {set slot 0} {$slot < $limit} {incr slot} {
        set clash 0
        foreach other $assigned {
            lassign $other other_net other_lo other_hi other_slot
            set distance [expr {abs($slot - $other_slot)}]
            if {$distance == 0 && $other_lo < $hi + 0.6 && $other_hi > $lo - 0.6} { set clash 1; break }
            if {$distance <= 2 && [apart $net $other_net] && $other_lo < $hi && $other_hi > $lo} { set clash 1; break }
        }
        if {$clash} continue
        if {[search_slots $tracks [concat $assigned [list [list $net $lo $hi $slot]]] $limit]} { return 1 }
        if {$search_steps > 100000} { return 0 }
    }
    return 0
}

foreach band {N nw VDD} {
    while 1 {
        set fixed {}
        set tracks {}
        dict for {key xs} $columns {
            lassign [split $key ,] b net
            if {$b ne $band} continue
            lassign [span $band $net [trunk_of $net]] lo hi
            if {$net in [dict get $leg_nets $band]} {
                lappend fixed [list $net $edge_left $leg_end [dict get $slots $key]]
            } else {
                lappend tracks [list $net $lo $hi [expr {$lo - $hi}]]
            }
        }
        set search_steps 0
        set search_result {}
        set limit [expr {[dict get $slot_count $band] - 1}]
        if {![search_slots [lsort -real -index 3 $tracks] $fixed $limit]} break
        set kept [list $trunk_x $slots $slot_count]
        foreach entry $search_result { dict set slots $band,[lindex $entry 0] [lindex $entry 3] }
        dict set slot_count $band $limit
        if {![place_trunks $order] || [layout_cost] > $cost - 1e-6} {
            lassign $kept trunk_x slots slot_count
            break
        }
        set cost [layout_cost]
    }
}
puts "slots: $slot_count"

set right_end $small_end
dict for {net x} $trunk_x { set right_end [expr {max($right_end, $x)}] }
set inner_right [expr {$right_end + 0.6}]
set ring_right [expr {$inner_right + $well_inset}]

# FLOORPLAN IN Y
# Bands from the pad edge up: pull-down (p+ ring), dynamic well (n+ ring on nw inside a p+ ring) and VDD
# well (n+ ring on VDD inside a p+ ring). Each band has a row on either side of its channel, and a band
# may have a bottom row under its lower row.
proc extents {shape} {
    set half [expr {[dict get $shape finger] / 2.0 + [dict get $shape reach]}]
    set far [expr {[dict get $shape alternate] ? 0.25 : 0.2}]
    if {[dict exists $shape inwell]} { set far 1.63 }  ;# n+ ring, then the p+ ring on the band edge
    return [list [expr {$half + 0.52}] [expr {$half + $far}]]
}

proc row_height {band row} {
    global devices placed shapes
    set height 0
    foreach device $devices {
        set name [lindex $device 0]
        lassign [dict get $placed $name] b r
        if {$b ne $band || $r ne $row} continue
        lassign [extents [dict get $shapes $name]] near far
        set height [expr {max($height, $near + $far)}]
    }
    return $height
}

# Lower row with the bottom row under it
proc lower_height {band} {
    set height [row_height $band lower]
    if {[row_height $band bottom] > 0} { set height [expr {$height + 0.3 + [row_height $band bottom]}] }
    return $height
}

proc channel_height {band} {
    global slot_count
    return [expr {0.6 + ([dict get $slot_count $band] - 1) * 0.46}]
}

set channel [dict create]
set bottom 0.0
set ch_bot [expr {$bottom + 0.7 + [lower_height N]}]
set ch_top [expr {$ch_bot + [channel_height N]}]
dict set channel N [list $ch_bot $ch_top]
set pd_y_low [expr {$ch_top + 1.5}]
set pd_y_high [expr {$pd_y_low + 3.2}]
set y_nw_band [expr {max($pd_y_high + 1.94, $ch_top + [row_height N upper] + 0.7)}]

set nw_ring_bottom [expr {$y_nw_band + $well_inset}]
set ch_bot [expr {$nw_ring_bottom + 0.7 + [lower_height nw]}]
set ch_top [expr {$ch_bot + [channel_height nw]}]
dict set channel nw [list $ch_bot $ch_top]
set pu_y_high [expr {$ch_top + 4.135}]
set nw_ring_top [expr {max($pu_y_high + 4.4, $ch_top + [row_height nw upper] + 0.7)}]
set y_vdd_band [expr {$nw_ring_top + $well_inset}]

set vdd_ring_bottom [expr {$y_vdd_band + $well_inset}]
set pu_y_low [expr {$vdd_ring_bottom + 4.4}]
set ch_bot [expr {max($pu_y_low + 4.035, $vdd_ring_bottom + 0.7 + [row_height VDD lower])}]
set ch_top [expr {$ch_bot + [channel_height VDD]}]
dict set channel VDD [list $ch_bot $ch_top]
set vdd_ring_top [expr {$ch_top + [row_height VDD upper] + 0.7}]
set top [expr {$vdd_ring_top + $well_inset}]

proc slot_y {band net} {
    global slots channel leg_row
    set slot [dict get $slots $band,$net]
    lassign [dict get $channel $band] low high
    if {[dict get $leg_row $band] eq "upper"} { return [expr {$high - 0.3 - 0.46 * $slot}] }
    return [expr {$low + 0.3 + 0.46 * $slot}]
}

# LAYOUT CELL
units microns
cellname create bvp_output_stage
load bvp_output_stage
box values 0 0 0 0

# RINGS AND WELLS
# Metal 1 runs along every ring edge except where the pull-up mid nodes cross on metal 1.
proc ring_metal {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        if {$x2 - $x1 > 0.8} { rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}] }
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    } else {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    }
}

proc ring {kind x1 y1 x2 y2 {open_edges {}}} {
    global pu_x0 pu_x1
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    # The kit's ring procedures read the box in internal units and draw nothing in microns.
    units internal
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    units microns
    foreach y [list $y1 $y2] {
        if {$y in $open_edges} {
            ring_metal $x1 $y [expr {$pu_x0 - 1.0}] $y
            ring_metal [expr {$pu_x1 + 1.0}] $y $x2 $y
        } else {
            ring_metal $x1 $y $x2 $y
        }
    }
    ring_metal $x1 $y1 $x1 $y2
    ring_metal $x2 $y1 $x2 $y2
}

ring p 0 $bottom $ring_right $y_nw_band
ring p 0 $y_nw_band $ring_right $y_vdd_band [list $y_vdd_band]
ring p 0 $y_vdd_band $ring_right $top [list $y_vdd_band]
ring n $well_inset $nw_ring_bottom $inner_right $nw_ring_top [list $nw_ring_top]
ring n $well_inset $vdd_ring_bottom $inner_right $vdd_ring_top [list $vdd_ring_bottom]

# PULL-DOWN ROWS
# NGATE row (L 0.15) at yl, VDD-gated row (L 0.18) at yh. Mid nodes run straight up on metal 1 between the
# rows, joined per leg on metal 2 over the NGATE row. Gate contacts alternate between the finger ends, so
# each NGATE is fed on both edges: metal-1 drops below the row and a metal-3 stub from between the rows.
set nf [dict get $pd_map nf]
set yl $pd_y_low
set yh $pd_y_high
place $pd_low_cell pd_low [expr {($pd_x0 + $pd_x1) / 2.0}] $yl
place $pd_high_cell pd_high [expr {($pd_x0 + $pd_x1) / 2.0}] $yh
set pd_shape [dict create finger $pulldown_finger reach 0.275 pad 0.33]

for {set k 0} {$k <= $nf} {incr k} {
    set x [strip_x $pd_x0 $k]
    if {[lindex [dict get $pd_map mids] $k] ne ""} {
        rect m1 [expr {$x - 0.115}] [expr {$yl + 0.7}] [expr {$x + 0.115}] [expr {$yh - 0.7}]
        via1_at $x [expr {$yl + 0.45}]
    } else {
        via1_at $x [expr {$yl - 0.45}]
        via1_at $x $yh
    }
}
rect m2 0 [expr {$yl - 0.61}] [expr {$pd_x1 + 0.8}] [expr {$yl - 0.29}]
rect m2 [expr {$pd_x0 - 0.13}] [expr {$yh - 0.45}] [expr {$pd_x1 + 0.13}] [expr {$yh + 0.45}]

set stack_columns {}
foreach leg $pulldown_legs {
    set id [lindex $leg 0]
    lassign [leg_span $pd_map $id $pd_x0] left right
    rect m2 [expr {$left - 0.13}] [expr {$yl + 0.29}] [expr {$right + 0.13}] [expr {$yl + 0.61}]

    set fingers [leg_fingers $pd_map $id -1]
    if {$fingers ne ""} {
        set gates {}
        foreach f $fingers { lappend gates [expr {[gate_x $pd_x0 $f] - $pd_x0}] }
        gate_bar $pd_shape $pd_x0 $yl -1 $gates 0.33
        set x1 [expr {[gate_x $pd_x0 [lindex $fingers 0]] - 0.165}]
        set x2 [expr {[gate_x $pd_x0 [lindex $fingers end]] + 0.165}]
        rect m1 $x1 [expr {$yl - 1.39}] $x2 [expr {$yl - 1.07}]
        rect mcon [expr {$x1 + 0.08}] [expr {$yl - 1.315}] [expr {$x2 - 0.08}] [expr {$yl - 1.145}]
        pin N NGATE$id drop [expr {($x1 + $x2) / 2.0}] [expr {$yl - 1.23}]
    }

    set fingers [leg_fingers $pd_map $id 1]
    if {$fingers ne ""} {
        set k [stack_column $pd_map $id $fingers]
        set x [strip_x $pd_x0 $k]
        lappend stack_columns $x
        set gates {}
        foreach f $fingers { lappend gates [expr {[gate_x $pd_x0 $f] - $pd_x0}] }
        set x1 [expr {min([gate_x $pd_x0 [lindex $fingers 0]] - 0.165, $x - 0.165)}]
        set x2 [expr {max([gate_x $pd_x0 [lindex $fingers end]] + 0.165, $x + 0.165)}]
        gate_bar $pd_shape $pd_x0 $yl 1 $gates 0.33 $x1 $x2
        pin N NGATE$id li $x [expr {$yl + 1.25}]
    }
}

# DUMMY FINGERS
# Each dummy's gate is tied to the mid node on both of its sides, so it has gate, source and drain on
# one net and drops out of LVS. The tie is a metal-1 bridge between the two mid strips.
proc dummy_tie {x0 f y side offset} {
    set left [strip_x $x0 $f]
    set right [strip_x $x0 [expr {$f + 1}]]
    set pad [expr {$y + $side * $offset}]
    mcon_at [gate_x $x0 $f] $pad
    rect m1 [expr {$left - 0.115}] [expr {$pad + $side * 0.175}] [expr {$right + 0.115}] [expr {$pad - $side * 0.425}]
}
dummy_tie $pd_x0 0 $yl -1 1.025
dummy_tie $pd_x0 [expr {$nf - 1}] $yl 1 1.025
dummy_tie $pd_x0 0 $yh -1 1.025
dummy_tie $pd_x0 [expr {$nf - 1}] $yh 1 1.025

# The VDD gates of the pad-side row are joined by local interconnect around both row ends, passing
# outside the dummy contacts, and reach the channel through a stub at the right end.
proc joined_gates {shape x0 nf y left right} {
    set reach [expr {[dict get $shape finger] / 2.0 + [dict get $shape reach]}]
    set low {}
    set high {}
    for {set f 2} {$f < $nf - 1} {incr f 2} { lappend low [expr {[gate_x $x0 $f] - $x0}] }
    for {set f 1} {$f < $nf - 1} {incr f 2} { lappend high [expr {[gate_x $x0 $f] - $x0}] }
    set first [expr {$x0 + [lindex $low 0] - 0.165}]
    set last [expr {$x0 + [lindex $high end] + 0.165}]
    gate_bar $shape $x0 $y -1 $low 0.43 $first $right
    gate_bar $shape $x0 $y 1 $high 0.43 $left $last
    rect li $left [expr {$y - $reach - 0.515}] $first [expr {$y - $reach - 0.255}]
    rect li $last [expr {$y + $reach + 0.255}] $right [expr {$y + $reach + 0.515}]
    rect li $left [expr {$y - $reach - 0.515}] [expr {$left + 0.2}] [expr {$y + $reach + 0.515}]
    rect li [expr {$right - 0.2}] [expr {$y - $reach - 0.515}] $right [expr {$y + $reach + 0.515}]
    return [list $first $last]
}
lassign [joined_gates $pd_shape $pd_x0 $nf $yh [expr {$pd_x0 - 0.65}] [expr {$pd_x1 + 0.65}]] first last
rect m1 [expr {$pd_x0 - 0.65}] [expr {$yh + 1.1}] [expr {$last - 0.35}] [expr {$yh + 1.45}]
rect mcon [expr {$pd_x0 - 0.55}] [expr {$yh + 1.19}] [expr {$last - 0.45}] [expr {$yh + 1.36}]
pin N VDD li $vdd_tap $yh

# VSS strap clear of the gate stubs
set yv [expr {$yl - 0.45}]
for {set k 4} {$k < $nf - 1} {incr k 4} {
    set x [strip_x $pd_x0 $k]
    set near 0
    foreach column $stack_columns { if {abs($column - $x) < 0.9} { set near 1 } }
    if {$near} continue
    via2_at $x $yv
    via3_at $x $yv
}
via1_at 0 $yv
rect m4 1.0 [expr {$yl - 1.05}] [expr {$pd_x1 - 0.5}] [expr {$yl + 0.15}]

# PULL-UP ROWS
# PGATE row (L 0.15, VDD well) at yv2, trk row (L 0.18, dynamic well) at yw. Mid nodes cross both wells'
# rings and the p+ ring between them on metal 1, so those ring edges carry local interconnect only there.
set nf [dict get $pu_map nf]
set yv2 $pu_y_low
set yw $pu_y_high
place $pu_low_cell pu_low [expr {($pu_x0 + $pu_x1) / 2.0}] $yv2
place $pu_high_cell pu_high [expr {($pu_x0 + $pu_x1) / 2.0}] $yw
set pu_shape [dict create finger $pullup_finger reach 0.32 pad 0.33]

for {set k 0} {$k <= $nf} {incr k} {
    set x [strip_x $pu_x0 $k]
    if {[lindex [dict get $pu_map mids] $k] ne ""} {
        rect m1 [expr {$x - 0.115}] [expr {$yw + 3.2}] [expr {$x + 0.115}] [expr {$yv2 - 3.2}]
        rect via1 [expr {$x - 0.13}] [expr {$yv2 - 2.75}] [expr {$x + 0.13}] [expr {$yv2 - 0.75}]
    } else {
        rect via1 [expr {$x - 0.13}] [expr {$yv2 + 0.75}] [expr {$x + 0.13}] [expr {$yv2 + 2.75}]
        rect via1 [expr {$x - 0.13}] [expr {$yw - 1.2}] [expr {$x + 0.13}] [expr {$yw + 1.2}]
    }
}
rect m2 $well_inset [expr {$yv2 + 0.6}] [expr {$pu_x1 + 0.13}] [expr {$yv2 + 2.9}]
rect m2 [expr {$pu_x0 - 0.13}] [expr {$yw - 1.45}] [expr {[lindex $gutter 1] + 0.2}] [expr {$yw + 1.45}]

set stack_columns {}
foreach leg $pullup_legs {
    set id [lindex $leg 0]
    lassign [leg_span $pu_map $id $pu_x0] left right
    rect m2 [expr {$left - 0.13}] [expr {$yv2 - 2.9}] [expr {$right + 0.13}] [expr {$yv2 - 0.6}]

    set fingers [leg_fingers $pu_map $id 1]
    if {$fingers ne ""} {
        set gates {}
        foreach f $fingers { lappend gates [expr {[gate_x $pu_x0 $f] - $pu_x0}] }
        gate_bar $pu_shape $pu_x0 $yv2 1 $gates 0.33
        set x1 [expr {[gate_x $pu_x0 [lindex $fingers 0]] - 0.165}]
        set x2 [expr {[gate_x $pu_x0 [lindex $fingers end]] + 0.165}]
        rect m1 $x1 [expr {$yv2 + 3.64}] $x2 [expr {$yv2 + 3.96}]
        rect mcon [expr {$x1 + 0.08}] [expr {$yv2 + 3.715}] [expr {$x2 - 0.08}] [expr {$yv2 + 3.885}]
        pin VDD PGATE$id drop [expr {($x1 + $x2) / 2.0}] [expr {$yv2 + 3.8}]
    }

    set fingers [leg_fingers $pu_map $id -1]
    if {$fingers ne ""} {
        set k [stack_column $pu_map $id $fingers]
        set x [strip_x $pu_x0 $k]
        lappend stack_columns $x
        set gates {}
        foreach f $fingers { lappend gates [expr {[gate_x $pu_x0 $f] - $pu_x0}] }
        set x1 [expr {min([gate_x $pu_x0 [lindex $fingers 0]] - 0.165, $x - 0.165)}]
        set x2 [expr {max([gate_x $pu_x0 [lindex $fingers end]] + 0.165, $x + 0.165)}]
        gate_bar $pu_shape $pu_x0 $yv2 -1 $gates 0.33 $x1 $x2
        pin VDD PGATE$id li $x [expr {$yv2 - 3.75}]
    }
}

# DUMMY FINGERS AND trk GATES
dummy_tie $pu_x0 0 $yv2 -1 3.57
dummy_tie $pu_x0 [expr {$nf - 1}] $yv2 1 3.57
dummy_tie $pu_x0 0 $yw -1 3.57
dummy_tie $pu_x0 [expr {$nf - 1}] $yw 1 3.57
lassign [joined_gates $pu_shape $pu_x0 $nf $yw [expr {$pu_x0 - 0.65}] [expr {$pu_x1 + 0.65}]] first last
rect m1 $first [expr {$yw - 3.95}] [expr {[lindex $gutter 0] + 0.2}] [expr {$yw - 3.62}]
rect mcon [expr {$first + 0.08}] [expr {$yw - 3.87}] [expr {$pu_x1 + 0.5}] [expr {$yw - 3.7}]
pin nw trk m1 [lindex $gutter 0] [expr {$yw - 3.785}]
pin nw PAD m2 [lindex $gutter 1] $yw

# VDD strap clear of the gate stubs
set yd [expr {$yv2 + 1.75}]
for {set k 4} {$k < $nf - 1} {incr k 4} {
    set x [strip_x $pu_x0 $k]
    set near 0
    foreach column $stack_columns { if {abs($column - $x) < 0.9} { set near 1 } }
    if {$near} continue
    via2_at $x $yd
    via3_at $x $yd
}
via1_at $well_inset $yd
rect m4 [expr {$pu_x0 + 0.5}] [expr {$yv2 + 0.6}] [expr {$pu_x1 - 0.5}] [expr {$yv2 + 2.9}]

# PAD straps, 8 um of metal 4 for about 45 mA
foreach x {5.0 10.0 15.0 20.0} {
    rect via2 [expr {$x - 0.9}] [expr {$yw - 1.2}] [expr {$x + 0.9}] [expr {$yw + 1.2}]
    rect m3 [expr {$x - 1.0}] [expr {$yw - 1.3}] [expr {$x + 1.0}] [expr {$yw + 1.3}]
    rect via3 [expr {$x - 0.9}] [expr {$yw - 1.2}] [expr {$x + 0.9}] [expr {$yw + 1.2}]
    rect via2 [expr {$x - 0.9}] [expr {$yh - 0.3}] [expr {$x + 0.9}] [expr {$yh + 0.3}]
    rect m3 [expr {$x - 1.0}] [expr {$yh - 0.4}] [expr {$x + 1.0}] [expr {$yh + 0.4}]
    rect via3 [expr {$x - 0.9}] [expr {$yh - 0.25}] [expr {$x + 0.9}] [expr {$yh + 0.25}]
    rect m4 [expr {$x - 1.0}] [expr {$yh - 0.4}] [expr {$x + 1.0}] [expr {$yw + 1.3}]
}

# SMALL DEVICES
# Drain strips join on a metal-2 bar that ends in a stub left of the device, source strips on one that ends
# right of it, and the gate contacts facing the channel on local interconnect with a stub at the centre.
# Where contacts alternate, both edges are joined around the device ends.
foreach device $devices {
    lassign $device name model w l nf drain gate source bulk
    lassign [dict get $placed $name] band row cx
    set shape [dict get $shapes $name]
    lassign [dict get $channel $band] low high
    lassign [extents $shape] near far
    set side [expr {$row eq "upper" ? -1 : 1}]
    set cy [expr {$row eq "upper" ? $high + $near : $low - $near}]
    if {$row eq "bottom"} { set cy [expr {$low - [row_height $band lower] - 0.3 - $near}] }
    place [dict get $cells $name] $name $cx $cy

    set half [expr {[dict get $shape finger] / 2.0}]
    set yd [expr {$cy + $half - 0.16}]
    set ys [expr {$cy - $half + 0.16}]
    set strips [dict get $shape strips]
    set drains {}
    set sources {}
    set k 0
    foreach offset $strips {
        set x [expr {$cx + $offset}]
        if {$k % 2 == 0} {
            via1_at $x $yd
            lappend drains $x
        } else {
            via1_at $x $ys
            lappend sources $x
        }
        incr k
    }
    set xd [expr {$cx + [lindex $strips 0] - 0.7}]
    set xs [expr {$cx + [lindex $strips end] + 0.7}]
    rect m2 [expr {$xd - 0.185}] [expr {$yd - 0.16}] [expr {[lindex $drains end] + 0.13}] [expr {$yd + 0.16}]
    rect m2 [expr {[lindex $sources 0] - 0.13}] [expr {$ys - 0.16}] [expr {$xs + 0.185}] [expr {$ys + 0.16}]
    pin $band $drain m2 $xd $yd
    pin $band $source m2 $xs $ys

    # The return well runs down under the whole channel to the empty ends of the rows below it. It needs that
    # area of well for its capacitance to the substrate, against which the trk_return edge at an OE fall
    # kicks it above VDD. Its n+ ring meets the first device's drain bar at the drain stub and reaches round
    # every later device of the row.
    if {[dict exists $shape well]} {
        set y_ring [expr {$low - 0.5}]
        foreach below {lower bottom} {
            if {[dict exists $row_end $band,$below] && [dict get $row_end $band,$below] > $xd - $well_inset - 0.7} {
                error "$name: the $below row runs under the return well"
            }
        }
        ring p [expr {$xd - $well_inset}] [expr {$y_ring - $well_inset}] $ring_right $y_nw_band
        # Where an edge of this ring ends on the band ring, the kit's contact strip stops 0.3 um short of it,
        # closer than the contact spacing to the band ring's own strip. That end is left as p+ tap under li.
        foreach {x1 y1 x2 y2} [list [expr {$ring_right - 0.7}] [expr {$y_ring - $well_inset - 0.085}] \
                [expr {$ring_right - 0.085}] [expr {$y_ring - $well_inset + 0.085}] \
                [expr {$xd - $well_inset - 0.085}] [expr {$y_nw_band - 0.7}] \
                [expr {$xd - $well_inset + 0.085}] [expr {$y_nw_band - 0.085}]] {
            box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
            erase psc
            paint psd
            paint li
        }
        ring n $xd $y_ring $inner_right [expr {$y_nw_band - $well_inset}]
        via1_at $xd $yd
    }

    if {[dict get $shape alternate]} {
        set left [expr {$cx + [lindex $strips 0] - 0.5}]
        set right [expr {$cx + [lindex $strips end] + 0.5}]
        lassign [gate_bar $shape $cx $cy $side [contacted $shape $side] 0.33 $left $right] - inner
        lassign [gate_bar $shape $cx $cy [expr {-$side}] [contacted $shape [expr {-$side}]] 0.1 $left $right] - outer
        rect li $left $inner [expr {$left + 0.2}] $outer
        rect li [expr {$right - 0.2}] $inner $right $outer
    } else {
        set gates [contacted $shape $side]
        set pad [expr {[dict get $shape pad] / 2.0}]
        set left [expr {min($cx + [lindex $gates 0] - $pad, $cx - 0.2)}]
        set right [expr {max($cx + [lindex $gates end] + $pad, $cx + 0.2)}]
        gate_bar $shape $cx $cy $side $gates 0.33 $left $right
    }
    pin $band $gate li $cx [expr {$cy + $side * ($half + [dict get $shape reach] + 0.3)}]
}

# STUBS AND TRACKS
dict for {band entries} $pins {
    foreach entry $entries {
        lassign $entry net kind x y
        set yt [slot_y $band $net]
        dict lappend reach $band,$net $x
        if {$kind eq "drop"} {
            rect m1 [expr {$x - 0.13}] [expr {min($y, $yt) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $yt) + 0.16}]
            via1_at $x $yt
            continue
        }
        stack_at $kind $x $y
        set y1 [expr {min($y, $yt) - 0.17}]
        set y2 [expr {max($y, $yt) + 0.17}]
        if {$y2 - $y1 < 0.75} { set y2 [expr {$y1 + 0.75}] }
        rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        via2_at $x $yt
    }
}

dict for {key xs} $reach {
    lassign [split $key ,] band net
    if {$key eq "VDD,TXEN" || $net in [dict get $leg_nets $band]} { lappend xs $edge_left }
    if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
    if {[dict exists $anchors $key]} { lappend xs [dict get $anchors $key] }
    set yt [slot_y $band $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.14}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.14}]
}

# TRUNKS
foreach net $trunked {
    set x [dict get $trunk_x $net]
    set ys {}
    foreach band {N nw VDD} {
        if {![dict exists $reach $band,$net]} continue
        set yt [slot_y $band $net]
        via2_at $x $yt
        via3_at $x $yt
        lappend ys $yt
    }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

dict for {key x} $anchors {
    if {![dict exists $reach $key]} continue
    lassign [split $key ,] band net
    via1_at $x [slot_y $band $net]
}

# LABELS
# Ports in the schematic's order, then the inner nets that benches probe
proc port_label {name layer x y index} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

set index 1
port_label PAD m4 5.0 [expr {($pd_y_high + $pu_y_high) / 2.0}] $index
foreach leg {0 1 2 3 4} {
    port_label PGATE$leg m2 [expr {$edge_left + 0.15}] [slot_y VDD PGATE$leg] [incr index]
}
foreach leg {0 1 2 3 4} {
    port_label NGATE$leg m2 [expr {$edge_left + 0.15}] [slot_y N NGATE$leg] [incr index]
}
port_label TXEN m2 [expr {$edge_left + 0.15}] [slot_y VDD TXEN] [incr index]
port_label VDD m4 [expr {$pu_x0 + 2.0}] [expr {$pu_y_low + 2.7}] [incr index]
port_label VSS m4 [expr {$pd_x0 + 2.0}] [expr {$pd_y_low - 0.95}] [incr index]
foreach {name x y} [list trk [expr {$pu_x0 + 2.0}] [expr {$pu_y_high - 3.66}] \
        nw [expr {$well_inset + 1.0}] [expr {$nw_ring_bottom + 0.12}]] {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c m1
}

# OUTPUT
select top cell
puts "bvp_output_stage: [box values] um"
writeall force
gds write bvp_output_stage.gds
quit -noprompt
