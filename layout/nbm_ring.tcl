# ============================================================================
# nbm_ring.tcl
# Magic script that draws the delay ring nbm_ring
# ============================================================================
# Run from the project root by `make layout`, which writes build/nbm_ring.gds.
# Devices come from the kit's Magic generators. Each leaf is drawn from its
# device table: NMOS in a bottom row with their bodies on VSS, PMOS in a top
# row with their bodies on VDD, and a channel of horizontal Metal3 tracks
# between them, one a net. Every terminal rises straight to its net's track,
# on Metal2 from the bottom row and on Metal4 from the top row.

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
# One line a device as in the schematic: name, model, w, l (um), ng, then the
# drain, gate and source nets. A cap_cmim line gives its top plate in the
# drain column and its bottom plate in the source column. Devices sit in the
# order of the table, from the left. Drain and source contacts alternate from
# the left, drain first, so a device is listed with its drain and source
# swapped where that puts a node's contact on the side of its other devices,
# or a two-finger drain between the fingers.
#
# A top_space line moves the PMOS after it to the right by w. The cell's
# ramp devices stand in the middle of its bottom row under the delay
# capacitor, with the switch drive on their left and the trip devices on
# their right, so that ramp, trip and charge_enable each stay within a few
# devices. PREV's devices stand on the left and NEXT's on the right, near
# the pins of the cell-to-cell wires.

set cell_devices {
    enable_reset  sg13_lv_nmos  0.15  0.13  1  VSS            NRST_B         reset_middle
    enable_prev   sg13_lv_nmos  0.15  0.13  1  reset_middle   PREV           charge_enable
    enable_n      sg13_lv_nmos  0.15  0.13  1  charge_enable  TAP            VSS
    switch_prev   sg13_lv_nmos  0.3   0.5   1  SRC            PREV           switch_middle
    switch_trip   sg13_lv_nmos  0.45  0.25  1  switch_middle  charge_enable  ramp
    ramp_reset    sg13_lv_nmos  0.3   0.13  1  LAUNCH         NRST_B         ramp
    clear         sg13_lv_nmos  0.3   0.13  1  VSS            NEXT           ramp
    trip          sg13_lv_nmos  0.5   0.3   2  VSS            ramp           trip
    tap_n         sg13_lv_nmos  0.15  0.13  1  VSS            trip           TAP
    rearm         sg13_lv_nmos  0.5   0.13  1  TAP            NEXT           VSS
    align         top_space     2.42  -     -  -              -              -
    wait          sg13_lv_pmos  0.15  0.13  1  VDD            PREV           enable_supply
    run           sg13_lv_pmos  0.15  0.13  1  VDD            NRST_B         enable_supply
    enable_p      sg13_lv_pmos  0.3   0.13  1  enable_supply  TAP            charge_enable
    align         top_space     1.5   -     -  -              -              -
    load          sg13_lv_pmos  1.6   0.5   2  VDD            VBT            load_middle
    cut           sg13_lv_pmos  0.15  0.13  1  load_middle    TAP            trip
    park          sg13_lv_pmos  0.15  0.13  1  trip           NRST           ARM
    tap_p         sg13_lv_pmos  0.3   0.13  1  VDD            trip           TAP
    delay         cap_cmim      4.0   4.0   1  ramp           -              VSS
}

set tapbuf_devices {
    input_n       sg13_lv_nmos  0.15  0.13  1  middle         IN             VSS
    output_n      sg13_lv_nmos  0.5   0.13  1  OUT            middle         VSS
    input_p       sg13_lv_pmos  0.3   0.13  1  middle         IN             VDD
    output_p      sg13_lv_pmos  1     0.26  1  OUT            middle         VDD
}

