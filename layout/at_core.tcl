# ---------------------------------------------------------------------------
# at_core.tcl  drawn attenuator core with its drivers
# ---------------------------------------------------------------------------

# ---- sizes, um (total width, fingers, length) --------------------------------
# Switched pi cells: series switch, series arm switch, shunt switch, arm
# resistors, MIM side across each R1 half (0 for none). The 2 dB cell has no
# arm switch: its R2 stands across the series switch.
set pi8(s)   {468  26   0.45}
set pi8(r)   {100.32 8    0.6}
set pi8(h)   {34.08 2    0.6}
set pi8(r1)  {4    0.685}
set pi8(r2)  {8.64 0.5}
set pi8(c1)  12.25
set pi4(s)   {403  26   0.45}
set pi4(r)   {152.53 14   0.6}
set pi4(h)   {18   2    0.6}
set pi4(r1)  {4    1.35}
set pi4(r2)  {39.74 0.5}
set pi4(c1)  12.42
set pi2(s)   {112.3 13   0.45}
set pi2(h)   {46.8 4    0.6}
set pi2(r1)  {2    2.02}
set pi2(r2)  {17.3 0.865}
set pi2(c1)  8.86

# Shunt-only cells: switch, arm resistor (w l), MIM across each arm half
set sh1(h)   {88   8    0.6}
set sh1(r1)  {2    1.205}
set sh1(c1)  5.36
set sh05(h)  {42   4    0.45}
set sh05(r1) {2    3.04}
set sh05(c1) 6.49

# Gate and line-bias resistors (w l)
set rgate    {0.5  23.08}
set rbias    {0.5  9.455}

# at_drv and ls
set drv(nr)  {1    1 0.6}
set drv(pr)  {2    1 0.6}
set drv(nh)  {1    1 0.6}
set drv(ph)  {2    1 0.6}
set ls(ni)   {0.15 1 1}
set ls(pi)   {0.5  1 0.13}
set ls(na)   {0.5  1 0.13}
set ls(pa)   {0.5  1 0.13}
set ls(nb)   {0.15 1 1}
set ls(pb)   {0.5  1 0.13}
set ls(n)    {6    2 0.6}
set ls(p)    {0.5  1 2.0}

# ---- drawing helpers -----------------------------------------------------------
# Local frame (u, v) to layout (x, y): offset, mirror in each axis, and an
# optional swap that turns a device on its side.
set frame {0 0 1 1 0}

