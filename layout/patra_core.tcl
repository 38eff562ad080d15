# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc patra_core.tcl
# coordinates in um; metal3 runs across, metal4 up, the caps sit above metal4

random seed 1
load patra_core -force
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via between metal n and n+1 on a square pad
set cutname {1 via1 2 via2 3 via3 4 via4 5 via5}
proc cut {n x y {half 0.15}} {
    global cutname
    set pad [expr {$half + 0.06}]
    rect metal$n [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal[expr {$n + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect [dict get $cutname $n] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { cut $n $x $y }
}

proc hwire {layer y x1 x2 {w 0.5}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.5}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# transistors
# a finger pitch is l + 0.38 um and the contact strips carry metal2 from y + 0.505 to y + h - 0.505
proc mos {name w l nf x y} {
    global dev
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf guard 0 topc 1 botc 1 viagate 0 conn_gates 1
    set dev($name) [list $x $y $w $l $nf]
}
proc strip {name i} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + 0.15 + $i * ($l + 0.38)}]
}
proc right {name} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + 0.3 + $nf * ($l + 0.38)}]
}

# via2 from strips (drains even, sources odd) onto a metal3 track
proc taps {name parity ytrack} {
    global dev
    lassign $dev($name) x y w l nf
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set sx [strip $name $i]
        rect via2 [expr {$sx - 0.1}] [expr {$ytrack - 0.1}] [expr {$sx + 0.1}] [expr {$ytrack + 0.1}]
    }
}
proc alltaps {name ytrack} {
    taps $name 0 $ytrack
    taps $name 1 $ytrack
}

# gate bar, top or bottom: metal1 over the poly contacts, vias up to a metal3 track just outside the device
proc gateside {name side} {
    global dev
    lassign $dev($name) x y w l nf
    if {$side eq "top"} {return [expr {$y + $w + 0.74 + 0.15}]}
    return [expr {$y - 0.15}]
}
proc gates {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set yc [gateside $name $side]
    set x1 [expr {[strip $name 0] + 0.1}]
    set x2 [expr {[strip $name $nf] - 0.1}]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$y + $w + 0.74 - 0.23}] $x2 [expr {$yc + 0.21}]
    } else {
        rect metal1 $x1 [expr {$yc - 0.21}] $x2 [expr {$y + 0.23}]
    }
    rect metal2 $x1 [expr {$yc - 0.21}] $x2 [expr {$yc + 0.21}]
    set n [expr {max(1, int(($x2 - $x1) / 0.8))}]
    for {set i 0} {$i < $n} {incr i} {
        set vx [expr {$x1 + ($x2 - $x1) * ($i + 0.5) / $n}]
        rect via1 [expr {$vx - 0.1}] [expr {$yc - 0.1}] [expr {$vx + 0.1}] [expr {$yc + 0.1}]
        rect via2 [expr {$vx - 0.1}] [expr {$yc - 0.1}] [expr {$vx + 0.1}] [expr {$yc + 0.1}]
    }
}
proc gatetrack {first last side} {
    set yc [gateside $first $side]
    rect metal3 [expr {[strip $first 0]}] [expr {$yc - 0.21}] [right $last] [expr {$yc + 0.21}]
}

# a matched row: dummy, halves, dummy; the top metal3 track of the strips is VSS
proc row {prefix w l nfd nf x y names} {
    set pitch [expr {$l + 0.38}]
    set dl [expr {0.3 + $nfd * $pitch}]
    set hw [expr {0.3 + $nf * $pitch}]
    mos ${prefix}DL $w $l $nfd $x $y
    set cx [expr {$x + $dl + 0.6}]
    foreach n $names {
        mos $n $w $l $nf $cx $y
        set cx [expr {$cx + $hw + 0.6}]
    }
    mos ${prefix}DR $w $l $nfd $cx $y
    set h [expr {$w + 0.74}]
    set yvss [expr {$y + $h - 1.0}]
    hwire metal3 $yvss [expr {$x + 0.15}] [expr {$cx + $dl - 0.15}]
    foreach d [list ${prefix}DL ${prefix}DR] {
        alltaps $d $yvss
        gates $d top
        rect metal3 [expr {[strip $d 0] - 0.1}] [expr {$yvss}] [expr {[strip $d $nfd] + 0.1}] [expr {[gateside $d top] + 0.21}]
    }
    return $yvss
}

# rsil and rhigh segments: pads of metal2 at both ends, bottom at y
proc seg {name type w l x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $name w $w l $l guard 0 bar 0
}

# ring, drawn last
set W 79.9
# the range capacitors and their switches sit in the band above the resistor row and CS2
set H 89.0
# everything up to the ports is drawn 3 um low and lifted over the footer row at the end
set lift 3.0
proc ring {W H} {
    foreach {layer inset} {psubdiff 0 metal1 0 psc 0.2} {
        set w [expr {0.8 - 2 * $inset}]
        rect $layer $inset $inset [expr {$W - $inset}] [expr {$inset + $w}]
        rect $layer $inset [expr {$H - $inset - $w}] [expr {$W - $inset}] [expr {$H - $inset}]
        rect $layer $inset $inset [expr {$inset + $w}] [expr {$H - $inset}]
        rect $layer [expr {$W - $inset - $w}] $inset [expr {$W - $inset}] [expr {$H - $inset}]
    }
}

# a second VSS track below a row's matched tracks, on the dummies and on every source strip given
proc lowvss {prefix y width {sources {}}} {
    global dev
    set nfd [lindex $dev(${prefix}DL) 4]
    hwire metal3 $y [strip ${prefix}DL 0] [strip ${prefix}DR $nfd] $width
    alltaps ${prefix}DL $y
    alltaps ${prefix}DR $y
    foreach n $sources { taps $n 1 $y }
}

