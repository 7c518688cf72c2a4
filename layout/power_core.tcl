# power_core layout

if {[info exists env(POWER_CORE_GDS)]} { set gds_out $env(POWER_CORE_GDS) } else { set gds_out build/layout/power_core.gds }
drc off
load power_core -force
set topcell power_core
set serial 0

# Geometry helpers, coordinates in um
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

# Stack vias over one rectangle from metal "from" up to metal "to"
proc stack {x1 y1 x2 y2 from to} {
    for {set k $from} {$k < $to} {incr k} {
        set inset [expr {$k == 5 ? 0.3 : 0.0}]
        rect via$k [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc label_at {name layer x y} {
    box [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# Deep n-well with its ring around the box
# The kit's procedure draws the diffusion of the east side only around its
# contacts, so the two ends are filled in to match the other sides.
proc deep_nwell {x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    sg13g2::hvdeep_nwell_draw
    set xe [expr {$x2 + 0.03}]
    rect hvnsd [expr {$xe - 0.155}] [expr {$y1 - 0.185}] [expr {$xe + 0.155}] [expr {$y1 + 0.2}]
    rect hvnsd [expr {$xe - 0.155}] [expr {$y2 - 0.2}] [expr {$xe + 0.155}] [expr {$y2 + 0.185}]
    # widen the ring diffusion and its n-well a little on both sides: as drawn,
    # its ThickGateOx is 10 nm short of TGO.f and its n-well just meets NW.e1
    set a1 [expr {$x1 - 0.03}]
    set b1 [expr {$y1 - 0.03}]
    set a2 [expr {$x2 + 0.03}]
    set b2 [expr {$y2 + 0.03}]
    foreach {layer near far} {hvnsd 0.155 0.165 nwell 0.0 0.795} {
        foreach side {-1 1} {
            set p [expr {$side * $near}]
            set q [expr {$side * $far}]
            rect $layer [expr {$a1 - $far}] [expr {$b1 + $p}] [expr {$a2 + $far}] [expr {$b1 + $q}]
            rect $layer [expr {$a1 - $far}] [expr {$b2 + $p}] [expr {$a2 + $far}] [expr {$b2 + $q}]
            rect $layer [expr {$a1 + $p}] [expr {$b1 - $far}] [expr {$a1 + $q}] [expr {$b2 + $far}]
            rect $layer [expr {$a2 + $p}] [expr {$b1 - $far}] [expr {$a2 + $q}] [expr {$b2 + $far}]
        }
    }
}

# Place one kit transistor with its lower-left corner at x y
# The gate contact and guard ring sit further out than the generator's
# defaults: with those, the narrow devices break pSD.j, M1.b and V1.b.
proc device {type w l nf x y {extra {}}} {
    global topcell serial
    set name "m[incr serial]"
    set options [list guard 1 topc 0 botc 1 gate_ring 0 viagate 100 viasrc 100 viadrn 100 doports 1 \
        set_y_to_guard 1.1 gate_to_polycont 0.36]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w [expr {double($w) / $nf}] l $l nf $nf m 1 {*}$options {*}$extra
    set def [instance list celldef $name]
    load $def
    select top cell
    set cb [box values]
    set found {}
    set names [expr {$nf == 1 ? {D S G B} : {D0 S1 G0 B}}]
    foreach n $names { findlabel $n; lappend found [lrange [box values] 0 1] }
    load $topcell
    select cell $name
    move to [g $x] [g $y]
    select clear
    set dx [expr {[g $x] - [lindex $cb 0]}]
    set dy [expr {[g $y] - [lindex $cb 1]}]
    lassign $found d s gt b
    set pitch [expr {[lindex $s 0] - [lindex $d 0]}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {[lindex $d 0] + $dx + $k * $pitch}] }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {[lindex $gt 0] + $dx + $k * $pitch}] }
    return [dict create bbox [list [g $x] [g $y] [expr {[lindex $cb 2] + $dx}] [expr {[lindex $cb 3] + $dy}]] \
        stripes $stripes gates $gates yc [expr {[lindex $d 1] + $dy}] yg [expr {[lindex $gt 1] + $dy}] \
        margin [expr {[lindex $b 1] - [lindex $cb 1]}]]
}

# MIM capacitor drawn from plain layers, lower-left of the MIM at x y
proc mim {x y w h {stripes 1}} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $h + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $h}]
    set n [expr {max(1, $stripes)}]
    set step [expr {($w - 4.0) / $n}]
    for {set k 0} {$k < $n} {incr k} {
        set cx [expr {$x + 2.0 + ($k + 0.5) * $step}]
        rect mimcc [expr {$cx - 0.6}] [expr {$y + 1.0}] [expr {$cx + 0.6}] [expr {$y + $h - 1.0}]
    }
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $w - 0.8}] [expr {$y + $h - 0.8}]
}