proc place {ox oy {sx 1} {sy 1} {swap 0}} {
    set ::frame [list [grid $ox] [grid $oy] $sx $sy $swap]
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc xy {u v} {
    lassign $::frame ox oy sx sy swap
    if {$swap} {lassign [list $v $u] u v}
    return [list [grid [expr {$ox + $sx * $u}]] [grid [expr {$oy + $sy * $v}]]]
}

proc rect {layer u1 v1 u2 v2} {
    lassign [xy $u1 $v1] x1 y1
    lassign [xy $u2 $v2] x2 y2
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Layout-frame rectangle, centre and size
proc patch {layer x y w h} {
    set x1 [grid [expr {$x - $w / 2.0}]]
    set y1 [grid [expr {$y - $h / 2.0}]]
    box values ${x1}um ${y1}um [grid [expr {$x1 + $w}]]um [grid [expr {$y1 + $h}]]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    box values [grid [expr {min($x1, $x2) - $h}]]um [grid [expr {min($y1, $y2) - $h}]]um \
        [grid [expr {max($x1, $x2) + $h}]]um [grid [expr {max($y1, $y2) + $h}]]um
    paint $layer
}

# Via stack from metal a to metal b at one point
set metals {m1 m2 m3 m4 m5}
set vias   {via1 via2 via3 via4}

proc stack {x y a b {size 0.6}} {
    for {set n $a} {$n < $b} {incr n} {
        patch [lindex $::metals [expr {$n - 1}]] $x $y $size $size
        patch [lindex $::metals $n] $x $y $size $size
        patch [lindex $::vias [expr {$n - 1}]] $x $y [expr {$size - 0.2}] [expr {$size - 0.2}]
    }
}

# Paint that must land on top of everything else (TopMetal1 and its vias),
# run once the array is drawn
set late {}

# TopVia1 landing on metal5
proc via5 {x y} {
    patch m5 $x $y 0.62 0.62
    patch m6 $x $y 1.64 1.64
    patch via5 $x $y 0.62 0.62
}

# cap_cmim centred on (x, y): metal5 bottom plate, TopMetal1 top plate
proc mim {x y size} {
    patch m5 $x $y [expr {$size + 1.2}] [expr {$size + 1.2}]
    patch mimcap $x $y $size $size
    set top [expr {max($size - 0.4, 1.64)}]
    set via [expr {max($size - 0.4, 1.14)}]
    lappend ::late [list patch m6 $x $y $top $top]
    lappend ::late [list patch mimcc $x $y $via $via]
}

# ---- devices -------------------------------------------------------------------
# Fingers narrower than a contact pad get a dogbone: the diffusion widens
# to 0.3 um around each contact column, and the gates move out to keep
# 0.07 um from the wider part.
proc pitch {total nf l} {
    set wf [grid [expr {double($total) / $nf}]]
    return [expr {$l + ($wf < 0.3 ? 0.44 : 0.38)}]
}

# Multi-finger MOS in the local frame: fingers along v, diffusion columns at
# u = j * pitch. Even columns are sources, strapped below the diffusion;
# odd columns are drains, strapped above the gate bar. Returns the layout
# points of source strap, drain strap and gate pad.
proc mos {type total nf l} {
    switch $type {
        hvn {set diff hvndiff; set dc hvndc}
        hvp {set diff hvpdiff; set dc hvpdc}
        lvn {set diff ndiff;   set dc ndc}
        lvp {set diff pdiff;   set dc pdc}
    }
    set wf [grid [expr {double($total) / $nf}]]
    set pitch [pitch $total $nf $l]
    set gap [expr {($pitch - $l) / 2.0}]
    set ur [expr {$nf * $pitch}]
    set lo [expr {min(0.0, $wf / 2.0 - 0.15)}]
    set hi [expr {max($wf, $wf / 2.0 + 0.15)}]
    rect $diff -0.15 0 [expr {$ur + 0.15}] $wf
    for {set j 0} {$j <= $nf} {incr j} {
        set uc [expr {$j * $pitch}]
        rect $diff [expr {$uc - 0.15}] $lo [expr {$uc + 0.15}] $hi
        rect $dc [expr {$uc - 0.08}] [expr {$lo + 0.07}] [expr {$uc + 0.08}] [expr {$hi - 0.07}]
        if {$j % 2} {
            rect m1 [expr {$uc - 0.08}] [expr {$lo + 0.02}] [expr {$uc + 0.08}] [expr {$wf + 1.5}]
        } else {
            rect m1 [expr {$uc - 0.08}] -0.8 [expr {$uc + 0.08}] [expr {$hi - 0.02}]
        }
        if {$j < $nf} {
            rect poly [expr {$uc + $gap}] -0.18 [expr {$uc + $gap + $l}] [expr {$wf + 0.6}]
        }
    }
    rect poly $gap [expr {$wf + 0.25}] [expr {$ur + 0.8}] [expr {$wf + 0.6}]
    rect pc [expr {$ur + 0.5}] [expr {$wf + 0.345}] [expr {$ur + 0.66}] [expr {$wf + 0.505}]
    rect m1 [expr {$ur + 0.43}] [expr {$wf + 0.275}] [expr {$ur + 0.73}] [expr {$wf + 0.575}]
    set last [expr {$nf % 2 ? $ur - $pitch : $ur}]
    rect m1 -0.15 -1.4 [expr {$last + 0.15}] -0.8
    rect m1 [expr {$pitch - 0.15}] [expr {$wf + 1.5}] [expr {(($nf % 2) ? $ur : $ur - $pitch) + 0.15}] [expr {$wf + 2.1}]
    return [dict create \
        s [xy [expr {$last / 2.0}] -1.1] \
        d [xy [expr {((($nf % 2) ? $ur : $ur - $pitch) + $pitch) / 2.0}] [expr {$wf + 1.8}]] \
        g [xy [expr {$ur + 0.58}] [expr {$wf + 0.425}]] \
        sl [xy 0 -1.1] sr [xy $last -1.1] \
        dl [xy $pitch [expr {$wf + 1.8}]] dr [xy [expr {($nf % 2) ? $ur : $ur - $pitch}] [expr {$wf + 1.8}]] \
        top [xy 0 [expr {$wf + 2.1}]] wf $wf]
}

# rppd, current along v, contacts at both ends. Returns the end pads.
proc rppd {w l} {
    set w [grid $w]
    set l [grid $l]
    rect rppd 0 0 $w $l
    rect poly 0 -0.43 $w 0
    rect poly 0 $l $w [expr {$l + 0.43}]
    rect pc 0.07 -0.36 [expr {$w - 0.07}] -0.2
    rect pc 0.07 [expr {$l + 0.2}] [expr {$w - 0.07}] [expr {$l + 0.36}]
    rect m1 0.02 -0.41 [expr {$w - 0.02}] -0.15
    rect m1 0.02 [expr {$l + 0.15}] [expr {$w - 0.02}] [expr {$l + 0.41}]
    return [dict create a [xy [expr {$w / 2.0}] -0.28] b [xy [expr {$w / 2.0}] [expr {$l + 0.28}]]]
}

# Substrate tie ring around a box, on the thick-oxide p+ tap
proc ptap_ring {x1 y1 x2 y2 {type hvpsd} {cont hvpsc}} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        box values [grid $a]um [grid $b]um [grid $c]um [grid $d]um
        paint $type
        box values [grid [expr {$a + 0.12}]]um [grid [expr {$b + 0.12}]]um [grid [expr {$c - 0.12}]]um [grid [expr {$d - 0.12}]]um
        paint $cont
        box values [grid [expr {$a + 0.07}]]um [grid [expr {$b + 0.07}]]um [grid [expr {$c - 0.07}]]um [grid [expr {$d - 0.07}]]um
        paint m1
    }
}