# input sinks M5 and tails M4: A drains on the first track below VSS, B drains on the second,
# sources left to the footers below the tracks
proc sinkrow {dev w x y} {
    set names [list ${dev}A1 ${dev}B1 ${dev}B2 ${dev}A2]
    set vss [row D[string index $dev 1] $w 1.0 2 8 $x $y $names]
    set ya [expr {$vss - 1.2}]
    set yb [expr {$vss - 2.4}]
    hwire metal3 $ya [strip ${dev}A1 0] [strip ${dev}A2 8]
    hwire metal3 $yb [strip ${dev}B1 0] [strip ${dev}B2 8]
    foreach n $names { gates $n top }
    foreach n [list ${dev}A1 ${dev}A2] { taps $n 0 $ya }
    foreach n [list ${dev}B1 ${dev}B2] { taps $n 0 $yb }
    gatetrack ${dev}A1 ${dev}A2 top
    lowvss D[string index $dev 1] [expr {$vss - 3.6}] 0.5
    return [list $vss $ya $yb]
}
lassign [sinkrow M5 10 2.5 2.5] vss5 in5 ind5
lassign [sinkrow M4 9.375 2.5 16.0] vss4 sp4 sn4

# A gates on the top track, B gates on the bottom one
proc splitgates {dev} {
    gatetrack ${dev}A1 ${dev}A2 top
    gatetrack ${dev}A1 ${dev}A2 bottom
    foreach n [list ${dev}A1 ${dev}A2] { gates $n top }
    foreach n [list ${dev}B1 ${dev}B2] { gates $n bottom }
}

# pair M3 and common-gate devices M1: below VSS lie the A drains, A sources, B sources and B drains,
# so the two sides' tracks meet only at the pair's sources and the RGC inputs
proc siderow {dev w l nf x y pitch width} {
    set names [list ${dev}A1 ${dev}B1 ${dev}B2 ${dev}A2]
    set vss [row D[string index $dev 1] $w $l 2 $nf $x $y $names]
    set tracks {}
    for {set k 1} {$k <= 4} {incr k} { lappend tracks [expr {$vss - $k * $pitch}] }
    lassign $tracks ad as bs bd
    foreach yt $tracks { hwire metal3 $yt [strip ${dev}A1 0] [strip ${dev}A2 $nf] $width }
    foreach n [list ${dev}A1 ${dev}A2] { taps $n 0 $ad; taps $n 1 $as }
    foreach n [list ${dev}B1 ${dev}B2] { taps $n 0 $bd; taps $n 1 $bs }
    splitgates $dev
    lowvss D[string index $dev 1] [expr {$vss - 5 * $pitch}] $width
    return [concat $vss $tracks]
}
lassign [siderow M3 10 0.4 3 61.0 2.5 1.2 0.5] vss3 dp3 sp3 sn3 dn3
lassign [siderow M1 5 0.13 3 61.0 16.0 0.8 0.4] vss1 ros1 in1 ind1 rod1

# boosters M2, and their cascodes M8 beyond RG and its dummies with the gates below on VBC
# from the top: VSS, the cascode node bc_s, the M8 drains bo_s and bo_d, bc_d, VSS, so that each
# side's tracks and gate track have the same neighbours at the same distances
set vss2 [row D2 5 0.3 2 6 1.6 29.0 {M2A1 M2B1 M2B2 M2A2}]
set gap2 [expr {[gateside M2A1 top] - $vss2}]
set vss2b [expr {[gateside M2A1 bottom] + $gap2}]
set step2 [expr {($vss2 - $vss2b) / 5.0}]
set bcs2 [expr {$vss2 - $step2}]
set bos8 [expr {$vss2 - 2 * $step2}]
set bod8 [expr {$vss2 - 3 * $step2}]
set bcd2 [expr {$vss2 - 4 * $step2}]
set x 37.3
foreach n {M8A1 M8B1 M8B2 M8A2} {
    mos $n 5 0.13 3 $x 29.0
    set x [expr {[right $n] + 0.6}]
}
foreach y [list $vss2 $vss2b] { hwire metal3 $y 0.4 [strip M8A2 3] 0.4 }
stack 1 3 0.4 $vss2b
hwire metal3 $bcs2 [strip M2A1 0] [strip M8A2 3] 0.4
hwire metal3 $bcd2 [strip M2A1 0] [strip M8A2 3] 0.4
hwire metal3 $bos8 27.0 [strip M8A2 3] 0.4
hwire metal3 $bod8 27.0 [strip M8A2 3] 0.4
foreach n {M2A1 M2B1 M2B2 M2A2} { taps $n 1 $vss2; taps $n 1 $vss2b }
foreach n {M2A1 M2A2} { taps $n 0 $bcs2 }
foreach n {M2B1 M2B2} { taps $n 0 $bcd2 }
foreach n {M8A1 M8A2} { taps $n 0 $bos8; taps $n 1 $bcs2 }
foreach n {M8B1 M8B2} { taps $n 0 $bod8; taps $n 1 $bcd2 }
splitgates M2
foreach n {M8A1 M8B1 M8B2 M8A2} { gates $n bottom }
gatetrack M8A1 M8A2 bottom