# Row of small transistors, m3 tracks above for drains and sources, below for gates
# A device is {type w l nf drain gate source ?body? ?isolated?}. Its even stripes
# are sources, so the outer stripes of a device with an even finger count are too.
proc row {x y devices top bottom rails {mims {}} {iso_size 20.0}} {
    set nbottom 11
    set hdev 16.0
    set tb [dict create]
    set k 0
    foreach net $bottom { dict set tb $net [expr {$y + 0.45 + $k * 0.8}]; incr k }
    set ydev [expr {$y + 0.45 + $nbottom * 0.8 + 1.0}]
    set conns {}
    set cx [expr {$x + 1.5}]
    set iso_open 0
    set isolated {}
    set gate_nets [lsort -unique [lmap spec $devices {lindex $spec 5}]]
    set jumped {}
    foreach spec $devices {
        lassign $spec type w l nf drain gate source body iso
        if {$body eq ""} { set body $source }
        if {$iso eq ""} { set iso 0 }
        if {$iso && !$iso_open} { set cx [expr {$cx + 3.0}]; set iso_open 1; set iso_x0 $cx }
        if {!$iso && $iso_open} { lappend isolated $iso_x0; set cx [expr {max($cx, $iso_x0 + $iso_size + 4.0)}]; set iso_open 0 }
        set d [device $type $w $l $nf [expr {$cx + ($iso ? 2.5 : 0)}] [expr {$ydev + ($iso ? 2.5 : 0)}]]
        lassign [dict get $d bbox] bx1 by1 bx2 by2
        set cx [expr {$bx2 + 2.0 + ($iso ? 2.5 : 0)}]
        set yc [dict get $d yc]
        set m [dict get $d margin]
        set k 0
        foreach sx [dict get $d stripes] {
            lappend conns [list $sx [expr {($k % 2) ? $drain : $source}] top $yc]
            rect m1 [expr {$sx - 0.15}] [expr {$yc - 0.1}] [expr {$sx + 0.15}] [expr {$yc + 0.3}]
            incr k
        }
        foreach gx [dict get $d gates] { lappend conns [list $gx $gate bottom [dict get $d yg]] }
        # body ring to the source, or to a net of its own
        set sx [lindex [dict get $d stripes] 0]
        if {$body eq $source} {
            rect m1 [expr {$bx1 + $m - 0.13}] [expr {$yc - 0.13}] $sx [expr {$yc + 0.13}]
        } else {
            set rx [expr {$bx1 + $m}]
            set ry [expr {$by2 - $m}]
            rect via1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.25}]
            lappend conns [list $rx $body top $ry]
        }
        # jumper from drain track to gate track right after the first driver of a net,
        # which keeps both tracks short
        if {!$iso && [lsearch $gate_nets $drain] >= 0 && [lsearch $jumped $drain] < 0} {
            lappend conns [list [expr {$cx - 1.0}] $drain jump 0]
            lappend jumped $drain
            set cx [expr {$cx + 0.6}]
        }
    }
    if {$iso_open} { lappend isolated $iso_x0; set cx [expr {max($cx, $iso_x0 + $iso_size + 4.0)}] }

    # capacitors: top plate to the left, bottom plate to the right
    foreach spec $mims {
        lassign $spec size topnet botnet
        set cx [expr {$cx + 3.0}]
        set mx [expr {$cx + 3.0}]
        set my [expr {$ydev + 1.0}]
        mim $mx $my $size $size [expr {max(1, int($size / 6))}]
        rect m6 [expr {$mx - 3.6}] [expr {$my + 0.8}] [expr {$mx + 1.0}] [expr {$my + 3.0}]
        rect m5 [expr {$mx - 3.6}] [expr {$my + 0.8}] [expr {$mx - 2.0}] [expr {$my + 3.0}]
        rect via5 [expr {$mx - 3.5}] [expr {$my + 1.0}] [expr {$mx - 2.1}] [expr {$my + 2.8}]
        stack [expr {$mx - 3.3}] [expr {$my + 1.5}] [expr {$mx - 2.3}] [expr {$my + 2.5}] 2 5
        lappend conns [list [expr {$mx - 2.8}] $topnet top [expr {$my + 2.0}]]
        set bx [expr {$mx + $size + 0.6}]
        rect m5 $bx [expr {$my + 0.8}] [expr {$bx + 2.6}] [expr {$my + 3.0}]
        stack [expr {$bx + 1.2}] [expr {$my + 1.5}] [expr {$bx + 2.2}] [expr {$my + 2.5}] 2 5
        lappend conns [list [expr {$bx + 1.7}] $botnet top [expr {$my + 2.0}]]
        set cx [expr {$bx + 5.0}]
    }

    # jumpers for the other nets that are both gates and drains
    set topnets [lsort -unique [concat $rails [lmap c $conns {if {[lindex $c 2] eq "top"} {lindex $c 1} else continue}]]]
    set botnets [lsort -unique [lmap c $conns {if {[lindex $c 2] eq "bottom"} {lindex $c 1} else continue}]]
    foreach net $bottom {
        if {[lsearch $topnets $net] >= 0 && [lsearch $botnets $net] >= 0 && [lsearch $jumped $net] < 0} {
            set cx [expr {$cx + 0.6}]
            lappend conns [list $cx $net jump 0]
        }
    }
    set x2 [expr {$cx + 1.5}]

    # top tracks
    set tt [dict create]
    set cur [expr {$ydev + $hdev + 1.5}]
    foreach net $top {
        set wt [expr {[lsearch $rails $net] >= 0 ? 1.2 : 0.3}]
        dict set tt $net [list [expr {$cur + $wt / 2}] $wt]
        set cur [expr {$cur + $wt + 0.5}]
    }

    # deep n-well of the isolated group at the size of the schematic's isolbox, ring on VHI
    foreach ix1 $isolated {
        deep_nwell $ix1 $ydev [expr {$ix1 + $iso_size}] [expr {$ydev + $iso_size}]
        set ry [expr {$ydev + $iso_size + 0.03}]
        set rx [expr {$ix1 + 1.0}]
        rect via1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.25}]
        lappend conns [list $rx VHI top $ry]
    }

    # verticals on metal2
    foreach c $conns {
        lassign $c px net side yf
        if {$side in {top jump}} {
            set tc [lindex [dict get $tt $net] 0]
            set y0 [expr {$side eq "jump" ? [dict get $tb $net] : $yf}]
            rect m2 [expr {$px - 0.1}] [expr {min($y0, $tc - 0.2)}] [expr {$px + 0.1}] [expr {max($y0, $tc + 0.2)}]
            rect via2 [expr {$px - 0.1}] [expr {$tc - 0.15}] [expr {$px + 0.1}] [expr {$tc + 0.15}]
        }
        if {$side in {bottom jump}} {
            set tc [dict get $tb $net]
            set y1 [expr {$side eq "jump" ? $tc : $yf}]
            rect m2 [expr {$px - 0.1}] [expr {$tc - 0.2}] [expr {$px + 0.1}] $y1
            rect via2 [expr {$px - 0.1}] [expr {$tc - 0.15}] [expr {$px + 0.1}] [expr {$tc + 0.15}]
        }
    }

    # tracks on metal3
    set spans [dict create]
    foreach c $conns {
        lassign $c px net side
        foreach s [expr {$side eq "jump" ? {top bottom} : [list $side]}] {
            if {[dict exists $spans $s,$net]} {
                lassign [dict get $spans $s,$net] a b
                dict set spans $s,$net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
            } else { dict set spans $s,$net [list $px $px] }
        }
    }
    foreach net $rails { dict set spans top,$net [list $x $x2] }
    dict for {key span} $spans {
        lassign [split $key ,] s net
        lassign $span a b
        if {$s eq "top"} { lassign [dict get $tt $net] tc wt } else { set tc [dict get $tb $net]; set wt 0.3 }
        if {[lsearch $rails $net] >= 0} {
            rect m3 $x [expr {$tc - $wt / 2}] $x2 [expr {$tc + $wt / 2}]
        } else {
            rect m3 [expr {$a - 0.3}] [expr {$tc - $wt / 2}] [expr {$b + 0.3}] [expr {$tc + $wt / 2}]
            dict set spans $key [list [expr {$a - 0.3}] [expr {$b + 0.3}]]
        }
    }
    return [dict create x1 $x x2 $x2 top $tt bottom $tb spans $spans ytop $cur]
}