# Tap strip along a rail, centred on y, with metal1 over it
proc tie {type cont x1 y x2} {
    box values [grid $x1]um [grid [expr {$y - 0.25}]]um [grid $x2]um [grid [expr {$y + 0.25}]]um
    paint $type
    box values [grid [expr {$x1 + 0.12}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x2 - 0.12}]]um [grid [expr {$y + 0.13}]]um
    paint $cont
    box values [grid [expr {$x1 + 0.07}]]um [grid [expr {$y - 0.18}]]um [grid [expr {$x2 - 0.07}]]um [grid [expr {$y + 0.18}]]um
    paint m1
}

# ---- one level shifter and its driver -----------------------------------------
# NMOS row with sources down to VSS, PMOS row mirrored with sources up to
# the drive rail VDRV. The three thin-oxide inverters sit at the left in
# their own VDDL well, and the thick-oxide part starts hv_offset to the right.
# Returns the SER and SHU output points.
set slice_width 26.8
set hv_offset   5.8
set rail_vss   -3.0
set rail_vdrv  17.0
set row_pmos   14.0

# Thin-oxide inverter, the PMOS shifted so that both drains and both gate
# pads fall on one column each
proc inverter {x y_n y_p nsize psize} {
    place $x $y_n
    set n [mos lvn {*}$nsize]
    place [expr {$x + [pitch {*}$nsize] - [pitch {*}$psize]}] $y_p 1 -1
    set p [mos lvp {*}$psize]
    return [list $n $p]
}