# resistors: vertical segments at a 1.6 um pitch, joined by metal2 at alternate ends
# a metal2 stub runs up a terminal segment's body to its metal3 track
proc link {x1 x2 y} {
    rect metal2 [expr {$x1 + 0.07}] [expr {$y + 0.005}] [expr {$x2 + 0.93}] [expr {$y + 0.295}]
}
proc stub {x y ytrack {w 1.0}} {
    set c [expr {$x + $w / 2}]
    rect metal2 [expr {$c - 0.2}] [expr {$y + 0.005}] [expr {$c + 0.2}] [expr {$ytrack + 0.2}]
    rect via2 [expr {$c - 0.1}] [expr {$ytrack - 0.1}] [expr {$c + 0.1}] [expr {$ytrack + 0.1}]
}
# a half of a resistor: n segments from x, entered at the bottom pad or, with from t, at the top pad
# returns the x of its first and last segment
proc half {name type w l n x y pitch {from b}} {
    set h [expr {$l + ($type eq "rsil" ? 0.7 : 0.86)}]
    for {set i 0} {$i < $n} {incr i} {
        seg ${name}_$i $type $w $l [expr {$x + $i * $pitch}] $y
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x + $i * $pitch}]
        set xb [expr {$xa + $pitch}]
        set attop [expr {($i % 2 == 0) == ($from eq "b")}]
        set yy [expr {$attop ? $y + $h - 0.3 : $y}]
        if {$type eq "rsil"} {link $xa $xb $yy} else {
            rect metal2 [expr {$xa + 0.07}] [expr {$yy + 0.005}] [expr {$xb + 0.43}] [expr {$yy + 0.375}]
        }
    }
    set last [expr {$x + ($n - 1) * $pitch}]
    return [list $x $last]
}

set yd 38.0
set pd 1.6
# every matched pair of tracks lies between two VSS tracks, and the RGC outputs and the pair's drains
# also have VSS between their two sides to keep the differential load down
set slots {vss ja1 jb1 vss ros vss rod vss ja3 jb3 vss dp vss dn vss bod bos vss sp sn vss j2a j2b vss}
set pitch 0.95
proc trk {name} {
    global yd slots pitch
    return [expr {$yd + 0.9 + $pitch * [lsearch -exact $slots $name]}]
}
proc vsstracks {} {
    global yd slots pitch
    set ys {}
    foreach k [lsearch -all -exact $slots vss] { lappend ys [expr {$yd + 0.9 + $pitch * $k}] }
    return $ys
}
set xr 2.5

# dummies tie both ends to VSS through a stub on the VSS track
proc dummyres {name x l} {
    global yd
    seg $name rsil 1 $l $x $yd
    stub $x $yd [trk vss]
    set top [expr {$yd + $l + 0.7 - 0.3}]
    rect metal2 [expr {$x + 0.3}] [expr {[trk vss] - 0.2}] [expr {$x + 0.7}] [expr {$top + 0.295}]
}

# a run of halves placed from x, each given as variable, name, segment length, segments and entry end
proc halves {list} {
    global x yd pd
    foreach {var name l n from} $list {
        upvar #0 $var r
        set r [half $name rsil 1 $l $n $x $yd $pd $from]
        set x [expr {$x + $n * $pd}]
    }
}

# the two RGCs: R1 as 4 x 24.75 um and R2 as 6 x 25 um, mirrored halves about the centre
dummyres RDL1 $xr 24.75
set x [expr {$xr + $pd}]
halves {r1a1 R1A1 24.75 2 t  r2a1 R2A1 25 3 t  r1b1 R1B1 24.75 2 t  r2b1 R2B1 25 3 t
        r2b2 R2B2 25 3 t  r1b2 R1B2 24.75 2 b  r2a2 R2A2 25 3 t  r1a2 R1A2 24.75 2 b}
dummyres RDL2 $x 24.75
set x [expr {$x + 2 * $pd}]

# the pair's loads R3 as 4 x 24.75 um and RS as 2 x 23 um in the centre
dummyres RDP1 $x 24.75
set x [expr {$x + $pd}]
halves {r3a1 R3A1 24.75 2 t  r3b1 R3B1 24.75 2 t  rs RS 23 2 b  r3b2 R3B2 24.75 2 b  r3a2 R3A2 24.75 2 b}
dummyres RDP2 $x 24.75
set xrend [expr {$x + 1.0}]

# resistor tracks
proc first {r} {return [lindex $r 0]}
proc last {r} {return [lindex $r 1]}
stub [first $r1a2] $yd [trk ja1]
stub [first $r1b2] $yd [trk jb1]
stub [first $r3a2] $yd [trk ja3]
stub [first $r3b2] $yd [trk jb3]
stub [last $r1a2] $yd [trk ros]
stub [last $r1b2] $yd [trk rod]
stub [last $r2a2] $yd [trk bos]
stub [last $r2b2] $yd [trk bod]
stub [last $r3a2] $yd [trk dp]
stub [last $r3b2] $yd [trk dn]
stub [first $rs] $yd [trk sp]
stub [last $rs] $yd [trk sn]

# joints entered at the top pad: a metal2 stub down from it
proc topstub {x y h ytrack} {
    set c [expr {$x + 0.5}]
    rect metal2 [expr {$c - 0.2}] [expr {$ytrack - 0.2}] [expr {$c + 0.2}] [expr {$y + $h - 0.005}]
    rect via2 [expr {$c - 0.1}] [expr {$ytrack - 0.1}] [expr {$c + 0.1}] [expr {$ytrack + 0.1}]
}
topstub [last $r1a1] $yd 25.45 [trk ja1]; topstub [last $r1b1] $yd 25.45 [trk jb1]
topstub [last $r3a1] $yd 25.45 [trk ja3]; topstub [last $r3b1] $yd 25.45 [trk jb3]
stub [last $r2a1] $yd [trk j2a]; topstub [first $r2a2] $yd 25.7 [trk j2a]
stub [last $r2b1] $yd [trk j2b]; topstub [first $r2b2] $yd 25.7 [trk j2b]