# Power switch with m3 bands over its fingers: odd stripes (drain) above, even (source) below
proc power_switch {type w l nf x y} {
    set d [device $type $w $l $nf $x $y [list gate_ring 1 topc 1 botc 1 viagate 0 set_y_to_guard 0.6 gate_to_polycont 0.3]]
    set s [dict get $d stripes]
    set yc [dict get $d yc]
    set hw [expr {double($w) / $nf / 2.0}]
    set xs0 [lindex $s 0]
    set xs1 [lindex $s end]
    rect m3 [expr {$xs0 - 0.1}] [expr {$yc + 0.4}] [expr {$xs1 + 0.1}] [expr {$yc + $hw - 0.4}]
    rect m3 [expr {$xs0 - 0.1}] [expr {$yc - $hw + 0.4}] [expr {$xs1 + 0.1}] [expr {$yc - 0.4}]
    set k 0
    foreach sx $s {
        if {$k % 2} {
            rect via2 [expr {$sx - 0.1}] [expr {$yc + 0.5}] [expr {$sx + 0.1}] [expr {$yc + $hw - 0.5}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$yc - $hw + 0.5}] [expr {$sx + 0.1}] [expr {$yc - 0.5}]
        }
        incr k
    }
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    set m [dict get $d margin]
    dict set d upper [list [expr {$yc + 0.4}] [expr {$yc + $hw - 0.4}]]
    dict set d lower [list [expr {$yc - $hw + 0.4}] [expr {$yc - 0.4}]]
    dict set d guard [list [expr {$bx1 + $m}] [expr {$by1 + $m}] [expr {$bx2 - $m}] [expr {$by2 - $m}]]
    dict set d gate_y [expr {$yc - $hw - 0.3}]
    return $d
}

# Riser on metal4 from a band over the fingers
proc band_riser {d band y_to} {
    set s [dict get $d stripes]
    lassign [dict get $d $band] y1 y2
    set x1 [expr {[lindex $s 0] + 1.5}]
    set x2 [expr {[lindex $s end] - 1.5}]
    rect via3 $x1 [expr {$y1 + 0.2}] $x2 [expr {$y2 - 0.2}]
    rect m4 $x1 $y1 $x2 $y2
    # Metal4 wider than 30 um needs slits, so a wide riser is split in two
    if {$x2 - $x1 > 28.0} {
        set xm [expr {($x1 + $x2) / 2}]
        rect m4 $x1 [expr {min($y1, $y_to)}] [expr {$xm - 1.0}] [expr {max($y2, $y_to)}]
        rect m4 [expr {$xm + 1.0}] [expr {min($y1, $y_to)}] $x2 [expr {max($y2, $y_to)}]
    } else {
        rect m4 $x1 [expr {min($y1, $y_to)}] $x2 [expr {max($y2, $y_to)}]
    }
    return [list $x1 $x2]
}

# Riser on metal4 from a band carried sideways on metal3
proc side_riser {d band side offset width y_to} {
    set s [dict get $d stripes]
    lassign [dict get $d $band] y1 y2
    if {$side eq "left"} {
        set xa [expr {[lindex $s 0] - $offset - $width}]
        set xb [expr {[lindex $s 0] - $offset}]
        rect m3 $xa $y1 [lindex $s 0] $y2
    } else {
        set xa [expr {[lindex $s end] + $offset}]
        set xb [expr {$xa + $width}]
        rect m3 [lindex $s end] $y1 $xb $y2
    }
    rect via3 [expr {$xa + 0.2}] [expr {$y1 + 0.2}] [expr {$xb - 0.2}] [expr {$y2 - 0.2}]
    rect m4 $xa [expr {min($y1, $y_to)}] $xb [expr {max($y2, $y_to)}]
    return [list $xa $xb]
}

# Land a metal4 riser on a top-metal rail or bus
proc land {x1 x2 rail} {
    lassign $rail y1 y2
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 [expr {$y1 + 1.0}] $x2 [expr {$y2 - 1.0}]
    rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 1.2}] [expr {$x2 - 0.2}] [expr {$y2 - 1.2}]
    if {$x2 - $x1 >= 1.6} {
        rect via5 [expr {$x1 + 0.2}] [expr {$y1 + 1.2}] [expr {$x2 - 0.2}] [expr {$y2 - 1.2}]
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        rect m5 [expr {$xm - 0.8}] [expr {$y1 + 1.0}] [expr {$xm + 0.8}] [expr {$y2 - 1.0}]
        rect via5 [expr {$xm - 0.6}] [expr {$y1 + 1.2}] [expr {$xm + 0.6}] [expr {$y2 - 1.2}]
    }
}

# Riser from a slice track (metal3) to a top-metal rail
proc track_riser {x track rail} {
    lassign $track yc wt
    rect via3 [expr {$x - 0.4}] [expr {$yc - $wt / 2}] [expr {$x + 0.4}] [expr {$yc + $wt / 2}]
    rect m4 [expr {$x - 0.4}] [expr {$yc - $wt / 2}] [expr {$x + 0.4}] [lindex $rail 1]
    land [expr {$x - 0.4}] [expr {$x + 0.4}] $rail
}

# Stretch a slice track on metal3 so that it reaches x
proc reach {r net x} {
    lassign [dict get $r top $net] yc wt
    lassign [dict get $r spans top,$net] a b
    rect m3 [expr {min($a, $x - 0.6)}] [expr {$yc - $wt / 2}] [expr {max($b, $x + 0.6)}] [expr {$yc + $wt / 2}]
}