proc slice {x0 y0 input} {
    global ls drv rail_vss rail_vdrv row_pmos hv_offset
    set y_n [expr {$y0}]
    set y_p [expr {$y0 + $row_pmos}]
    set xh  [expr {$x0 + $hv_offset}]

    lassign [inverter [expr {$x0 + 0}]   $y_n $y_p $ls(ni) $ls(pi)] ni pi
    lassign [inverter [expr {$x0 + 2.8}] $y_n $y_p $ls(na) $ls(pa)] na pa
    lassign [inverter [expr {$x0 + 4.8}] $y_n $y_p $ls(nb) $ls(pb)] nb pb
    place [expr {$xh + 5}]    $y_n;       set n1 [mos hvn {*}$ls(n)]
    place [expr {$xh + 9.5}]  $y_n;       set n2 [mos hvn {*}$ls(n)]
    place [expr {$xh + 14}]   $y_n;       set nr [mos hvn {*}$drv(nr)]
    place [expr {$xh + 17}]   $y_n;       set nh [mos hvn {*}$drv(nh)]
    place [expr {$xh + 5}]    $y_p 1 -1;  set p1 [mos hvp {*}$ls(p)]
    place [expr {$xh + 9.5}]  $y_p 1 -1;  set p2 [mos hvp {*}$ls(p)]
    place [expr {$xh + 14}]   $y_p 1 -1;  set pr [mos hvp {*}$drv(pr)]
    place [expr {$xh + 17}]   $y_p 1 -1;  set ph [mos hvp {*}$drv(ph)]

    # wells, ties and rails
    set yv [expr {$y0 + $rail_vss}]
    set yd [expr {$y0 + $rail_vdrv}]
    set yl [expr {$yd + 1.6}]
    box values [grid [expr {$x0 - 1.0}]]um [grid [expr {$y_p - 2.2}]]um [grid [expr {$xh + 2.0}]]um [grid [expr {$yl + 0.8}]]um
    paint nwell
    box values [grid [expr {$xh + 3.6}]]um [grid [expr {$y_p - 3.6}]]um [grid [expr {$xh + 20.2}]]um [grid [expr {$yd + 1.0}]]um
    paint nwell
    tie nsd nsc [expr {$x0 - 0.7}] $yl [expr {$xh + 1.7}]
    tie hvnsd hvnsc [expr {$xh + 4.3}] $yd [expr {$xh + 19.5}]
    tie hvpsd hvpsc [expr {$xh + 4.3}] $yv [expr {$xh + 19.5}]
    foreach x [list [expr {$xh + 6}] [expr {$xh + 12}] [expr {$xh + 18}]] {
        stack $x $yd 1 2 0.4
    }

    # sources to the rails
    foreach dev [list $ni $na $nb $n1 $n2 $nr $nh] {
        lassign [dict get $dev s] x y
        wire m1 $x $y $x $yv 0.3
    }
    foreach dev [list $p1 $p2 $pr $ph] {
        lassign [dict get $dev s] x y
        wire m1 $x $y $x $yd 0.3
    }
    foreach dev [list $pi $pa $pb] {
        lassign [dict get $dev s] x y
        wire m1 $x $y $x $yl 0.3
    }

    # signal tracks on metal3, drops on metal2
    set tracks [dict create g1 4.6 in 5.4 inb 6.2 out 7.0 outb 7.8 x 8.6]
    set pins [dict create \
        in   [list [dict get $ni g] [dict get $pi g] [dict get $na g] [dict get $pa g]] \
        inb  [list [dict get $ni d] [dict get $pi d] [dict get $n2 g]] \
        x    [list [dict get $na d] [dict get $pa d] [dict get $nb g] [dict get $pb g]] \
        g1   [list [dict get $nb d] [dict get $pb d] [dict get $n1 g]] \
        out  [list [dict get $n2 d] [dict get $p2 d] [dict get $p1 g] [dict get $nr g] [dict get $pr g]] \
        outb [list [dict get $n1 d] [dict get $p1 d] [dict get $p2 g] [dict get $nh g] [dict get $ph g]]]
    dict for {net points} $pins {
        set yt [expr {$y0 + [dict get $tracks $net]}]
        set xs {}
        foreach point $points {
            lassign $point x y
            stack $x $y 1 2 0.4
            wire m2 $x $y $x $yt 0.3
            stack $x $yt 2 3 0.4
            lappend xs $x
        }
        wire m3 [tcl::mathfunc::min {*}$xs] $yt [tcl::mathfunc::max {*}$xs] $yt 0.3
    }

    # outputs: each drain pair joined on metal2, brought out on metal3
    foreach {nd pd} [list $nr $pr $nh $ph] {
        lassign [dict get $nd d] x ya
        lassign [dict get $pd d] x yb
        stack $x $ya 1 2 0.4
        stack $x $yb 1 2 0.4
        wire m2 $x $ya $x $yb 0.3
    }

    # input on metal3 from the slice's left
    lassign [dict get $ni g] x y
    set yt [expr {$y0 + [dict get $tracks in]}]
    wire m3 [expr {$x0 - 1.5}] $yt $x $yt 0.3

    return [list [dict get $nr d] [dict get $nh d] [list [expr {$x0 - 1.5}] $yt] $yv $yd $yl]
}

# ---- RF cells ------------------------------------------------------------------
# The differential axis is y = 0, the P half above it and the N half its
# mirror below. Each side's series block sits on its line, with the series
# switch beside its arm (switch, then R2, along the line); shunt switches
# straddle the axis between their two R1 arms; gate resistors run in lanes
# beside the gates they feed.
set lane       1.4
set line_width 2.0