# the VDD ends are the top pads, so VDD runs above the row and clear of CCA1 and CCB1
set yvdd 64.4
foreach {r h} [list $r1a1 25.45 $r2a1 25.7 $r1b1 25.45 $r2b1 25.7 $r3a1 25.45 $r3b1 25.45] {
    set c [expr {[first $r] + 0.5}]
    rect metal2 [expr {$c - 0.2}] [expr {$yd + $h - 0.295}] [expr {$c + 0.2}] [expr {$yvdd + 0.2}]
    rect via2 [expr {$c - 0.1}] [expr {$yvdd - 0.1}] [expr {$c + 0.1}] [expr {$yvdd + 0.1}]
}

# the inner halves' joints run as far as the outer halves' ones, so both sides' joints have one length
hwire metal3 $yvdd [expr {[first $r1a1] + 0.5}] [expr {[first $r3b1] + 0.5}] 0.4
foreach {a b ra1 ra2} [list ja1 jb1 $r1a1 $r1a2  ja3 jb3 $r3a1 $r3a2  j2a j2b $r2a1 $r2a2] {
    hwire metal3 [trk $a] [expr {[last $ra1] + 0.5}] [expr {[first $ra2] + 0.5}] 0.4
    hwire metal3 [trk $b] [expr {[last $ra1] + 0.5}] [expr {[first $ra2] + 0.5}] 0.4
}
foreach y [vsstracks] {
    hwire metal3 $y 0.4 78.0 0.4
    stack 1 3 0.4 $y
}

# gate and booster gate tracks below the resistor row, mirrored about the two cg tracks
set gtrk {vss 35.4 bgd 36.1 cgd 36.8 cgs 37.5 bgs 38.2}
proc gtrk {name} { global gtrk; return [dict get $gtrk $name] }

# metal4 shield at VSS between the resistor and gate tracks and the bottom plates of CCA1 and CCB1,
# across both plates' full width, open only where the booster outputs rise and the booster gates land, and equal in area under the two plates
set ysh1 [expr {[gtrk vss] - 0.05}]
set ysh2 [expr {[trk j2b] + 0.75}]
foreach {x1 x2} {1.3 26.2  29.6 33.2  36.6 61.5} {
    rect metal4 $x1 $ysh1 $x2 $ysh2
    foreach y [vsstracks] {
        if {$y < $ysh1 || $y > $ysh2} continue
        foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] { cut 3 $x $y 0.1 }
    }
}

# booster gate resistors RB, rhigh 4 x 17 um, mirrored halves
set yb 24.0
set pb 1.4
proc rbtrk {name} {
    if {$name in {bgs bgd}} { return [gtrk $name] }
    return [dict get {vbb 25.0 ja 25.9 jb 26.8 vss 27.7} $name]
}
proc dummyrb {name x} {
    global yb
    seg $name rhigh 0.5 17 $x $yb
    set c [expr {$x + 0.25}]
    rect metal2 [expr {$c - 0.2}] [expr {$yb + 0.005}] [expr {$c + 0.2}] [expr {$yb + 17.86 - 0.005}]
    rect via2 [expr {$c - 0.1}] [expr {[rbtrk vss] - 0.1}] [expr {$c + 0.1}] [expr {[rbtrk vss] + 0.1}]
}
set x 61.0
dummyrb RBD1 $x; set x [expr {$x + $pb}]
set rba1 [half RBA1 rhigh 0.5 17 2 $x $yb $pb]; set x [expr {$x + 2 * $pb}]
set rbb1 [half RBB1 rhigh 0.5 17 2 $x $yb $pb]; set x [expr {$x + 2 * $pb}]
set rbb2 [half RBB2 rhigh 0.5 17 2 $x $yb $pb]; set x [expr {$x + 2 * $pb}]
set rba2 [half RBA2 rhigh 0.5 17 2 $x $yb $pb]; set x [expr {$x + 2 * $pb}]
dummyrb RBD2 $x
stub [first $rba1] $yb [rbtrk vbb] 0.5; stub [first $rbb1] $yb [rbtrk vbb] 0.5
stub [last $rba1] $yb [rbtrk ja] 0.5; stub [first $rba2] $yb [rbtrk ja] 0.5
stub [last $rbb1] $yb [rbtrk jb] 0.5; stub [first $rbb2] $yb [rbtrk jb] 0.5
stub [last $rba2] $yb [rbtrk bgs] 0.5
stub [last $rbb2] $yb [rbtrk bgd] 0.5
hwire metal3 [rbtrk vbb] [expr {[first $rba1] + 0.25}] [expr {[first $rbb1] + 0.25}] 0.4
hwire metal3 [rbtrk ja] [expr {[last $rba1] + 0.25}] [expr {[first $rba2] + 0.25}] 0.4
hwire metal3 [rbtrk jb] [expr {[last $rbb1] + 0.25}] [expr {[first $rbb2] + 0.25}] 0.4
hwire metal3 [rbtrk vss] 61.25 [expr {$W - 0.4}] 0.4
stack 1 3 [expr {$W - 0.4}] [rbtrk vss]

# hold switches MHA and MHB past the right ends of the gate tracks, mirror images about the
# axis between cg_s and cg_d, each source rising or falling onto its own booster gate track
set xh 77.6
set axis [expr {([gtrk cgd] + [gtrk cgs]) / 2}]
set yha 39.2
set yhb [expr {2 * $axis - $yha - 1.74}]
mos MHA 1 0.13 1 $xh $yha
mos MHB 1 0.13 1 $xh $yhb
gates MHA top
gates MHB bottom
set xsrc [strip MHA 0]
set xdrn [strip MHA 1]
set xgate [expr {($xsrc + $xdrn) / 2}]

# the unused gate heads and the gate bars need metal for minimum area
foreach {y yc} [list $yha [gateside MHA bottom]  [expr {$yhb + 1.74}] [gateside MHB top]] {
    rect metal1 [expr {$xgate - 0.16}] [expr {min($y, $yc) - 0.21}] [expr {$xgate + 0.16}] [expr {max($y, $yc) + 0.21}]
}
foreach y [list [gateside MHA top] [gateside MHB bottom]] {
    rect metal2 [expr {$xgate - 0.25}] [expr {$y - 0.21}] [expr {$xgate + 0.25}] [expr {$y + 0.21}]
}