# Metal2 line from a switch gate ring down to the driver output track
proc gate_line {d r net {name ""}} {
    set s [dict get $d stripes]
    set xm [expr {([lindex $s 0] + [lindex $s end]) / 2.0}]
    set yg [dict get $d gate_y]
    lassign [dict get $r top $net] yc wt
    reach $r $net $xm
    rect m1 [expr {$xm - 0.6}] [expr {$yg - 0.4}] [expr {$xm + 0.6}] [expr {$yg + 0.1}]
    rect m2 [expr {$xm - 0.6}] [expr {$yg - 0.4}] [expr {$xm + 0.6}] [expr {$yg + 0.1}]
    rect via1 [expr {$xm - 0.5}] [expr {$yg - 0.3}] [expr {$xm + 0.5}] [expr {$yg + 0.0}]
    rect m2 [expr {$xm - 0.5}] [expr {$yc - 0.2}] [expr {$xm + 0.5}] [expr {$yg + 0.1}]
    rect via2 [expr {$xm - 0.5}] [expr {$yc - $wt / 2}] [expr {$xm + 0.5}] [expr {$yc + $wt / 2}]
    if {$name ne ""} { label_at $name m2 $xm [expr {$yg - 2.0}] }
}

# Guard ring of a switch to a rail through a riser at its lower-left corner
proc body_riser {d rail} {
    lassign [dict get $d guard] gx1 gy1
    set x1 [expr {$gx1 - 0.6}]
    set y1 [expr {$gy1 - 0.6}]
    foreach layer {m1 m2 m3} { rect $layer $x1 $y1 [expr {$gx1 + 0.08}] [expr {$gy1 + 0.08}] }
    stack [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$gx1 - 0.16}] [expr {$gy1 - 0.16}] 1 4
    rect m4 [expr {$x1 - 0.2}] [lindex $rail 1] [expr {$gx1 + 0.2}] [expr {$gy1 + 0.08}]
    land [expr {$x1 - 0.2}] [expr {$gx1 + 0.2}] $rail
}

# ---------------------------------------------------------------------------
# Floorplan

set rail_y [dict create VIN {55 75} VOUT {80 100} VSS {105 125} VHI {130 150}]
set bus_y [dict create T1 {195 210} B1 {215 230} T2 {235 250} B2 {255 270}]
set switch_y 160.0

# Level shifter and gate driver devices
set shifter {
    {sg13_lv_pmos 0.6 0.13 1 INB IN VDD}
    {sg13_lv_nmos 0.3 0.13 1 INB IN VSS}
    {sg13_lv_pmos 0.3 0.13 1 INS IN VDD}
    {sg13_lv_nmos 0.15 4 1 INS IN VSS}
    {sg13_lv_pmos 0.6 0.13 1 IND INS VDD}
    {sg13_lv_nmos 0.3 0.13 1 IND INS VSS}
    {sg13_hv_pmos 0.5 0.5 1 A OUT VHI}
    {sg13_hv_nmos 4 0.45 2 A IND VSS}
    {sg13_hv_pmos 0.5 0.5 1 OUT A VHI}
    {sg13_hv_nmos 4 0.45 2 OUT INB VSS}
    {sg13_hv_pmos 1 0.4 1 OUTB OUT VHI}
    {sg13_hv_nmos 0.3 0.45 1 OUTB OUT VSS}
}
proc driver {in mid out} {
    return [list \
        [list sg13_hv_pmos 2 0.4 1 $mid $in VHI] \
        [list sg13_hv_nmos 0.6 0.45 1 $mid $in VSS] \
        [list sg13_hv_pmos 16 0.4 4 $out $mid VHI] \
        [list sg13_hv_nmos 5 0.45 2 $out $mid VSS]]
}
set shifter_top {VHI VSS VDD INB INS IND A OUT OUTB}
set shifter_bottom {IN INB INS IND A OUT OUTB}

# Switches in x order: name, type, width, fingers, drain, source, driver input, slice kind
set plan {
    S1  sg13_hv_pmos 400 40 T1 VIN  OUTB
    S3  sg13_hv_pmos 400 40 T1 VOUT OUTB
    S10 sg13_hv_pmos 400 40 B1 VIN  OUTB
    S6  sg13_hv_pmos 400 40 B1 VOUT OUTB
    S8  sg13_hv_nmos 200 20 B1 VSS  OUT
    S5  sg13_hv_nmos 400 40 T2 B1   S5
    S2  sg13_hv_pmos 400 40 T2 VIN  OUTB
    S4  sg13_hv_pmos 400 40 T2 VOUT OUTB
    S11 sg13_hv_pmos 400 40 B2 VIN  OUTB
    S7  sg13_hv_pmos 400 40 B2 VOUT OUTB
    S9  sg13_hv_nmos 200 20 B2 VSS  OUT
}