# SRC and NRST_B leave the source at its left end, so the cascode and the
# hold diode stand first.
set source_devices {
    hold          sg13_lv_nmos  0.2   2     1  SRC            SRC            hold_middle
    hold_switch   sg13_lv_nmos  0.3   0.13  1  hold_middle    NRST_B         VSS
    reset_n       sg13_lv_nmos  0.15  0.13  1  NRST_B         NRST           VSS
    cascode       sg13_lv_pmos  10    0.5   10 source_drain   VBPC           SRC
    source        sg13_lv_pmos  10    4     10 source_drain   VBP            VDD
    reset_p       sg13_lv_pmos  0.3   0.13  1  NRST_B         NRST           VDD
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# Nets from the bottom of the channel up, "-" for a free track. The rows of
# the ring share the track of each net that runs through them. The cell's
# ramp has a free track below it, and every neighbour of ramp, trip and
# charge_enable that no free track parts from it lies in another part of the
# cell, since wiring on these nodes sets the cell delay. PREV, TAP and NEXT
# lie lowest, where the cell-to-cell wires reach them from below. NRST and
# NRST_B lie on either side of VBT, each about 23 fF from it over the ring,
# so that their opposite edges at the release couple opposite charges into
# the bias of the trip loads. NRST alone beside VBT kicked it by 13 mV and
# slowed the cells by 1% over the next four loops. In the source SRC lies
# just below the top row, so that the cascode's risers to it stay short and
# apart from VBPC.
#
# SRC has no track in the rows, where every riser of a column would cross
# it. Each cell's SRC contact drops instead to a line of its own in the band
# under its row.

set cell_tracks   {VSS PREV TAP NEXT - ramp switch_middle reset_middle charge_enable trip enable_supply NRST load_middle VBT - NRST_B VDD}
set tapbuf_tracks {VSS -    IN  -    - -    -            -            middle        OUT  -             NRST -           VBT - NRST_B VDD}
set source_tracks {VSS NRST NRST_B hold_middle - VBPC VBP source_drain - SRC - VDD}

# Nets that run through every leaf of both rows and leave through the spine.
# NRST_B runs through the cells and buffers only, VBP and VBPC bias the
# source alone, and SRC leaves the cells' bottom row downwards.
set trunks        {VSS NRST VBT VDD}
set shared        {NRST_B}
set dropped       {SRC}

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

set pitch          0.52   ;# channel and band tracks
set device_gap     0.3
set margin         0.7
set row_height(n)  1.2    ;# bottom row, fits the 0.5 um rearm device
set row_height(p)  1.7    ;# top row, fits the buffer's 1 um output device
set source_rows    {1.0 1.9}
set output_room    0.9    ;# at the tap buffer's right end, for its output via

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
# Coordinates pass through the placement of the half being drawn, so that the
# second row of the ring is the first turned by 180 degrees about (turn_x, 0).

set turned 0
set turn_x 0

proc um {value} {
    return "[expr {round($value * 200) / 200.0}]um"
}

proc place {x y} {
    global turned turn_x
    if {$turned} {
        return [list [expr {2 * $turn_x - $x}] [expr {-$y}]]
    }
    return [list $x $y]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [place $x1 $y1] ax ay
    lassign [place $x2 $y2] bx by
    box values [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
               [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

proc vertical {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc via {type x y {size 0.2}} {
    rect $type [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# Metal2 and Metal3 between stacked vias are widened to their minimum area.
proc stack_m2_m4 {x y} {
    via via2 $x $y
    via via3 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
}

proc stack_m3_m5 {x y} {
    via via3 $x $y
    via via4 $x $y
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
}

proc pin {net layer x y} {
    lassign [place $x $y] px py
    box values [um [expr {$px - 0.1}]] [um [expr {$py - 0.1}]] [um [expr {$px + 0.1}]] [um [expr {$py + 0.1}]]
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------
# The kit's generator draws diffusion, poly, contacts and their Metal1; its
# own via1 pads break the via and metal spacing on small devices, so each
# terminal gets a landing of its own. Returns the generated cell, its extent
# and its terminals {role x y jog joined}: role 0 drain, 1 source, 2 gate.
# Drain and source contacts alternate from the left. A contact within 0.41 um
# of a gate contact lands 0.255 um further out, so that neighbouring risers
# clear. On two such fingers the risers of the middle contact and of the
# gates would still lie too close, so both gates are joined on Metal1 and
# rise once, halfway between the left-hand landing and the middle contact;
# joined lists the gate contacts that the strap reaches.

proc device {model w l ng} {
    global devices_made
    set key "$model $w $l $ng"
    if {![info exists devices_made($key)]} {
        set contacts [expr {$model eq "sg13_lv_nmos" ? "topc 1 botc 0" : "topc 0 botc 1"}]
        set cell [magic::gencell_makecell sg13g2::$model w [expr {$w / $ng}] l $l nf $ng \
                      {*}$contacts viasrc 0 viadrn 0 viagate 0]
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        set suffix [expr {$ng > 1 ? 0 : ""}]
        findlabel D$suffix
        lassign [box values] dx dy
        findlabel G$suffix
        lassign [box values] gx gy
        set step [expr {2 * ($gx - $dx)}]
        set jog [expr {$step / 2 < 0.41 ? 0.255 : 0}]
        set terminals {}
        for {set i 0} {$i <= $ng} {incr i} {
            set side [expr {$i == 0 ? -1 : ($i == $ng ? 1 : 0)}]
            lappend terminals [list [expr {$i % 2}] [expr {$dx + $i * $step}] $dy [expr {$side * $jog}] {}]
        }
        set gates {}
        for {set i 0} {$i < $ng} {incr i} {
            lappend gates [expr {$dx + ($i + 0.5) * $step}]
        }
        if {$jog > 0 && $ng == 2} {
            set xg [expr {round(($dx + 0.5 * $step - $jog / 2) * 200) / 200.0}]
            lappend terminals [list 2 $xg $gy 0 $gates]
        } elseif {$jog > 0 && $ng > 2} {
            error "$model with $ng fingers of [expr {$w / $ng}] by $l um has no riser layout"
        } else {
            foreach x $gates { lappend terminals [list 2 $x $gy 0 {}] }
        }
        set x1 [expr {min($x1, $dx - $jog - 0.15)}]
        set x2 [expr {max($x2, $dx + $ng * $step + $jog + 0.15)}]
        set devices_made($key) [list $cell $x1 $y1 $x2 $y2 $terminals]
    }
    return $devices_made($key)
}

# A terminal's landing: Metal1 from its contact to a via1, widened to the
# minimum Metal1 area. A gate, or a drain or source without a jog, lands
# 0.15 um from its contact on the side away from the other contacts (away -1
# below, 1 above), inside the contact's own Metal1 width. Returns the via's x
# and y.
proc landing {x y jog away} {
    set xv [expr {$x + $jog}]
    set yv $y
    if {$jog == 0} {
        set yv [expr {$y + 0.15 * $away}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08 * $away}] [expr {$x + 0.13}] [expr {$yv + 0.15 * $away}]
    } else {
        set side [expr {$jog > 0 ? 1 : -1}]
        rect metal1 $x [expr {$y - 0.08}] [expr {$xv - $side * 0.15}] [expr {$y + 0.08}]
        rect metal1 [expr {$xv - 0.15}] [expr {$y - 0.105}] [expr {$xv + 0.15}] [expr {$y + 0.105}]
    }
    via via1 $xv $yv
    return [list $xv $yv]
}

# ----------------------------------------------------------------------------
# Leaf geometry
# ----------------------------------------------------------------------------
# Heights from the leaf's bottom edge: substrate tie strip, bottom row,
# channel, top row, well tie strip. The bottom edge faces the middle of the
# ring.

proc geometry {tracks {bottom_height 0} {top_height 0}} {
    global pitch row_height
    if {$bottom_height == 0} { set bottom_height $row_height(n) }
    if {$top_height == 0}    { set top_height $row_height(p) }
    set g(bottom)  0.9
    set g(track0)  [expr {$g(bottom) + $bottom_height + 0.55}]
    set g(top)     [expr {$g(track0) + ([llength $tracks] - 1) * $pitch + 0.55 + $top_height}]
    set g(well)    [expr {$g(top) - $top_height - 0.1}]
    set g(ntap)    [expr {$g(top) + 0.6}]
    set g(height)  [expr {$g(ntap) + 0.75}]
    return [array get g]
}

proc track_y {tracks net {bottom_height 0}} {
    global pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} { error "no track for net $net" }
    return [expr {[dict get [geometry $tracks $bottom_height] track0] + $index * $pitch}]
}

# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------
# Draws the devices of a table and their wiring into cell name. Nets in edges
# run to both sides, or to the one side named with them, so that abutting
# leaves join them. Returns the width.

proc leaf {name devices tracks edges {extra 0} {bottom_height 0} {top_height 0}} {
    global device_gap margin spans row_height dropped source_depth drops risers
    array set g [geometry $tracks $bottom_height $top_height]
    set height(n) [expr {$bottom_height ? $bottom_height : $row_height(n)}]
    set height(p) [expr {$top_height ? $top_height : $row_height(p)}]
    cellname create $name
    load $name
    set next(n) $margin
    set next(p) $margin
    set terminals {}
    foreach {device model w l ng drain gate source} $devices {
        if {$model eq "top_space"} { set next(p) [expr {$next(p) + $w}] }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} { continue }
        lassign [device $model $w $l $ng] cell x1 y1 x2 y2 contacts
        load $name
        box values 0 0 0 0
        set row [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
        if {$y2 - $y1 > $height($row)} { error "$device of $name is taller than its row" }
        set ox [expr {$next($row) - $x1}]
        set oy [expr {$row eq "n" ? $g(bottom) - $y1 : $g(top) - $y2}]
        box position [um $ox] [um $oy]
        getcell $cell child 0 0
        set next($row) [expr {$ox + $x2 + $device_gap}]
        foreach contact $contacts {
            lassign $contact role x y jog joined
            lappend terminals [list $row [expr {$ox + $x}] [expr {$oy + $y}] $jog \
                                   [lindex [list $drain $source $gate] $role] $role \
                                   [lmap xj $joined {expr {$ox + $xj}}]]
        }
    }
    set width [expr {ceil((max($next(n), $next(p)) - $device_gap + $margin + $extra) * 100) / 100.0}]

    # Risers
    foreach terminal $terminals {
        lassign $terminal row x y jog net role joined
        set away [expr {($role == 2) == ($row eq "n") ? 1 : -1}]
        if {$joined ne {}} {
            rect metal1 [expr {[tcl::mathfunc::min {*}$joined] - 0.13}] $y \
                        [expr {max($x, [tcl::mathfunc::max {*}$joined]) + 0.13}] [expr {$y + 0.2 * $away}]
        }
        lassign [landing $x $y $jog $away] x y
        if {$net in $dropped && $name ne "nbm_source"} {
            if {$row ne "n" || [info exists drops($name,$net)]} { error "$net of $name cannot drop to the band" }
            vertical metal2 $x [expr {-$source_depth - 0.15}] [expr {$y + 0.15}]
            via via2 $x [expr {-$source_depth}]
            set drops($name,$net) $x
            continue
        }
        set yt [track_y $tracks $net $bottom_height]
        lappend reach($net) $x
        if {$row eq "n"} {
            vertical metal2 $x [expr {$y - 0.15}] [expr {$yt + 0.15}]
            via via2 $x $yt
        } else {
            stack_m2_m4 $x $y
            vertical metal4 $x [expr {$yt - 0.15}] [expr {$y + 0.15}]
            via via3 $x $yt
            lappend risers($name) [list $x $yt $net]
        }
    }

    # Tracks, reaching the tie risers at the left end
    lappend reach(VSS) 0.35
    lappend reach(VDD) 0.35
    foreach net $tracks {
        if {$net eq "-"} { continue }
        set xs {}
        if {[info exists reach($net)]} { set xs $reach($net) }
        foreach edge $edges {
            lassign $edge to side
            if {$to ne $net} { continue }
            if {$side ne "right"} { lappend xs -0.15 }
            if {$side ne "left"}  { lappend xs [expr {$width + 0.15}] }
        }
        if {$xs eq {}} { error "track $net of $name has nothing on it" }
        set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.15)}]
        set x2 [expr {min($width, max($x1 + 0.5, [tcl::mathfunc::max {*}$xs] + 0.15))}]
        horizontal metal3 [track_y $tracks $net $bottom_height] $x1 $x2
        set spans($name,$net) [list $x1 $x2]
    }

    # Substrate and well ties
    rect psd 0.3 0.1 [expr {$width - 0.3}] 0.5
    rect psc 0.45 0.17 [expr {$width - 0.45}] 0.43
    rect metal1 0 0.12 $width 0.48
    via via1 0.35 0.3
    vertical metal2 0.35 0.15 [expr {[track_y $tracks VSS $bottom_height] + 0.15}]
    via via2 0.35 [track_y $tracks VSS $bottom_height]
    rect nwell 0 $g(well) $width [expr {$g(ntap) + 0.5}]
    rect nsd 0.3 [expr {$g(ntap) - 0.2}] [expr {$width - 0.3}] [expr {$g(ntap) + 0.2}]
    rect nsc 0.45 [expr {$g(ntap) - 0.13}] [expr {$width - 0.45}] [expr {$g(ntap) + 0.13}]
    rect metal1 0 [expr {$g(ntap) - 0.18}] $width [expr {$g(ntap) + 0.18}]
    via via1 0.35 $g(ntap)
    stack_m2_m4 0.35 [expr {$g(ntap) - 0.45}]
    vertical metal2 0.35 [expr {$g(ntap) - 0.55}] [expr {$g(ntap) + 0.15}]
    vertical metal4 0.35 [expr {[track_y $tracks VDD $bottom_height] - 0.15}] [expr {$g(ntap) - 0.3}]
    via via3 0.35 [track_y $tracks VDD $bottom_height]
    return $width
}

# Metal3 that carries a leaf's track out to x.
proc extend {name tracks net x {bottom_height 0}} {
    global spans
    lassign $spans($name,$net) x1 x2
    set y [track_y $tracks $net $bottom_height]
    if {$x < $x1} { horizontal metal3 $y [expr {$x - 0.15}] $x1 }
    if {$x > $x2} { horizontal metal3 $y $x2 [expr {$x + 0.15}] }
}

# ----------------------------------------------------------------------------
# Delay capacitor
# ----------------------------------------------------------------------------
# The cap_cmim line of a table, centred on height y with its TopVia1 at xv,
# on the side of the plate that side names (-1 left, 1 right). The bottom
# plate reaches down to its net's track. The top plate leaves on a TopMetal1
# strap for the TopVia1, which drops to the top plate's track, or in a dummy
# lands on the bottom plate.

proc delay_cap {name devices tracks xv side y {shorted 0}} {
    global risers
    foreach {device model w l ng top gate bottom} $devices {
        if {$model eq "cap_cmim"} { break }
    }
    if {$model ne "cap_cmim"} { error "$name has no cap_cmim line" }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $name
    box values 0 0 0 0
    set half [expr {$w / 2 + 0.6}]
    set x [expr {$xv - $side * ($half + 0.52)}]
    box position [um $x] [um $y]
    getcell $cell child 0 0

    # Bottom plate
    set yb [track_y $tracks $bottom]
    rect metal5 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$y - $l / 2 - 0.5}]
    stack_m3_m5 $x $yb
    lappend risers($name) [list $x [expr {$yb - 0.15}] $bottom]

    # Top plate
    rect metal6 $x [expr {$y - 0.82}] [expr {$xv + $side * 0.82}] [expr {$y + 0.82}]
    via via5 $xv $y 0.62
    if {$shorted} {
        rect metal5 [expr {$x + $side * ($half - 0.1)}] [expr {$y - 0.31}] $xv [expr {$y + 0.31}]
    } else {
        stack_m3_m5 $xv $y
        extend $name $tracks $top $xv
    }
}

# ----------------------------------------------------------------------------
# Leaves of the ring
# ----------------------------------------------------------------------------

# Delay cell, with LAUNCH tied to launch and ARM to arm. The capacitor's
# TopVia1 drops 0.35 um left of the first ramp riser, so that the ramp track
# ends before the trip device's drain riser and no via stacks on another.
proc draw_cell {name launch arm} {
    global cell_devices cell_tracks trunks shared spans cap_via
    set devices [string map [list LAUNCH $launch ARM $arm] $cell_devices]
    set width [leaf $name $devices $cell_tracks [list {*}$trunks {*}$shared {TAP right}]]
    set cap_via [expr {[lindex $spans($name,ramp) 0] - 0.2}]
    delay_cap $name $devices $cell_tracks $cap_via -1 [track_y $cell_tracks ramp]
    return $width
}

# Tap buffer, with its output raised to Metal5 at its right end
proc draw_tapbuf {name} {
    global tapbuf_devices tapbuf_tracks cell_tracks trunks shared output_room
    foreach net [list {*}$trunks {*}$shared] {
        if {[lsearch $tapbuf_tracks $net] != [lsearch $cell_tracks $net]} {
            error "$net is on another track in the tap buffer than in the cell"
        }
    }
    set width [leaf $name $tapbuf_devices $tapbuf_tracks [list {*}$trunks {*}$shared {IN left}] $output_room]
    set x [expr {$width - 0.45}]
    set y [track_y $tapbuf_tracks OUT]
    extend $name $tapbuf_tracks OUT $x
    stack_m3_m5 $x $y
    rect metal5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    return $width
}

# Dummy of a leaf's table, each NMOS shorted to VSS and each PMOS to VDD. A
# dummy cell keeps the delay capacitor where the cell has it, shorted.
proc draw_dummy {name devices extra} {
    global cell_tracks trunks cap_via
    set tied {}
    foreach {device model w l ng drain gate source} $devices {
        set rail [expr {$model eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
        lappend tied $device $model $w $l $ng $rail $rail $rail
    }
    set tracks [lmap net $cell_tracks { expr {$net in $trunks ? $net : "-"} }]
    set width [leaf $name $tied $tracks $trunks $extra]
    if {[lsearch -exact $devices cap_cmim] >= 0} {
        delay_cap $name $tied $tracks $cap_via -1 [track_y $cell_tracks ramp] 1
    }
    return $width
}

# Shared source, drawn apart from the rows with rows of its own height
proc draw_source {name} {
    global source_devices source_tracks source_rows
    return [leaf $name $source_devices $source_tracks {} 0 {*}$source_rows]
}

# ----------------------------------------------------------------------------
# Ring floorplan
# ----------------------------------------------------------------------------
# Two rows of eight columns, each column a cell with its tap buffer on the
# right. Each row ends in a dummy cell, and a dummy tap buffer stands before
# its first cell. The second row is the first turned by 180 degrees about
# (turn_x, 0), so the buffers of both rows share the same columns. Between
# the rows lie each row's band of cell-to-cell wires and the shared source.
# The tap outputs leave on Metal5 through the buffer columns to the top edge,
# which faces the logic. The bias and supply lines leave through a spine on
# the left, and the bias decoupling stands at the right end.

set forward_depth   0.45  ;# band track of the wires from TAP to the next PREV
set backward_depth  1.49  ;# band track of the wires from TAP to the previous NEXT
set source_depth    [expr {$backward_depth + 4 * $pitch}]   ;# band line of SRC, four tracks below
set output_jog      1.0   ;# of each tap output at the middle line
set spine_pitch     1.0
set spine_nets      {NRST VSS VBT VDD VBP VBPC}   ;# from the ring outwards, NRST beside VSS
set decoupling_w    16    ;# one cap_cmim a bias line (um), about 0.5 pF
set decoupling_l    20.5

proc put {cell x y} {
    global turned
    lassign [place $x $y] px py
    box values 0 0 0 0
    box position [um $px] [um $py]
    if {$turned} {
        getcell $cell 180 child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# ----------------------------------------------------------------------------
# One row and its band
# ----------------------------------------------------------------------------
# Cell j's TAP rises from both band tracks; the forward wire runs to the next
# cell's PREV and the backward wire to the previous cell's NEXT. After the
# eighth cell both wires cross the middle to the other row, which is the same
# drawing turned, so the fold and the wrap are one shape.

proc row {first} {
    global cell_tracks spans pitch forward_depth backward_depth floorplan turn_x
    global source_depth drops
    dict with floorplan {}
    set y0 [expr {$H / 2}]
    put nbm_dummy_cell [expr {-$Wb - $Wc}] $y0
    put nbm_dummy_tapbuf [expr {-$Wb}] $y0
    put nbm_dummy_cell [expr {8 * $P}] $y0
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$j * $P}]
        set cell [expr {$j == 0 ? $first : "nbm_cell"}]
        put $cell $x $y0
        put nbm_tapbuf [expr {$x + $Wc}] $y0
        foreach {net pin depth} [list PREV $xp $forward_depth TAP $xt $backward_depth NEXT $xn $backward_depth] {
            set xpin [expr {$x + $pin}]
            set yt [expr {$y0 + [track_y $cell_tracks $net]}]
            lassign $spans($cell,$net) x1 x2
            horizontal metal3 $yt [expr {min($xpin - 0.15, $x + $x2)}] [expr {max($xpin + 0.15, $x + $x1)}]
            vertical metal4 $xpin [expr {$y0 - $depth - 0.15}] [expr {$yt + 0.15}]
            via via3 $xpin $yt
        }
        if {$j > 0} {
            via via3 [expr {$x + $xp}] [expr {$y0 - $forward_depth}]
            via via3 [expr {$x + $xt}] [expr {$y0 - $backward_depth}]
        }
        if {$j < 7} {
            via via3 [expr {$x + $xt}] [expr {$y0 - $forward_depth}]
            via via3 [expr {$x + $xn}] [expr {$y0 - $backward_depth}]
            horizontal metal3 [expr {$y0 - $forward_depth}] [expr {$x + $xt - 0.15}] [expr {$x + $P + $xp + 0.15}]
            horizontal metal3 [expr {$y0 - $backward_depth}] [expr {$x + $xn - 0.15}] [expr {$x + $P + $xt + 0.15}]
        }
    }

    # SRC line under the row, from the first cell's drop to the eighth's
    set xd $drops(nbm_cell,SRC)
    if {$drops($first,SRC) != $xd} { error "SRC drops elsewhere in $first than in nbm_cell" }
    horizontal metal3 [expr {$y0 - $source_depth}] [expr {$xd - 0.15}] [expr {7 * $P + $xd + 0.15}]

    # Fold to the other row
    set x [expr {7 * $P}]
    set far [expr {2 * $turn_x}]
    foreach {from to level depth} [list $xt $xp $fold_forward $forward_depth $xn $xt $fold_backward $backward_depth] {
        set x1 [expr {$x + $from}]
        set x2 [expr {$far - $to}]
        vertical metal4 $x1 [expr {$level - 0.15}] [expr {$y0 - $backward_depth}]
        via via3 $x1 $level
        horizontal metal3 $level [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}]
        via via3 $x2 $level
        vertical metal4 $x2 [expr {$depth - $y0}] [expr {$level + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Equal wires
# ----------------------------------------------------------------------------
# Every wire from a TAP to the next PREV, and every wire from a TAP to the
# previous NEXT, has the same length L, the fold and the wrap included. With
# the cell width Wc, the buffer width Wb, the row spacing H, the band depths
# f and g and the heights d of the PREV, TAP and NEXT tracks in the cell:
#
#     in a row   d_TAP + 2 f + (Wc + Wb + xp - xt) + d_PREV
#                d_TAP + 2 g + (Wc + Wb + xt - xn) + d_NEXT
#     fold       d_TAP + H + (Wc - xp - xt) + d_PREV
#                d_TAP + H + (xt + xn - Wc) + d_NEXT
#
# which hold for the pin positions below. The row spacing sets xp. A pin
# rises on Metal4 through the cell's lowest tracks, so it must clear every
# Metal4 riser of the top row that reaches below its track.

proc pins {Wc Wb H} {
    global cell_tracks forward_depth backward_depth risers
    set f $forward_depth
    set g $backward_depth
    foreach net {PREV TAP NEXT} { set d($net) [track_y $cell_tracks $net] }
    set xt [expr {($Wc - ($g - $f) + $d(PREV) - $d(NEXT)) / 2}]
    set xp [expr {($H - $Wb) / 2 - $f}]
    set xn [expr {2 * $Wc - 2 * $xt + $d(PREV) - $d(NEXT) - $xp}]
    set lengths [list \
        [expr {$d(TAP) + 2 * $f + $Wc + $Wb + $xp - $xt + $d(PREV)}] \
        [expr {$d(TAP) + 2 * $g + $Wc + $Wb + $xt - $xn + $d(NEXT)}] \
        [expr {$d(TAP) + $H + abs($Wc - $xp - $xt) + $d(PREV)}] \
        [expr {$d(TAP) + $H + abs($xt + $xn - $Wc) + $d(NEXT)}]]
    if {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths] > 0.001} {
        error "cell-to-cell wires differ: $lengths"
    }
    if {!(0 < $xp && $xp < $xt - 0.5 && $xt < $xn - 0.5 && $xn < $Wc)} {
        error "pins do not fit the cell: $xp $xt $xn"
    }
    foreach {net x} [list PREV $xp TAP $xt NEXT $xn] {
        foreach riser $risers(nbm_cell) {
            lassign $riser xr yr other
            if {$other ne $net && $yr < $d($net) + 0.15 && abs($x - $xr) < 0.41} {
                error "the $net pin at $x meets the Metal4 of $other at $xr"
            }
        }
    }
    return [list $xp $xt $xn [lindex $lengths 0]]
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

proc draw_ring {} {
    global floorplan turned turn_x pitch cell_tracks tapbuf_tracks source_tracks
    global cell_devices tapbuf_devices spans backward_depth output_jog
    global spine_pitch spine_nets decoupling_w decoupling_l source_rows output_room shared
    global source_depth drops

    # Leaves
    set Wc [draw_cell nbm_cell_first VDD VSS]
    draw_cell nbm_cell VSS VDD
    set Wb [draw_tapbuf nbm_tapbuf]
    draw_dummy nbm_dummy_cell $cell_devices 0
    draw_dummy nbm_dummy_tapbuf $tapbuf_devices $output_room
    set Ws [draw_source nbm_source]
    set Hc [dict get [geometry $cell_tracks] height]
    set Hs [dict get [geometry $source_tracks {*}$source_rows] height]

    # Floorplan
    set P [expr {$Wc + $Wb}]
    set H [expr {ceil(($source_depth + 0.6 + $Hs / 2) * 50) / 25.0}]
    lassign [pins $Wc $Wb $H] xp xt xn length
    if {$drops(nbm_cell,SRC) + 0.51 > $Wc - $xt - 0.15} {
        error "the SRC line of the eighth cell meets the fold"
    }
    set turn_x [expr {4 * $P - $Wb / 2}]
    set fold_forward [expr {$H / 2 - $backward_depth - $pitch}]
    set fold_backward [expr {$fold_forward - $pitch}]
    set floorplan [dict create Wc $Wc Wb $Wb P $P H $H xp $xp xt $xt xn $xn \
                  fold_forward $fold_forward fold_backward $fold_backward]
    set top [expr {$H / 2 + $Hc}]
    puts [format "cell %.2f x %.2f um, column pitch %.2f um, cell-to-cell wires %.2f um" $Wc $Hc $P $length]

    # Rows
    cellname create nbm_ring
    load nbm_ring
    box values 0 0 0 0
    foreach turned {0 1} first {nbm_cell_first nbm_cell} {
        row $first
    }
    set turned 0

    # Shared source in the middle, standing just right of a buffer column, so
    # that SRC leaves its cascode at once. In that column SRC reaches the SRC
    # lines of both rows, and NRST_B rises 1.865 um from the column's left
    # side into both rows, where it crosses no riser of the buffer.
    set column [expr {round(($turn_x - $Ws / 2 - $Wc - $Wb / 2) / $P)}]
    set xsrc [expr {$column * $P + $Wc + $Wb / 2}]
    set xs [expr {$xsrc + 0.7}]
    set ys [expr {-$Hs / 2}]
    put nbm_source $xs $ys
    foreach net {SRC NRST_B} x [list $xsrc [expr {$xsrc - $Wb / 2 + 1.865}]] \
            yrow [list [expr {$H / 2 - $source_depth}] [expr {$H / 2 + [track_y $cell_tracks NRST_B]}]] {
        set y [expr {$ys + [track_y $source_tracks $net [lindex $source_rows 0]]}]
        horizontal metal3 $y [expr {$x - 0.15}] [expr {$xs + [lindex $spans(nbm_source,$net) 0]}]
        vertical metal4 $x [expr {-$yrow - 0.15}] [expr {$yrow + 0.15}]
        foreach yy [list $yrow $y [expr {-$yrow}]] { via via3 $x $yy }
    }

    # Spine
    set x [expr {-$Wb - $Wc - 1.5}]
    foreach net $spine_nets {
        set points {}
        if {$net in $cell_tracks} {
            set y [expr {$H / 2 + [track_y $cell_tracks $net]}]
            foreach yy [list $y [expr {-$y}]] {
                horizontal metal3 $yy [expr {$x - 0.15}] [expr {-$Wb - $Wc + 0.5}]
                via via3 $x $yy
                lappend points $yy
            }
        }
        if {$net in $source_tracks} {
            set y [expr {$ys + [track_y $source_tracks $net [lindex $source_rows 0]]}]
            horizontal metal3 $y [expr {$x - 0.15}] [expr {$xs + [lindex $spans(nbm_source,$net) 0] + 0.3}]
            via via3 $x $y
            lappend points $y
        }
        vertical metal4 $x [expr {[tcl::mathfunc::min {*}$points] - 0.5}] [expr {[tcl::mathfunc::max {*}$points] + 0.5}] 0.4
        pin $net metal4 $x [tcl::mathfunc::max {*}$points]
        set x [expr {$x - $spine_pitch}]
    }

    # Bias decoupling at the right end: one cap_cmim a line, bottom plates on
    # the rows' VDD. VBT's stands beside the first row and VBPC's beside the
    # second, and VBP's beside VBPC's in a second column. Each top plate
    # leaves on a TopMetal1 strap for a TopVia1 on the left of its plate,
    # which drops to VBT's trunk in the first row or to the line's track in
    # the source.
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $decoupling_w l $decoupling_l]
    load nbm_ring
    box values 0 0 0 0
    set end [expr {8 * $P + $Wc}]
    set xv [expr {$end + 1.6}]
    set xc [expr {$xv + 1.2 + $decoupling_w / 2}]
    set xv2 [expr {$xc + $decoupling_w / 2 + 3.2}]
    set xc2 [expr {$xv2 + 1.2 + $decoupling_w / 2}]
    set yc [expr {$top - 0.3 - $decoupling_l / 2 - 0.6}]
    set yvdd [expr {$H / 2 + [track_y $cell_tracks VDD]}]
    set yvbt [expr {$H / 2 + [track_y $cell_tracks VBT]}]
    foreach net {VBPC VBP} via [list $xv $xv2] {
        set ybias($net) [expr {$ys + [track_y $source_tracks $net [lindex $source_rows 0]]}]
        horizontal metal3 $ybias($net) [expr {$xs + [lindex $spans(nbm_source,$net) 1]}] [expr {$via + 0.15}]
    }
    horizontal metal3 $yvbt [expr {$end - 0.5}] [expr {$xv + 0.15}]
    foreach x [list $xc $xc $xc2] y [list $yc -$yc -$yc] via [list $xv $xv $xv2] \
            target [list $yvbt $ybias(VBPC) $ybias(VBP)] supply [list $yvdd -$yvdd -$yvdd] {
        put $cap $x $y
        horizontal metal3 $supply [expr {$end - 0.5}] [expr {$x + 0.15}]
        stack_m3_m5 $x $supply
        rect metal6 [expr {$via - 0.82}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
        via via5 $via $y 0.62
        via via4 $via $y
        vertical metal4 $via [expr {min($y, $target) - 0.15}] [expr {max($y, $target) + 0.15}]
        via via3 $via $target
    }

    # Tap outputs: each leaves its buffer, meets the middle line, and rises to
    # the top edge. The first row's turns back on itself, so every output
    # wire has the same length.
    set yo [expr {$H / 2 + [track_y $tapbuf_tracks OUT]}]
    for {set j 0} {$j < 8} {incr j} {
        set xa [expr {$j * $P + $Wc + $Wb - 0.45}]
        set xb [expr {2 * $turn_x - $xa}]
        foreach k [list $j [expr {$j + 8}]] x [list $xa $xb] y [list $yo [expr {-$yo}]] \
                turn [list [expr {-$output_jog}] $output_jog] {
            vertical metal5 $x [expr {min($y, 0) - 0.1}] [expr {max($y, 0) + 0.1}]
            horizontal metal5 0 [expr {min($x, $x + $turn) - 0.1}] [expr {max($x, $x + $turn) + 0.1}] 0.2
            vertical metal5 [expr {$x + $turn}] -0.1 $top
            pin T$k metal5 [expr {$x + $turn}] [expr {$top - 0.1}]
        }
    }
    select top cell
    puts [format "ring %.2f x %.2f um" {*}[lrange [box size] 0 1]]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# A failed step stops Magic with exit status 1, so that make keeps no layout.
if {[catch {draw_ring; load nbm_ring; gds write build/nbm_ring.gds} problem]} {
    puts stderr "nbm_ring.tcl: $problem"
    exit 1
}
quit -noprompt