# Shunt switch across the axis, its arm resistors and its gate resistor.
# Returns the two line ends, the gate resistor's control end and the
# column's right edge.
proc shunt {x0 h r1 rg {flip 0} {c1 0}} {
    global lane
    lassign $h total nf l
    lassign $r1 w1 l1
    set wf [grid [expr {double($total) / $nf}]]
    set ur [expr {$nf * ($l + 0.38)}]
    set sx [expr {$flip ? -1 : 1}]
    set width [expr {max($ur + 0.8, $w1 + 0.8)}]
    set pad [expr {($width - $ur - 0.8) / 2.0}]
    set ox [expr {$flip ? $x0 + $width - 0.15 - $pad : $x0 + 0.15 + $pad}]
    place $ox [expr {-$wf / 2.0}] $sx 1
    set sw [mos hvn $total $nf $l]

    # arm resistors on the drain and source straps
    lassign [dict get $sw d] xd yd
    lassign [dict get $sw s] xs ys
    place [expr {$xd - $w1 / 2.0}] [expr {$yd + 0.3 + 0.36}]
    set rp [rppd $w1 $l1]
    place [expr {$xd - $w1 / 2.0}] [expr {-$yd - 0.3 - 0.36}] 1 -1
    set rn [rppd $w1 $l1]
    lassign [dict get $rp a] x y
    wire m1 $x $y $x $yd 0.6
    lassign [dict get $rn a] x y
    wire m1 $x $y $x $ys 0.6

    # MIM across each arm resistor, beside the column, top plate on the line
    # in both halves so that the halves load the line alike
    if {$c1 > 0} {
        set dir [expr {$flip ? -1 : 1}]
        set plate [expr {$c1 + 1.2}]
        lassign [dict get $rp b] xb ybp
        lassign [dict get $rn b] xb ybn
        set xm [expr {$xb + $dir * (1.3 + $plate / 2.0)}]
        set top [expr {max($c1 - 0.4, 1.64)}]

        set ym [expr {$yd - 0.3 + $plate / 2.0}]
        mim $xm $ym $c1
        stack $xb $yd 1 5
        wire m5 $xb $yd $xm $yd 0.6
        set yv [expr {max($ybp + 0.3, $ym + $c1 / 2.0 + 1.42)}]
        lappend ::late [list via5 $xb $yv] [list wire m6 $xb $yv $xm $yv 1.64] \
            [list wire m6 $xm $ym $xm $yv $top]

        set ym [expr {$ys + 0.3 - $plate / 2.0}]
        mim $xm $ym $c1
        stack $xb $ys 1 5
        wire m5 $xb $ys $xm $ys 0.6
        set yv [expr {min($ybn - 0.3, $ym - $c1 / 2.0 - 1.42)}]
        lappend ::late [list via5 $xb $yv] [list wire m6 $xb $yv $xm $yv 1.64] \
            [list wire m6 $xm $ym $xm $yv $top]
        set reach [expr {$xm + $dir * ($plate / 2.0 + 1.64)}]
    }

    # substrate ring around switch and arms
    set top [expr {$yd + 0.66 + $l1 + 1.2}]
    ptap_ring [expr {$x0 - 1.2}] [expr {-$top}] [expr {$x0 + $width + 1.2}] $top

    # gate resistor beside the gate pad, control end up
    lassign [dict get $sw g] xg yg
    set xr [expr {$flip ? $x0 - 2.5 : $x0 + $width + 2.0}]
    place $xr [expr {$yg + 0.28}]
    set rgate [rppd {*}$rg]
    gate_route [list $xg $yg] [dict get $rgate a]
    set right [expr {$x0 + $width + 3.9}]
    if {$c1 > 0 && !$flip} {set right [expr {max($right, $reach)}]}
    return [list [dict get $rp b] [dict get $rn b] [dict get $rgate b] [expr {$x0 + $width + 3.9}] $right]
}

# Series block of one side: the series switch and, beyond it, the arm's
# switch with R2. Both turned so that their straps cross the line; the
# input strap is on the left. sy picks the half.
proc series {x0 v0 cell sy} {
    global lane $cell
    upvar #0 $cell size
    lassign $size(s) ts nfs ls
    lassign $size(r) tr nfr lr
    lassign $size(r2) w2 l2
    set wfs [grid [expr {double($ts) / $nfs}]]
    set wfr [grid [expr {double($tr) / $nfr}]]
    set urs [expr {$nfs * ($ls + 0.38)}]
    set urr [expr {$nfr * ($lr + 0.38)}]

    # series switch: drain strap on the left
    set ox [expr {$x0 + $wfs + 2.1}]
    place $ox [expr {$sy * $v0}] -1 $sy 1
    set ms [mos hvn $ts $nfs $ls]
    set vr [expr {$v0 + $urs + 3.0}]
    set oxr [expr {$ox - $wfs + $wfr}]
    place $oxr [expr {$sy * $vr}] -1 $sy 1
    set mr [mos hvn $tr $nfr $lr]
    ;# R2 to the right of the arm switch
    place [expr {$oxr + 1.76}] [expr {$sy * $vr}] 1 $sy 1
    set r2 [rppd $w2 $l2]

    # input straps joined, output strap up to R2
    lassign [dict get $ms dl] xi yi1
    lassign [dict get $mr dr] xi yi2
    wire m1 $xi [expr {$sy * ($v0 - 0.15)}] $xi [expr {$sy * ($vr + $urr)}] 0.6
    lassign [dict get $ms sl] xo yo1
    lassign [dict get $r2 b] xb yb
    set yj [expr {$sy * ($v0 + $urs + 1.5)}]
    wire m1 $xo [expr {$sy * ($v0 - 0.15)}] $xo $yj 0.6
    wire m1 $xb [expr {$sy * ($vr + 0.3)}] $xb $yj 0.6
    wire m1 $xb $yj $xo $yj 0.6

    return [dict create in $xi out $xo gs [dict get $ms g] gr [dict get $mr g] \
        top [expr {$vr + max($urr, $w2) + 1.0}] right [expr {$xb + 1.0}]]
}