set x 40.0
set rail_ties {}
foreach {name type w nf drain source input} $plan {
    set k [string range $name 1 end]
    set gate G$k

    # slice of shifter and driver
    if {$input eq "S5"} {
        # X5 is made from X5B by the inverter right after its driver, so the
        # edge that lifts G5 never comes before the holding device is off
        set devices [concat $shifter [driver OUTB MID2 X5B] {
            {sg13_hv_pmos 16 0.4 4 X5 X5B VHI}
            {sg13_hv_nmos 5 0.45 2 X5 X5B VSS}
            {sg13_hv_nmos 20 0.45 4 G5 GB B1 B1 1}
            {sg13_hv_nmos 2 0.45 1 GB G5 B1 B1 1}
        }]
        set r [row $x 0 [string map {" IN " " SW5 "} $devices] \
            [concat $shifter_top {MID2 X5B X5 GB B1 G5}] \
            [concat SW5 [lrange $shifter_bottom 1 end] {MID2 X5B GB G5}] {VHI VSS VDD} \
            {{26 G5 X5} {14 GB X5B}}]
        # inner gate named for the stress benches
        label_at GB5 m3 [expr {[lindex [dict get $r spans top,GB] 0] + 0.2}] [lindex [dict get $r top GB] 0]
    } else {
        set devices [concat $shifter [driver $input MID $gate]]
        set r [row $x 0 [string map [list " IN " " SW$k "] $devices] \
            [concat $shifter_top [list MID $gate]] [concat [list SW$k] [lrange $shifter_bottom 1 end] MID] {VHI VSS VDD}]
    }
    label_at SW$k m3 [expr {[lindex [dict get $r spans bottom,SW$k] 0] + 0.2}] [dict get $r bottom SW$k]

    # switch above the left part of its slice
    set sx [expr {$x + 8.0}]
    if {$input eq "S5"} {
        set d [power_switch $type $w 0.45 $nf [expr {$sx + 14.0}] [expr {$switch_y + 3.0}]]
        lassign [dict get $d guard] gx1 gy1 gx2 gy2
        set cxm [expr {($gx1 + $gx2) / 2}]
        set cym [expr {($gy1 + $gy2) / 2}]
        deep_nwell [expr {$cxm - 30.0}] [expr {$cym - 30.0}] [expr {$cxm + 30.0}] [expr {$cym + 30.0}]
        lassign [band_riser $d upper [lindex [dict get $bus_y T2] 1]] a b
        land $a $b [dict get $bus_y T2]
        lassign [side_riser $d lower left 8.0 6.0 [lindex [dict get $bus_y B1] 1]] a b
        land $a $b [dict get $bus_y B1]
        set ly [lindex [dict get $d lower] 0]
        # short pad: a wide piece beside the gate ring over more than 1 um breaks M1.e
        foreach layer {m1 m2} { rect $layer [expr {$gx1 - 0.6}] [expr {$ly + 0.4}] [expr {$gx1 - 0.06}] [expr {$ly + 1.3}] }
        stack [expr {$gx1 - 0.5}] [expr {$ly + 0.5}] [expr {$gx1 - 0.16}] [expr {$ly + 1.2}] 1 3
        set nx [expr {$cxm + 30.0 + 0.03}]
        stack [expr {$nx - 0.15}] [expr {$gy1}] [expr {$nx + 0.15}] [expr {$gy1 + 1.0}] 1 4
        rect m4 [expr {$nx - 0.4}] [lindex [dict get $rail_y VHI] 1] [expr {$nx + 0.4}] [expr {$gy1 + 1.0}]
        land [expr {$nx - 0.4}] [expr {$nx + 0.4}] [dict get $rail_y VHI]
        gate_line $d $r G5 G5
        set bx [expr {[dict get $r x2] - 6.0}]
        reach $r B1 $bx
        track_riser $bx [dict get $r top B1] [dict get $bus_y B1]
    } else {
        set d [power_switch $type $w 0.45 $nf $sx $switch_y]
        lassign [band_riser $d upper [lindex [dict get $bus_y $drain] 1]] a b
        land $a $b [dict get $bus_y $drain]
        lassign [band_riser $d lower [lindex [dict get $rail_y $source] 0]] a b
        land $a $b [dict get $rail_y $source]
        body_riser $d [dict get $rail_y [expr {$type eq "sg13_hv_pmos" ? "VHI" : "VSS"}]]
        gate_line $d $r $gate $gate
    }

    # shifter rails to the top-metal rails
    set tx [expr {[dict get $r x2] - 3.0}]
    track_riser $tx [dict get $r top VHI] [dict get $rail_y VHI]
    track_riser [expr {$tx - 1.6}] [dict get $r top VSS] [dict get $rail_y VSS]
    set x [dict get $r x2]
}
set switches_end $x

# Gate-drive rail switches and the output precharge
set x $switches_end
foreach {port gate source} {VHIIN GVIN VIN VHIOUT GVOUT VOUT} {
    set devices [concat $shifter [driver OUTB MID $gate]]
    set r [row $x 0 [string map [list " IN " " $port "] $devices] \
        [concat $shifter_top [list MID $gate]] [concat [list $port] [lrange $shifter_bottom 1 end] MID] {VHI VSS VDD}]
    label_at $port m3 [expr {[lindex [dict get $r spans bottom,$port] 0] + 0.2}] [dict get $r bottom $port]
    set d [power_switch sg13_hv_pmos 300 0.45 30 [expr {$x + 8.0}] $switch_y]
    lassign [band_riser $d lower [lindex [dict get $rail_y $source] 0]] a b
    land $a $b [dict get $rail_y $source]
    lassign [side_riser $d upper right 4.0 6.0 [lindex [dict get $rail_y VHI] 0]] a b
    land $a $b [dict get $rail_y VHI]
    body_riser $d [dict get $rail_y VHI]
    gate_line $d $r $gate
    set tx [expr {[dict get $r x2] - 3.0}]
    track_riser $tx [dict get $r top VHI] [dict get $rail_y VHI]
    track_riser [expr {$tx - 1.6}] [dict get $r top VSS] [dict get $rail_y VSS]
    dict set rail_slices $gate $r
    dict set rail_switches $gate $d
    set x [dict get $r x2]
}

set devices [concat [string map {" IN " " PRE "} $shifter] {
    {sg13_hv_nmos 2 2 1 IB IB VSS}
    {sg13_hv_nmos 40 2 4 NS IB VSS}
    {sg13_hv_nmos 4 0.45 1 PD OUT NS VSS}
    {sg13_hv_pmos 4 1 1 PD PD VIN VHI}
    {sg13_hv_pmos 100 1 10 VOUT PD VIN VHI}
    {sg13_hv_pmos 2 0.45 1 PD OUT VHI}
    {sg13_hv_pmos 10 0.45 1 VHI VOUT VIN VHI}
    {sg13_hv_pmos 10 0.45 1 VHI VIN VOUT VHI}
}]
set r [row $x 0 $devices [concat $shifter_top {IB NS PD VIN VOUT}] \
    [concat PRE [lrange $shifter_bottom 1 end] {IB PD VIN VOUT}] {VHI VSS VDD}]
label_at PRE m3 [expr {[lindex [dict get $r spans bottom,PRE] 0] + 0.2}] [dict get $r bottom PRE]
lassign [dict get $r spans top,IB] a b
label_at IBPRE m3 [expr {$a + 0.2}] [lindex [dict get $r top IB] 0]
set tx [expr {[dict get $r x2] - 3.0}]
track_riser $tx [dict get $r top VHI] [dict get $rail_y VHI]
track_riser [expr {$tx - 1.6}] [dict get $r top VSS] [dict get $rail_y VSS]
foreach net {VIN VOUT} offset {4.6 6.2} {
    reach $r $net [expr {$tx - $offset}]
    track_riser [expr {$tx - $offset}] [dict get $r top $net] [dict get $rail_y $net]
}
lassign [dict get $r top VDD] vy
label_at VDD m3 [expr {$tx - 8.0}] $vy
set drive_end [dict get $r x2]
set precharge_vdd [dict get $r top VDD]