# sources onto bg_s and bg_d
rect metal2 [expr {$xsrc - 0.14}] [expr {[gtrk bgs] - 0.2}] [expr {$xsrc + 0.14}] [expr {$yha + 0.7}]
rect via2 [expr {$xsrc - 0.1}] [expr {[gtrk bgs] - 0.1}] [expr {$xsrc + 0.1}] [expr {[gtrk bgs] + 0.1}]
rect metal2 [expr {$xsrc - 0.14}] [expr {$yhb + 1.04}] [expr {$xsrc + 0.14}] [expr {[gtrk bgd] + 0.2}]
rect via2 [expr {$xsrc - 0.1}] [expr {[gtrk bgd] - 0.1}] [expr {$xsrc + 0.1}] [expr {[gtrk bgd] + 0.1}]

# VBB to both drains by a metal4 riser; the VBB track of RB runs on to it and crosses
# the RB stubs of bg_s and bg_d once each
set ydrna [expr {$yha + 0.87}]
set ydrnb [expr {$yhb + 0.87}]
hwire metal3 [rbtrk vbb] [expr {[first $rbb1] + 0.25}] $xdrn 0.4
vwire metal4 $xdrn [rbtrk vbb] $ydrna 0.4
cut 3 $xdrn [rbtrk vbb] 0.1
foreach y [list $ydrna $ydrnb] {
    cut 2 $xdrn $y 0.1
    cut 3 $xdrn $y 0.1
    rect metal3 [expr {$xdrn - 0.16}] [expr {$y - 0.3}] [expr {$xdrn + 0.16}] [expr {$y + 0.3}]
}

# HOLD from both gate bars to the right edge, the two joined by metal4 beside the ring
set yholda [gateside MHA top]
set yholdb [gateside MHB bottom]
foreach y [list $yholda $yholdb] {
    rect metal3 [expr {$xsrc + 0.1}] [expr {$y - 0.21}] $W [expr {$y + 0.21}]
    cut 3 79.2 $y 0.1
}
vwire metal4 79.2 $yholdb $yholda 0.4

# gate resistors RG, 2 x 7.3 um rsil, between two dummies whose ends a metal2 strip ties to VSS,
# centred on the gap between the left and right plates of CC
set xg 26.5
foreach {name dx} {RGDL 0 RGA 2.6 RGB 5.2 RGDR 7.8} { seg $name rsil 2 7.3 [expr {$xg + $dx}] 29.0 }
proc rgstub {x y1 y2} {
    rect metal2 [expr {$x + 0.8}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 1.2}] [expr {max($y1, $y2) + 0.2}]
    rect via2 [expr {$x + 0.9}] [expr {$y2 - 0.1}] [expr {$x + 1.1}] [expr {$y2 + 0.1}]
}
rgstub [expr {$xg + 2.6}] 29.2 $bos8
rgstub [expr {$xg + 5.2}] 29.2 $bod8
rgstub [expr {$xg + 2.6}] 36.8 [gtrk cgs]
rgstub [expr {$xg + 5.2}] 36.8 [gtrk cgd]
foreach x [list $xg [expr {$xg + 7.8}]] {
    rect metal2 [expr {$x + 0.8}] 29.0 [expr {$x + 1.2}] 37.0
    foreach y [list $vss2b $vss2 [gtrk vss]] { rgstub $x 29.2 $y }
}

# substrate ties between the rows
foreach {ya xa xb} [list 14.5 0.8 [expr {$W - 0.8}] 27.3 0.8 60.0 36.2 0.8 25.6] {
    rect psubdiff $xa $ya $xb [expr {$ya + 0.6}]
    rect psc [expr {$xa + 0.2}] [expr {$ya + 0.2}] [expr {$xb - 0.2}] [expr {$ya + 0.4}]
    rect metal1 $xa $ya $xb [expr {$ya + 0.6}]
}

# VSS tracks of the rows to the ring
foreach {y side} [list $vss5 l $vss4 l $vss2 l $vss3 r $vss1 r] {
    if {$side eq "l"} {
        hwire metal3 $y 0.4 6.0
        stack 1 3 0.4 $y
    } else {
        hwire metal3 $y 70.0 [expr {$W - 0.4}]
        stack 1 3 [expr {$W - 0.4}] $y
    }
}

# metal4 columns: each joins the metal3 tracks it crosses at the given heights
proc column {x ys {ends {}}} {
    set all [concat $ys $ends]
    vwire metal4 $x [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] 0.4
    foreach y $ys { cut 3 $x $y 0.1 }
}

# VBN
column 29.74 [list [gateside M5A1 top]] 20.0

# VBT
column 29.74 [list [gateside M4A1 top]] 21.0

# IN and IND between the sink row and the common-gate row
hwire metal3 $in5 [strip M5A2 8] 57.8
hwire metal3 $in1 57.8 [strip M1A1 0] 0.4
hwire metal3 $ind1 58.6 [strip M1B2 3] 0.4
column 57.8 [list $in5 $in1]