# Series block of the bridged cell: the series switch as in series, with R2
# above it from the input strap to the output strap and no arm switch.
proc bridged {x0 v0 cell sy} {
    upvar #0 $cell size
    lassign $size(s) ts nfs ls
    lassign $size(r2) w2 l2
    set wfs [grid [expr {double($ts) / $nfs}]]
    set urs [expr {$nfs * ($ls + 0.38)}]

    set ox [expr {$x0 + $wfs + 2.1}]
    place $ox [expr {$sy * $v0}] -1 $sy 1
    set ms [mos hvn $ts $nfs $ls]
    lassign [dict get $ms dl] xi yi
    lassign [dict get $ms sl] xo yo

    set vr [expr {$v0 + $urs + 3.0}]
    place [expr {$xi + 0.6}] [expr {$sy * $vr}] 1 $sy 1
    set r2 [rppd $w2 $l2]
    lassign [dict get $r2 b] xb yb

    wire m1 $xi [expr {$sy * ($v0 - 0.15)}] $xi [expr {$sy * ($vr + $w2)}] 0.6
    set yj [expr {$sy * ($v0 + $urs + 1.5)}]
    wire m1 $xo [expr {$sy * ($v0 - 0.15)}] $xo $yj 0.6
    wire m1 $xb [expr {$sy * ($vr + 0.3)}] $xb $yj 0.6
    wire m1 $xb $yj $xo $yj 0.6

    return [dict create in $xi out $xo gs [dict get $ms g] \
        top [expr {$vr + $w2 + 1.0}] right [expr {max($xb, $xo) + 1.0}]]
}

# ---- connections ---------------------------------------------------------------
# Gate pad to the gate end of a lane resistor, on metal2
proc gate_route {pad end} {
    lassign $pad x1 y1
    lassign $end x2 y2
    stack $x1 $y1 1 2 0.4
    stack $x2 $y2 1 2 0.4
    wire m2 $x1 $y1 $x2 $y1 0.3
    wire m2 $x2 $y1 $x2 $y2 0.3
}

# Line end of an arm resistor or strap, up to the line on metal5
proc to_line {point yline} {
    lassign $point x y
    stack $x $y 1 5 0.6
    wire m5 $x $y $x $yline 1.0
}

# Control end of a gate resistor onto its cell's bus (metal3 across)
set buses [dict create]
proc to_bus {net point xbus} {
    lassign $point x y
    stack $x $y 1 3 0.4
    wire m3 $x $y $xbus $y 0.3
    stack $xbus $y 3 4 0.6
    dict lappend ::buses $net [list $xbus $y]
}

# Gate resistor with its gate end at the top, mirrored into the N half
proc lane_res {x ygate sy} {
    lassign $::rgate w l
    set top [expr {abs($ygate)}]
    place $x [expr {$sy * ($top - $l - 0.28)}] 1 $sy
    return [rppd $w $l]
}

# ---- cells ---------------------------------------------------------------------
# Top of a shunt column's MIM bottom plate above the axis. A strap stack's
# Via4 must not land on that plate, so stacks below it are left out.
proc mim_top {cell} {
    upvar #0 $cell size
    lassign $size(h) total nf l
    set wf [grid [expr {double($total) / $nf}]]
    return [expr {$wf / 2.0 + 1.5 + $size(c1) + 1.2}]
}