# ---------------------------------------------------------------------------
# Sleep keeper of the gate-drive rail, two rows above the rail switches
# Row A holds the sleep detect, the top-plate parking switches, the gates and
# the two sleep rail switches. Row B holds the comparator with its long sinks.

# Riser from a slice track down to a top-metal rail below it
proc down_riser {x track rail} {
    lassign $track yc wt
    rect via3 [expr {$x - 0.4}] [expr {$yc - $wt / 2}] [expr {$x + 0.4}] [expr {$yc + $wt / 2}]
    rect m4 [expr {$x - 0.4}] [lindex $rail 0] [expr {$x + 0.4}] [expr {$yc + $wt / 2}]
    land [expr {$x - 0.4}] [expr {$x + 0.4}] $rail
}

# Stretch a gate track on metal3 so that it reaches x
proc reach_bottom {r net x} {
    set yc [dict get $r bottom $net]
    lassign [dict get $r spans bottom,$net] a b
    rect m3 [expr {min($a, $x - 0.6)}] [expr {$yc - 0.15}] [expr {max($b, $x + 0.6)}] [expr {$yc + 0.15}]
}

# Metal4 line between two metal3 tracks at x
proc link {x y1 y2} {
    foreach y [list $y1 $y2] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
    }
    rect m4 [expr {$x - 0.4}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.4}] [expr {max($y1, $y2) + 0.15}]
}

# Row A, clear of the side riser of the VOUT rail switch
set keeper_x [expr {[lindex [dict get [dict get $rail_switches GVOUT] bbox] 2] + 11.0}]
set keeper_y 152.0
set devices {
    {sg13_hv_pmos 0.5 0.45 1 SLEEPB GVIN VHI}
    {sg13_hv_pmos 0.5 0.45 1 SLEEPB GVOUT VHI}
    {sg13_hv_nmos 0.3 0.45 1 SLEEPB GVIN NSL VSS}
    {sg13_hv_nmos 0.3 0.45 1 NSL GVOUT VSS}
    {sg13_hv_pmos 0.5 0.45 1 SLEEP SLEEPB VHI}
    {sg13_hv_nmos 0.3 0.45 1 SLEEP SLEEPB VSS}
    {sg13_hv_pmos 10 0.45 2 T1 SLEEPB VOUT VHI}
    {sg13_hv_pmos 10 0.45 2 T2 SLEEPB VOUT VHI}
    {sg13_hv_pmos 0.5 0.45 1 CXD CXB VHI}
    {sg13_hv_nmos 0.3 0.45 1 CXD CXB VSS}
    {sg13_hv_pmos 0.5 0.45 1 GKIN CXD VHI}
    {sg13_hv_pmos 0.5 0.45 1 GKIN SLEEP VHI}
    {sg13_hv_nmos 0.3 0.45 1 GKIN CXD NKA VSS}
    {sg13_hv_nmos 0.3 0.45 1 NKA SLEEP VSS}
    {sg13_hv_pmos 0.5 0.45 1 GKOUT CXB VHI}
    {sg13_hv_pmos 0.5 0.45 1 GKOUT SLEEP VHI}
    {sg13_hv_nmos 0.3 0.45 1 GKOUT CXB NKB VSS}
    {sg13_hv_nmos 0.3 0.45 1 NKB SLEEP VSS}
    {sg13_hv_pmos 10 0.45 2 VHI GKIN VIN VHI}
    {sg13_hv_pmos 10 0.45 2 VHI GKOUT VOUT VHI}
}
set row_a [row $keeper_x $keeper_y $devices \
    {VHI VSS SLEEPB NSL SLEEP T1 T2 CXD GKIN NKA GKOUT NKB VIN VOUT} \
    {GVIN GVOUT SLEEPB SLEEP CXB CXD GKIN GKOUT} {VHI VSS}]

# Row B above it
# Each sink sits just left of the device on its drain, and the first
# inverter sits beside the comparator, so that CX stays short: it falls on
# the sink current alone. Its inverse CXB goes over to row A.
set devices {
    {sg13_hv_nmos 0.15 80 1 CX VDD VSS}
    {sg13_hv_pmos 1 1 1 CX CG CB VHI}
    {sg13_hv_pmos 0.5 0.45 1 CXB CX VHI}
    {sg13_hv_nmos 0.3 0.45 1 CXB CX VSS}
    {sg13_hv_pmos 1 0.45 1 CB SLEEPB VIN VHI}
    {sg13_hv_pmos 1 0.45 1 CA SLEEPB VOUT VHI}
    {sg13_hv_nmos 0.15 80 1 CG VDD VSS}
    {sg13_hv_pmos 2 1 1 CG CG CA VHI}
}
set row_b [row $keeper_x [expr {[dict get $row_a ytop] + 3.0}] $devices \
    {VHI VSS CA CG VIN VOUT CB CX CXB} {SLEEPB CX CG VDD} {VHI VSS}]

# Rails and inputs of both rows, row A's risers clear of the link of CXB
lassign [dict get $row_b spans top,CXB] cx_a cx_b
set cxb_x [expr {($cx_a + $cx_b) / 2}]
set a_end [expr {max([dict get $row_a x2], $cxb_x + 10.0)}]
set b_end [expr {max([dict get $row_b x2], $a_end + 14.0)}]
foreach net {VHI VSS VIN VOUT} offset {3.0 4.6 6.2 7.8} {
    reach $row_a $net [expr {$a_end - $offset}]
    down_riser [expr {$a_end - $offset}] [dict get $row_a top $net] [dict get $rail_y $net]
    reach $row_b $net [expr {$b_end - $offset}]
    down_riser [expr {$b_end - $offset}] [dict get $row_b top $net] [dict get $rail_y $net]
}
# Land T1 and T2 near the ends of their buses, which reach past them
set t_land {1372.0 1378.0}
foreach net {T1 T2} x $t_land {
    reach $row_a $net $x
    track_riser $x [dict get $row_a top $net] [dict get $bus_y $net]
}