# pair nodes, loads and common-gate outputs
# columns over the right zone, mirrored about the centre of CS
set col {sp 64.5 dp 66.33 cgs 68.16 ros 69.99 rod 71.81 cgd 73.64 dn 75.47 sn 77.3}
proc col {name} { global col; return [dict get $col $name] }
# the tails reach the pair's sources through two short columns beside M3, and both tail tracks have one length
hwire metal3 $sp4 [strip M4A2 8] 59.9
hwire metal3 $sn4 [expr {60.7 - (59.9 - [strip M4A1 0])}] [strip M4B1 0]
hwire metal3 $sn4 [strip M4B2 8] 60.7
hwire metal3 $sp3 59.9 [strip M3A1 0]
hwire metal3 $sn3 60.7 [strip M3A1 0]
column 59.9 [list $sp4 $sp3]
column 60.7 [list $sn4 $sn3]
hwire metal3 $sn3 [strip M3A2 3] [col sn]
# the two sides' tracks have one length, the shorter one carried on past its resistor
proc pairtracks {a b xa1 xa2 xb1 xb2} {
    set la [expr {$xa2 - $xa1}]
    set lb [expr {$xb2 - $xb1}]
    if {$la < $lb} { set xa1 [expr {$xa2 - $lb}] } else { set xb1 [expr {$xb2 - $la}] }
    hwire metal3 [trk $a] $xa1 $xa2 0.4
    hwire metal3 [trk $b] $xb1 $xb2 0.4
}
pairtracks ros rod [expr {[last $r1a2] + 0.5}] [col ros] [expr {[last $r1b2] + 0.5}] [col rod]
pairtracks dp dn [expr {[last $r3a2] + 0.5}] [col dp] [expr {[last $r3b2] + 0.5}] [col dn]
pairtracks sp sn [expr {[first $rs] + 0.5}] [col sp] [expr {[last $rs] + 0.5}] [col sn]
set xbos 27.0
set xbod 35.8
hwire metal3 [trk bos] $xbos [expr {$xbos + $xbod - [last $r2b2] - 0.5}] 0.4
hwire metal3 [trk bod] $xbod [expr {[last $r2b2] + 0.5}] 0.4
# both columns of a pair run over the same span, at least the full height of CS1 and CS2,
# so that every column sees as much of sp's bottom plate as of sn's, with CD's between them
set csrange {2.0 64.1}
proc colpair {a ya b yb {ends {}}} {
    column [col $a] $ya [concat $yb $ends]
    column [col $b] $yb [concat $ya $ends]
}
colpair ros [list [gateside M3A1 top] $ros1 [trk ros]] rod [list [gateside M3A1 bottom] $rod1 [trk rod]] $csrange
colpair dp [list $dp3 [trk dp]] dn [list $dn3 [trk dn]] $csrange
colpair sp [list $sp3 [trk sp]] sn [list $sn3 [trk sn]] {22.9 24.05 43.25 66.1}
# bo_s rises under CCA1 and bo_d as far inside CCB1, so each booster gate sees its own side's drain
column $xbos [list $bos8 [trk bos]]
column $xbod [list $bod8 [trk bod]]

# gate and booster gate tracks, each from RG to past the last column of the right zone
foreach name {vss bgd cgd cgs bgs} { hwire metal3 [gtrk $name] 26.3 77.8 0.4 }
hwire metal3 [gtrk vss] 77.8 [expr {$W - 0.4}] 0.4
stack 1 3 [expr {$W - 0.4}] [gtrk vss]
hwire metal3 [gateside M1A1 bottom] [right M1A2] [expr {[col cgd] + 0.2}] 0.42
colpair cgs [list [gtrk cgs] [gateside M1A1 top]] cgd [list [gtrk cgd] [gateside M1A1 bottom]] $csrange

# booster gates: each gate track lands on a plate of its own side just above it
foreach {x y} [list 22.0 [gateside M2A1 top]  22.0 [gateside M2A1 bottom]  29.0 [gtrk bgs]  33.8 [gtrk bgd]] {
    cut 3 $x $y 0.1
    cut 4 $x $y
}

# capacitors: CC in four 27 um units, A and B on the diagonals
proc cap {name w l x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}
cap CCA1 27 27 1.5 33.4
cap CCB1 27 27 33.1 33.4
cap CCB2 27 27 1.5 1.8
cap CCA2 27 27 33.1 1.8
cap CS1 15 19.3 62.8 1.8
cap CD 12.6 12.6 64.0 28.3
cap CS2 15 19.3 62.8 43.6

# top plate of TopMetal1 down to metal4 through a TopVia1 landing
proc landing {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut 4 $x $y
}

# IN: TopMetal1 strap in the vertical gap joins CCA1 and CCA2, no longer than IND's crossing,
# because what it covers in the gap couples to IN and not to IND
rect metal6 30.58 10.2 32.22 36.9
rect metal6 28.0 34.5 31.4 36.9
rect metal6 31.4 26.5 34.5 28.9
landing 31.4 $in5
column 31.4 [list $in5]