proc pi_cell {x0 cell v0 vline bit} {
    global lane rgate line_width
    upvar #0 $cell size
    lassign [shunt $x0 $size(h) $size(r1) $rgate 0 $size(c1)] ap an ag xa
    set xr [expr {$xa}]
    set xs [expr {$xa + $lane}]
    set xb [expr {$xa + 2 * $lane + 1.0}]
    set right 0
    set armed [info exists size(r)]
    foreach sy {1 -1} {
        if {$armed} {
            set block [series $xb $v0 $cell $sy]
            set rr [lane_res $xr [lindex [dict get $block gr] 1] $sy]
            gate_route [dict get $block gr] [dict get $rr b]
        } else {
            set block [bridged $xb $v0 $cell $sy]
        }
        set rs [lane_res $xs [lindex [dict get $block gs] 1] $sy]
        gate_route [dict get $block gs] [dict get $rs b]
        set side($sy) [dict create block $block rs $rs]
        if {$armed} {dict set side($sy) rr $rr}
        set right [expr {max($right, [dict get $block right], [dict get $block out] + 0.6)}]
    }
    foreach sy {1 -1} {
        set top [dict get $side($sy) block top]
        ptap_ring [expr {$xb - 0.9}] [expr {$sy * ($v0 - 1.2)}] [expr {$right + 0.8}] [expr {$sy * ($top + 0.7)}]
    }
    set xc [expr {$right + 4.0}]
    lassign [shunt $xc $size(h) $size(r1) $rgate 1 $size(c1)] bp bn bg xend
    set xend [expr {$xend - 1.9}]
    set xser [expr {$xend + 1.5}]
    set xshu [expr {$xend + 2.7}]

    # lines
    foreach sy {1 -1} arm [list $ap $an] far [list $bp $bn] {
        set block [dict get $side($sy) block]
        set yl [expr {$sy * $vline}]
        set xi [dict get $block in]
        set xo [dict get $block out]
        # strap stacks kept clear of the bus jogs that cross the block
        set jogs [list [lindex [dict get $side($sy) rs a] 1] [lindex $ag 1] [lindex $bg 1] \
            [lindex [dict get $block gs] 1]]
        if {$armed} {lappend jogs [lindex [dict get $side($sy) rr a] 1]}
        lassign $size(s) ts nfs ls
        set ymid [expr {$sy * ($v0 + $nfs * ($ls + 0.38) / 2.0)}]
        foreach dv {-3 0 3} {
            set y [expr {$ymid + $dv}]
            set clear 1
            foreach jog $jogs {
                if {abs($jog - $y) < 1.0} {set clear 0}
            }
            if {abs($y) < [mim_top $cell] + 1.1} {set clear 0}
            if {!$clear} continue
            to_line [list $xi $y] $yl
            to_line [list $xo $y] $yl
        }
        to_line $arm $yl
        to_line $far $yl
        wire m5 [expr {$x0 - 0.5}] $yl $xi $yl $line_width
        wire m5 $xo $yl [expr {$xshu + 1.5}] $yl $line_width
        to_bus ser$bit [dict get $side($sy) rs a] $xser
        if {$armed} {to_bus shu$bit [dict get $side($sy) rr a] $xshu}
    }
    to_bus shu$bit $ag $xshu
    to_bus shu$bit $bg $xshu
    return [expr {$xshu + 1.5}]
}

proc shunt_cell {x0 cell vline bit} {
    global rgate line_width
    upvar #0 $cell size
    lassign [shunt $x0 $size(h) $size(r1) $rgate 0 $size(c1)] ap an ag xa reach
    set xshu [expr {$xa + 0.6}]
    set right [expr {max($xshu + 1.5, $reach)}]
    foreach sy {1 -1} arm [list $ap $an] {
        set yl [expr {$sy * $vline}]
        to_line $arm $yl
        wire m5 [expr {$x0 - 0.5}] $yl $right $yl $line_width
    }
    to_bus shu$bit $ag $xshu
    return $right
}

# 5 kohm line bias from VCMA, one pair at each end. Returns the VCMA point.
proc bias {x vline} {
    lassign $::rbias w l
    foreach sy {1 -1} {
        place $x [expr {$sy * 1.5}] 1 $sy
        set r($sy) [rppd $w $l]
        to_line [dict get $r($sy) b] [expr {$sy * $vline}]
    }
    lassign [dict get $r(1) a] xp yp
    lassign [dict get $r(-1) a] xn yn
    wire m1 $xp $yp $xn $yn 0.4
    stack $xp 0 1 3 0.6
    return [list $xp 0]
}