# Comparator output and enable between the rows
foreach net {CXB SLEEPB} x [list $cxb_x 1390.0] from {bottom top} to {top bottom} {
    if {$from eq "bottom"} { reach_bottom $row_a $net $x; set ya [dict get $row_a bottom $net] } \
    else { reach $row_a $net $x; set ya [lindex [dict get $row_a top $net] 0] }
    if {$to eq "bottom"} { reach_bottom $row_b $net $x; set yb [dict get $row_b bottom $net] } \
    else { reach $row_b $net $x; set yb [lindex [dict get $row_b top $net] 0] }
    link $x $ya $yb
}

# VDD of the sinks from the precharge row
set vx [expr {$a_end + 2.0}]
reach_bottom $row_b VDD $vx
link $vx [lindex $precharge_vdd 0] [dict get $row_b bottom VDD]

# Gates of the rail switches from their slices
# GVOUT rises straight into row A. GVIN crosses under it on Metal5 just above
# the VHI rail, clear of the landing pads below.
set gvout_x [expr {$keeper_x + 8.0}]
reach_bottom $row_a GVOUT $gvout_x
link $gvout_x [lindex [dict get [dict get $rail_slices GVOUT] top GVOUT] 0] [dict get $row_a bottom GVOUT]
set gvin_from [expr {[lindex [dict get [dict get $rail_switches GVIN] bbox] 2] + 18.0}]
set gvin_to [expr {$keeper_x + 4.0}]
set jog [expr {[lindex [dict get $rail_y VHI] 1] + 1.2}]
reach_bottom $row_a GVIN $gvin_to
foreach xj [list $gvin_from $gvin_to] y [list [lindex [dict get [dict get $rail_slices GVIN] top GVIN] 0] [dict get $row_a bottom GVIN]] {
    rect via3 [expr {$xj - 0.4}] [expr {$y - 0.15}] [expr {$xj + 0.4}] [expr {$y + 0.15}]
    rect m4 [expr {$xj - 0.4}] [expr {min($y - 0.15, $jog - 0.4)}] [expr {$xj + 0.4}] [expr {max($y + 0.15, $jog + 0.4)}]
    rect via4 [expr {$xj - 0.4}] [expr {$jog - 0.4}] [expr {$xj + 0.4}] [expr {$jog + 0.4}]
}
rect m5 [expr {$gvin_from - 0.5}] [expr {$jog - 0.5}] [expr {$gvin_to + 0.5}] [expr {$jog + 0.5}]
set keeper_end [expr {$b_end + 2.0}]
puts [format "power_core: sleep keeper rows from %.1f to %.1f um" $keeper_x $keeper_end]

# ---------------------------------------------------------------------------
# Capacitor units of 74 um, each under the largest MIM of one device (MIM.g)

set unit 74.0
set pitch_x 80.0
set pitch_y 82.0

# Draw one unit and join its plates to the column strips of its nets
# The bottom plate reaches its strip through a Metal5 tab below the unit and a
# TopMetal1 pad, which leaves the top plate whole under every strip.
proc cap_unit {x y top bottom strips} {
    global unit
    mim $x $y $unit $unit 8
    rect m5 [expr {$x - 0.6}] [expr {$y - 6.6}] [expr {$x + $unit + 0.6}] $y
    lassign [dict get $strips $bottom] offset width
    set a [expr {$x + $offset}]
    set b [expr {$a + $width}]
    rect m6 [expr {$a + 0.5}] [expr {$y - 6.0}] [expr {$b - 0.5}] [expr {$y - 1.6}]
    rect via5 [expr {$a + 1.0}] [expr {$y - 5.5}] [expr {$b - 1.0}] [expr {$y - 2.1}]
    rect via6 [expr {$a + 1.0}] [expr {$y - 5.5}] [expr {$b - 1.0}] [expr {$y - 2.1}]
    lassign [dict get $strips $top] offset width
    set a [expr {max($x + $offset + 1.0, $x + 1.3)}]
    set b [expr {min($x + $offset + $width - 1.0, $x + $unit - 1.3)}]
    rect via6 $a [expr {$y + 3.0}] $b [expr {$y + $unit - 3.0}]
}

# Strip on TopMetal2 over a column, dropped onto its rail or bus
proc column_strip {x offset width y_top span} {
    lassign $span y1 y2
    set a [expr {$x + $offset}]
    set b [expr {$a + $width}]
    rect m7 $a $y1 $b $y_top
    rect via6 [expr {$a + 1.0}] [expr {$y1 + 1.0}] [expr {$b - 1.0}] [expr {$y2 - 1.0}]
}

# ---------------------------------------------------------------------------
# Flying capacitors: 16 x 15 common-centroid array, A = C1 (T1, B1), B = C2 (T2, B2)
# Every row is an ABBA sequence mirrored about the middle column, and rows
# alternate with their complement over an odd count, so both capacitors are
# symmetric about the array centre in x and in y.

set columns 16
set rows 15
set array_x 80.0
set array_y 312.0
# bottom row first
set pattern {
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
    BAABBAABBAABBAAB
    ABBAABBAABBAABBA
}
set flying_strips [dict create T1 {0.0 14.0} B1 {20.0 14.0} T2 {40.0 14.0} B2 {60.0 14.0}]
set array_x2 [expr {$array_x + ($columns - 1) * $pitch_x + $unit}]
set array_y2 [expr {$array_y + ($rows - 1) * $pitch_y + $unit}]

for {set row_index 0} {$row_index < $rows} {incr row_index} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [string index [lindex $pattern $row_index] $column]
        set nets [expr {$kind eq "A" ? {T1 B1} : {T2 B2}}]
        cap_unit [expr {$array_x + $column * $pitch_x}] [expr {$array_y + $row_index * $pitch_y}] \
            {*}$nets $flying_strips
    }
}
for {set column 0} {$column < $columns} {incr column} {
    dict for {net strip} $flying_strips {
        column_strip [expr {$array_x + $column * $pitch_x}] {*}$strip [expr {$array_y2 - 2.0}] [dict get $bus_y $net]
    }
}