# IND: TopMetal2 joins CCB2 to CCB1 across the vertical gap, over no plate of IN, and a TopMetal1 tab
# joins CCB1 to CD, landing between them on a column down to the IND track of M1
proc topvia {x y} {
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
rect metal7 26.2 26.5 32.4 28.9
rect metal7 30.4 26.5 32.4 36.9
rect metal7 30.4 34.5 36.6 36.9
foreach {x y} {27.4 27.7  35.4 35.7} { topvia $x $y }
rect metal6 60.2 33.78 65.5 36.0
landing 62.05 34.6
hwire metal3 $ind1 62.05 [strip M1A1 0] 0.4
column 62.05 [list $ind1] 34.6
hwire metal3 $ind5 0.25 [strip M5B1 0]
hwire metal3 $ind5 [strip M5B2 8] 58.6
column 58.6 [list $ind5 $ind1]

# bg_s and bg_d: a metal4 run across the gap between the rows of CC joins each side's bottom plates,
# with metal5 tabs up and down to them; the two runs are mirror images about the gaps' centre,
# bg_s on the side of bc_s and bo_s and bg_d on the side of bc_d and bo_d
proc bgrun {y xup xdown} {
    hwire metal4 $y $xup $xdown 0.4
    foreach {x yplate} [list $xup 33.6 $xdown 29.8] {
        cut 4 $x $y
        rect metal5 [expr {$x - 0.21}] [expr {min($y, $yplate)}] [expr {$x + 0.21}] [expr {max($y, $yplate)}]
    }
}
set ymid [expr {($bos8 + $bod8) / 2}]
bgrun [expr {$ymid + 0.73}] 28.0 33.8
bgrun [expr {$ymid - 0.73}] 34.8 29.0

# CS halves: sp on CS1's top and CS2's bottom plate, sn the other way
rect metal6 [expr {[col sp] - 0.82}] 21.3 [expr {[col sp] + 0.82}] 24.87
landing [col sp] 24.05
rect metal5 [expr {[col sp] - 0.5}] 43.0 [expr {[col sp] + 0.5}] 43.7
cut 4 [col sp] 43.25
rect metal5 77.0 22.2 77.6 23.2
cut 4 77.3 22.9
rect metal6 76.48 63.1 78.12 66.92
landing 77.3 66.1

# CD's bottom plate to the VSS track of RB
rect metal5 70.5 27.5 71.3 28.4
cut 4 70.9 [rbtrk vss]
cut 3 70.9 [rbtrk vss] 0.1

# ports
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
pin IN metal3 20.0 $in5
pin IND metal3 0.2 $ind5
pin HOLD metal3 79.7 $yholda
pin VBN metal4 29.74 17.0
pin VBT metal4 29.74 24.0
pin VBC metal3 41.0 [gateside M8A1 bottom]
pin VBB metal3 [expr {[first $rba1] + 1.0}] [rbtrk vbb]
pin VDD metal3 20.0 $yvdd
pin VSS metal1 0.4 30.0
pin DP metal3 68.0 $dp3
pin DN metal3 68.0 $dn3

# inner nets that the benches probe
foreach {name layer x y} [list \
    sp metal3 40.0 $sp4  sn metal3 40.0 $sn4 \
    ro_s metal3 50.0 [trk ros]  ro_d metal3 50.0 [trk rod]  bo_s metal3 30.0 [trk bos]  bo_d metal3 30.0 [trk bod]  bc_s metal3 27.0 $bcs2  bc_d metal3 27.0 $bcd2 \
    cg_s metal3 50.0 [gtrk cgs]  cg_d metal3 50.0 [gtrk cgd]  bg_s metal3 50.0 [rbtrk bgs]  bg_d metal3 50.0 [rbtrk bgd]] {
    pin $name $layer $x $y
}

# low range, mirrored about xl: CLA and CLB side by side over their switches MLA and MLB, and the
# bypass of RS (MRSA, MRSB) under the facing halves of the two plates
set side 7.55
set xl 68.2
proc mirror {x} { global xl; return [expr {2 * $xl - $x}] }

# ro_s, ro_d, sp and sn step left from their columns by one distance, so each pair stays mirrored
set shift [expr {([col sp] + [col sn]) / 2 - $xl}]

# bypass of RS
set ybw 67.6
mos MRSA 8 1.0 2 62.4 $ybw
mos MRSB 8 1.0 2 [mirror [right MRSA]] $ybw
set ysp [expr {$ybw + 1.2}]
set ysn [expr {$ybw + 2.4}]
taps MRSA 1 $ysp
taps MRSB 0 $ysp
taps MRSA 0 $ysn
taps MRSB 1 $ysn
set xsp [expr {[col sp] - $shift}]
set xsn [expr {[col sn] - $shift}]
hwire metal3 $ysp $xsp [strip MRSB 2] 0.4
hwire metal3 $ysn [strip MRSA 0] $xsn 0.4
set yjs 66.6
foreach name {sp sn} { column [col $name] [list $yjs] 66.1 }
hwire metal3 $yjs $xsp [col sp] 0.4
hwire metal3 $yjs $xsn [col sn] 0.4
column $xsp [list $yjs $ysp] $ysn
column $xsn [list $yjs $ysn] $ysp
gates MRSA top
gates MRSB top
gatetrack MRSA MRSB top

# range capacitors
set ycap 74.8
set gap 2.0
set foot [expr {$side + 1.2}]
cap CLA $side $side [expr {$xl - $gap / 2 - $foot}] $ycap
cap CLB $side $side [expr {$xl + $gap / 2}] $ycap

# ro_s and ro_d up to tabs at the plates' facing corners, ro_d's step carried on past its column
# to the length of ro_s's
set yjr 65.0
set yjd 65.8
set ylr [expr {$ycap - 0.8}]
set xrs [expr {$xl - $gap / 2 - 1.62}]
set xrd [mirror $xrs]
column [col ros] [list $yjr] 64.1
column [col rod] [list $yjd] 64.1
hwire metal3 $yjr $xrs [col ros] 0.4
hwire metal3 $yjd $xrd [expr {$xrd + [col ros] - $xrs}] 0.4
column $xrs [list $yjr] $ylr
column $xrd [list $yjd] $ylr
foreach x [list $xrs $xrd] {
    landing $x $ylr
    rect metal6 [expr {$x - 0.82}] $ylr [expr {$x + 0.82}] [expr {$ycap + 1.2}]
}

# range switches: VSS on the outer strips, the bottom plate on the inner one
set yml 75.6
mos MLA 5 0.13 2 59.0 $yml
mos MLB 5 0.13 2 [mirror [right MLA]] $yml
set ymv [expr {$yml + 1.2}]
set yrl [expr {$yml + 4.2}]
foreach name {MLA MLB} {
    taps $name 0 $ymv
    set x [strip $name 1]
    rect metal3 [expr {$x - 0.16}] [expr {$yrl - 0.3}] [expr {$x + 0.16}] [expr {$yrl + 0.3}]
    taps $name 1 $yrl
    cut 3 $x $yrl 0.1
    cut 4 $x $yrl
    gates $name bottom
}
hwire metal3 $ymv 0.4 [strip MLA 2] 0.4
stack 1 3 0.4 $ymv
hwire metal3 $ymv [strip MLB 0] [expr {$W - 0.4}] 0.4
stack 1 3 [expr {$W - 0.4}] $ymv

# BWLO from the switches' gates to the right edge, joined to the bypass gates on the axis
set ybwlo [gateside MLA bottom]
rect metal3 [expr {[strip MLA 0] - 0.21}] [expr {$ybwlo - 0.21}] $W [expr {$ybwlo + 0.21}]
rect metal3 [expr {$xl - 0.2}] $ybwlo [expr {$xl + 0.2}] [gateside MRSA top]
pin BWLO metal3 79.7 $ybwlo
pin rl_s metal3 [strip MLA 1] $yrl
pin rl_d metal3 [strip MLB 1] $yrl

# lift the core over the footer row
# an area selection leaves the cell uses behind, so each use is moved by name
box 0 0 [format %.3fum $W] [format %.3fum $H]
select area
move n [format %.3fum $lift]
foreach use [cellname list childinst patra_core] {
    select cell $use
    move n [format %.3fum $lift]
}
select clear
ring $W $H

# footers MFA and MFB, each in two 6-finger halves turned on their side under the sink halves
# of its own side; drain strips join the sink sources above, source strips the ring below
set yf 1.6
proc footer {name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_nmos $name w 10 l 0.13 nf 6 guard 0 topc 1 botc 1 viagate 0 conn_gates 1
    select cell $name
    rotate 90
    select clear
}
proc footstrip {i} {
    global yf
    return [expr {$yf + 0.15 + $i * 0.51}]
}
proc vias {layer x y1 y2 {step 0.6}} {
    set n [expr {int(($y2 - $y1) / $step) + 1}]
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$y1 + $k * $step}]
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# sink sources: a metal3 plate under each half's tracks in both rows, the two joined by metal4
# over the third and fifth source strips
set y5 [expr {[lindex $dev(M5A1) 1] + $lift}]
set y4 [expr {[lindex $dev(M4A1) 1] + $lift}]
set plate5 [list [expr {[footstrip 6] + 0.5}] [expr {$y5 + 5.55}]]
set plate4 [list [expr {$y4 + 0.3}] [expr {$y4 + 4.95}]]
set ven [expr {$yf - 0.4}]
foreach {half side} {A1 s B1 d B2 d A2 s} {
    set x0 [expr {[strip M5$half 0] - 0.15}]
    footer MF[string index $half 0][string index $half 1] [expr {$x0 + 0.3}] $yf
    foreach i {1 3 5 7} {
        set x [strip M5$half $i]
        rect metal3 [expr {$x - 0.4}] [expr {[footstrip 1] - 0.15}] [expr {$x + 0.4}] [lindex $plate5 0]
        foreach k {1 3 5} { vias via2 $x [footstrip $k] [footstrip $k] }
        vias via2 $x [expr {$y5 + 0.8}] [lindex $plate5 1]
        vias via2 $x [expr {$y4 + 0.8}] [lindex $plate4 1]
    }
    foreach plate [list $plate5 $plate4] {
        lassign $plate p1 p2
        rect metal3 [expr {[strip M5$half 1] - 0.4}] $p1 [expr {[strip M5$half 7] + 0.4}] $p2
    }
    foreach i {3 5} {
        set x [strip M5$half $i]
        vwire metal4 $x [expr {[lindex $plate5 1] - 1.6}] [expr {[lindex $plate4 0] + 1.6}] 1.0
        foreach y [list [expr {[lindex $plate5 1] - 1.3}] [expr {[lindex $plate4 0] + 0.3}]] {
            foreach dx {-0.25 0.25} { vias via3 [expr {$x + $dx}] $y [expr {$y + 1.0}] 0.5 }
        }
    }
    foreach i {2 4 6} {
        set x [strip M5$half $i]
        rect metal3 [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] [expr {[footstrip 6] + 0.15}]
        foreach k {0 2 4 6} { vias via2 $x [footstrip $k] [footstrip $k] }
        stack 1 3 $x 0.4
    }

    # EN to both gate heads
    foreach xg [list [expr {$x0 + 0.45}] [expr {$x0 + 10.89}]] {
        rect metal1 [expr {$xg - 0.2}] [expr {$ven - 0.2}] [expr {$xg + 0.2}] [expr {$ven + 0.2}]
        rect metal1 [expr {$xg - 0.08}] $ven [expr {$xg + 0.08}] [expr {$yf + 0.3}]
        vias via1 $xg $ven $ven
    }
}
hwire metal3 0.4 [strip M5A1 2] [strip M5A2 6] 0.6

# the two halves of each footer joined by metal4 runs of one length across the whole row
foreach {net y halves} {s 2.4 {A1 A2} d 3.6 {B1 B2}} {
    hwire metal4 $y [strip M5A1 1] [strip M5A2 7] 0.8
    foreach half $halves {
        foreach i {1 3 5 7} { cut 3 [strip M5$half $i] $y 0.1 }
    }
}
set xen [expr {[strip M5A1 0] - 1.5}]
hwire metal2 $ven $xen [expr {[strip M5A2 8] + 0.15}] 0.3
cut 2 $xen $ven 0.1
hwire metal3 $ven 0.0 $xen 0.3
pin EN metal3 0.2 $ven
pin ft_s metal3 [strip M5A1 4] [expr {[lindex $plate5 0] + 0.3}]
pin ft_d metal3 [strip M5B1 4] [expr {[lindex $plate5 0] + 0.3}]

select top cell
gds write patra_core.gds
quit -noprompt