# ---- top -----------------------------------------------------------------------
proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc core {} {
    global pi8 pi4 pi2 rgate line_width rail_vss rail_vdrv slice_width buses

    # series blocks clear of the shunt columns and their gate resistors; the
    # line keeps the 0.6 um wide-metal space (M5.f) from a MIM bottom plate
    set v0 0
    foreach cell {pi8 pi4 pi2 sh1 sh05} {
        upvar #0 $cell size
        lassign $size(h) total nf l
        set v0 [expr {max($v0, $total / $nf / 2.0 + 2.1 + 0.66 + [lindex $size(r1) 1] + 2.0)}]
    }
    foreach cell {pi8 pi4 pi2} {
        upvar #0 $cell size
        lassign $size(s) total nf l
        set v0 [expr {max($v0, [lindex $rgate 1] + 1.6 - $nf * ($l + 0.38))}]
        set v0 [expr {max($v0, [mim_top $cell] + 1.8 - $nf * ($l + 0.38) / 2.0)}]
    }
    set v0 [grid $v0]
    lassign $pi8(s) total nf l
    set vline [grid [expr {$v0 + $nf * ($l + 0.38) / 2.0}]]

    # RF array, input at the left
    set x 0
    set vcma [list [bias $x $vline]]
    set x [pi_cell 3.0 pi8 $v0 $vline 4]
    foreach sy {1 -1} {
        wire m5 0 [expr {$sy * $vline}] 3.0 [expr {$sy * $vline}] $line_width
    }
    set x [pi_cell [expr {$x + 1.0}] pi4 $v0 $vline 3]
    set x [pi_cell [expr {$x + 1.0}] pi2 $v0 $vline 2]
    set x [shunt_cell [expr {$x + 1.0}] sh1 $vline 1]
    set x [shunt_cell [expr {$x + 1.0}] sh05 $vline 0]
    lappend vcma [bias [expr {$x + 1.0}] $vline]
    set xright [expr {$x + 2.5}]
    foreach sy {1 -1} {
        wire m5 $x [expr {$sy * $vline}] $xright [expr {$sy * $vline}] $line_width
    }
    wire m3 [lindex $vcma 0 0] 0 [lindex $vcma 1 0] 0 0.6

    # lowest point of the array
    set bottom 0
    foreach {net points} $buses {
        foreach point $points {set bottom [expr {min($bottom, [lindex $point 1])}]}
    }
    set bottom [expr {min($bottom, -$vline - $line_width)}]
    foreach cell {pi8 pi4 pi2} {
        upvar #0 $cell size
        lassign $size(s) ts nfs ls
        set arm [lindex $size(r2) 0]
        if {[info exists size(r)]} {
            lassign $size(r) tr nfr lr
            set arm [expr {max($nfr * ($lr + 0.38), $arm)}]
        }
        set bottom [expr {min($bottom, -($v0 + $nfs * ($ls + 0.38) + 3.0 + $arm + 1.0))}]
    }

    # drivers, bit 4 at the left, with a channel of tracks above them
    set tracks 10
    set ychan [expr {$bottom - 2.0}]
    set y0 [expr {$ychan - $tracks * 1.0 - 1.0 - ($rail_vdrv + 2.4)}]
    set n 0
    foreach bit {4 3 2 1 0} {
        set x0 [expr {1.5 + (4 - $bit) * ($slice_width + 1.0)}]
        lassign [slice $x0 $y0 A$bit] ser shu input yv yd yl
        tag A$bit m3 {*}$input
        foreach net [list ser$bit shu$bit] out [list $ser $shu] {
            lassign $out xo yo
            set yo [expr {$yo + 1.2}]
            set yt [expr {$ychan - $n * 1.0}]
            incr n
            stack $xo $yo 2 4 0.4
            wire m4 $xo $yo $xo $yt 0.4
            stack $xo $yt 3 4 0.6
            if {![dict exists $buses $net]} continue
            set points [dict get $buses $net]
            set xb [lindex $points 0 0]
            wire m3 $xo $yt $xb $yt 0.6
            stack $xb $yt 3 4 0.6
            set ytop $yt
            foreach point $points {set ytop [expr {max($ytop, [lindex $point 1])}]}
            wire m4 $xb $yt $xb $ytop 0.6
        }
    }
    set xend [expr {1.5 + 5 * ($slice_width + 1.0)}]
    wire m1 0 $yv $xend $yv 0.6
    wire m2 0 $yd $xend $yd 0.6
    wire m1 0 $yl $xend $yl 0.6

    foreach step $::late {{*}$step}

    # ports
    tag INP  m5 0.0 $vline
    tag INN  m5 0.0 [expr {-$vline}]
    tag OUTP m5 [expr {$xright - 0.5}] $vline
    tag OUTN m5 [expr {$xright - 0.5}] [expr {-$vline}]
    tag VCMA m3 {*}[lindex $vcma 0]
    tag VSS  m1 0.3 $yv
    tag VDRV m2 0.3 $yd
    tag VDDL m1 0.3 $yl
}

# ---- build ---------------------------------------------------------------------
if {[info exists ::env(AT_CORE_OUT)]} {
    load at_core
    core
    select top cell
    drc check
    drc catchup
    puts "magic drc: [drc listall count total]"
    gds write $::env(AT_CORE_OUT)
    quit -noprompt
}