# Dummy ring: narrow MIM strips with both plates on VSS
# Each edge unit sees the same MIM gap and plate neighbourhood as an inner
# one, at a fraction of the area of a ring of whole dummy units.
set ring_width 20.0
set rx1 [expr {$array_x - ($pitch_x - $unit) - $ring_width}]
set rx2 [expr {$array_x2 + ($pitch_x - $unit) + $ring_width}]
set ry1 [expr {$array_y - ($pitch_y - $unit) - $ring_width}]
set ry2 [expr {$array_y2 + ($pitch_y - $unit) + $ring_width}]
set strips [list \
    [list $rx1 $ry1 $rx2 [expr {$ry1 + $ring_width}]] \
    [list $rx1 [expr {$ry2 - $ring_width}] $rx2 $ry2] \
    [list $rx1 [expr {$ry1 + $ring_width + 1.0}] [expr {$rx1 + $ring_width}] [expr {$ry2 - $ring_width - 1.0}]] \
    [list [expr {$rx2 - $ring_width}] [expr {$ry1 + $ring_width + 1.0}] $rx2 [expr {$ry2 - $ring_width - 1.0}]]]
foreach s $strips {
    lassign $s x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    # segments of at most 20 um x 249 um, under MIM.g
    set long [expr {max($w, $h)}]
    set count [expr {int(ceil($long / 250.0))}]
    set step [expr {($long + 1.0) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$k * $step}]
        set b [expr {($k + 1) * $step - 1.0}]
        if {$w > $h} {
            rect mimcap [expr {$x1 + $a}] $y1 [expr {$x1 + $b}] $y2
            rect mimcc [expr {$x1 + $a + 1.0}] [expr {$y1 + 9.4}] [expr {$x1 + $b - 1.0}] [expr {$y1 + 10.6}]
        } else {
            rect mimcap $x1 [expr {$y1 + $a}] $x2 [expr {$y1 + $b}]
            rect mimcc [expr {$x1 + 9.4}] [expr {$y1 + $a + 1.0}] [expr {$x1 + 10.6}] [expr {$y1 + $b - 1.0}]
        }
    }
    rect m6 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
}
rect m5 [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx1 + $ring_width + 0.6}] [expr {$ry2 + 0.6}]
rect m5 [expr {$rx2 - $ring_width - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]
rect m6 [expr {$rx1 + 0.8}] [expr {$ry1 + 0.8}] [expr {$rx1 + $ring_width - 0.8}] [expr {$ry2 - 0.8}]
rect m6 [expr {$rx2 - $ring_width + 0.8}] [expr {$ry1 + 0.8}] [expr {$rx2 - 0.8}] [expr {$ry2 - 0.8}]

# ring plates tied together below the south strip and taken to VSS on TopMetal2
set ty2 [expr {$ry1 - 2.0}]
set ty1 [expr {$ty2 - 8.0}]
rect m5 [expr {$rx1 - 0.6}] $ty1 [expr {$rx1 + $ring_width + 0.6}] [expr {$ry1 - 0.6}]
rect m6 [expr {$rx1 - 0.6}] $ty1 [expr {$rx1 + $ring_width + 0.6}] [expr {$ry1 + 0.8}]
rect via5 [expr {$rx1 + 0.5}] [expr {$ty1 + 0.5}] [expr {$rx1 + $ring_width - 0.5}] [expr {$ty2 - 0.5}]
rect via6 [expr {$rx1 + 1.0}] [expr {$ty1 + 1.0}] [expr {$rx1 + $ring_width - 1.0}] [expr {$ty2 - 1.0}]
set vss_y [dict get $rail_y VSS]
rect m7 15.0 $ty1 [expr {$rx1 + $ring_width}] $ty2
rect m7 15.0 [lindex $vss_y 0] 35.0 $ty2
rect via6 16.0 [expr {[lindex $vss_y 0] + 1.0}] 34.0 [expr {[lindex $vss_y 1] - 1.0}]

# ---------------------------------------------------------------------------
# Gate-drive rail capacitor: 2 x 12 units beside the array, top plates on VHI

set dec_columns 2
set dec_rows 12
set dec_x [expr {$rx2 + 20.0}]
set dec_y $array_y
set dec_strips [dict create VHI {0.0 30.0} VSS {44.0 30.0}]
set dec_y2 [expr {$dec_y + ($dec_rows - 1) * $pitch_y + $unit}]
for {set column 0} {$column < $dec_columns} {incr column} {
    set ux [expr {$dec_x + $column * $pitch_x}]
    for {set row_index 0} {$row_index < $dec_rows} {incr row_index} {
        cap_unit $ux [expr {$dec_y + $row_index * $pitch_y}] VHI VSS $dec_strips
    }
    dict for {net strip} $dec_strips {
        column_strip $ux {*}$strip [expr {$dec_y2 - 2.0}] [dict get $rail_y $net]
    }
}
set dec_x2 [expr {$dec_x + ($dec_columns - 1) * $pitch_x + $unit}]
set core_x2 [expr {max($dec_x2 + 20.0, $drive_end + 10.0, $keeper_end + 10.0)}]
set bus_x2 [expr {max($rx2 + 5.0, $switches_end, [lindex $t_land end] + 7.0)}]

# ---------------------------------------------------------------------------
# Top-metal rails and buses

dict for {net span} $rail_y {
    lassign $span y1 y2
    rect m6 0 $y1 $core_x2 $y2
    label_at $net m6 2.0 [expr {($y1 + $y2) / 2}]
}
dict for {net span} $bus_y {
    lassign $span y1 y2
    rect m6 [expr {$rx1 - 10.0}] $y1 $bus_x2 $y2
    label_at $net m6 [expr {$rx1 - 8.0}] [expr {($y1 + $y2) / 2}]
}

# ---------------------------------------------------------------------------
# Ports and output

select top cell
port makeall
select top cell
lassign [box values] llx lly urx ury
set width [expr {$urx - $llx}]
set height [expr {$ury - $lly}]
puts [format "power_core: %.1f x %.1f um, %.0f um2 (%.3f mm2)" $width $height [expr {$width * $height}] [expr {$width * $height * 1e-6}]]
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "power_core: wrote $gds_out"

quit -noprompt
