# pirqtank_core drawn from the kit's generators, sized from the leaf netlists

set leaves {cg_pair qcell dac bias tune}
set root [pwd]

# device sizes
proc micron {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} {return $number}
    if {[regexp {^([-0-9.eE+]+)n$} $value -> number]} {return [expr {$number * 1e-3}]}
    if {[string is integer -strict $value]} {return $value}
    if {[string is double -strict $value] && abs($value) < 1e-3} {return [expr {$value * 1e6}]}
    return $value
}

foreach leaf $leaves {
    set handle [open $root/build/$leaf.spice]
    foreach line [split [read $handle] \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                set size($name,$key) [micron $value]
            }
        }
    }
    close $handle
}

# start clean in build/layout
file mkdir $root/build/layout
foreach old [glob -nocomplain $root/build/layout/*.mag] {file delete $old}
cd $root/build/layout
load pirqtank_core -force

proc ongrid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack from metal lo up to metal hi, centred on x y, with cuts by cuts on Via1 to Via4 and
# 2 by 2 on TopVia1 when cuts is above 1. Magic snaps the cuts of an array to a grid and spaces
# large arrays 0.29 um apart, so every side is one pitch longer than the cuts alone would need.
proc stack {x y lo hi {cuts 1}} {
    if {$cuts == 1} {
        set via 0.15
        set topvia 0.45
    } else {
        set via [expr {($cuts * 0.48 + 0.2) / 2.0}]
        set topvia 1.15
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        if {$upper == 6} {
            pad metal5 $x $y [expr {$topvia + 0.05}]
            pad metal6 $x $y [expr {$topvia + 0.45}]
            pad via5 $x $y $topvia
        } else {
            pad metal$level $x $y [expr {$via + 0.05}]
            pad metal$upper $x $y [expr {$via + 0.05}]
            pad via$level $x $y $via
        }
    }
}

proc ptap {x1 y1 x2 y2} {
    box [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    sg13g2::subconn_draw
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}

proc pin {name layer x1 y1 x2 y2 {index 0} {use signal}} {
    box [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
        port use $use
        port class inout
    }
}

# MOS placement and the geometry of its fingers
proc mos {inst device type x y nf {flip 0} {extra {}}} {
    global size geo
    set width [expr {double($size($device,w)) / $size($device,ng)}]
    set length $size($device,l)
    box [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    magic::gencell sg13g2::$type $inst w $width l $length nf $nf guard 0 viagate 0 {*}$extra
    select cell $inst
    if {$flip} {sideways}
    set bounds [box values]
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set geo($inst) [dict create llx [lindex $bounds 0] lly [lindex $bounds 1] \
        urx [lindex $bounds 2] ury [lindex $bounds 3] l $length nf $nf w $width \
        flip $flip margin $margin]
    select clear
    padfill $inst
    return $bounds
}

proc g {inst key} {global geo; dict get $geo($inst) $key}

# devices left to right from x, each entry {instance device fingers}
proc row {type x y entries} {
    global gap
    foreach entry $entries {
        lassign $entry inst device fingers
        mos $inst $device $type $x $y $fingers
        set x [expr {[g $inst urx] + $gap}]
    }
}

proc colx {inst index} {
    set pitch [expr {[g $inst l] + 0.38}]
    if {[g $inst flip]} {
        return [expr {[g $inst urx] - [g $inst margin] - 0.15 - $index * $pitch}]
    }
    return [expr {[g $inst llx] + [g $inst margin] + 0.15 + $index * $pitch}]
}

proc fingerx {inst index} {colx $inst [expr {$index + 0.5}]}
proc diffbottom {inst} {expr {[g $inst lly] + 0.37}}
proc difftop {inst} {expr {[g $inst lly] + 0.37 + [g $inst w]}}
proc padrow {inst side} {
    if {$side eq "bottom"} {return [expr {[g $inst lly] + 0.15}]}
    return [expr {[g $inst ury] - 0.15}]
}

# M1 across every gate pad on one side, stretched to reach x
proc gatebar {inst side args} {
    set half [expr {[g $inst l] / 2.0}]
    set xs [list [expr {[fingerx $inst 0] - $half}] [expr {[fingerx $inst 0] + $half}] \
        [expr {[fingerx $inst [expr {[g $inst nf] - 1}]] - $half}] \
        [expr {[fingerx $inst [expr {[g $inst nf] - 1}]] + $half}]]
    foreach x $args {lappend xs $x}
    set y [padrow $inst $side]
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.08}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.08}]
}

# M1 over both gate pad rows, so that no pad stays under the minimum Metal1 area
proc padfill {inst} {
    set half [expr {[g $inst l] / 2.0 + 0.1}]
    set x1 [expr {min([fingerx $inst 0], [fingerx $inst [expr {[g $inst nf] - 1}]]) - $half}]
    set x2 [expr {max([fingerx $inst 0], [fingerx $inst [expr {[g $inst nf] - 1}]]) + $half}]
    set y [padrow $inst bottom]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.08}]
    set y [padrow $inst top]
    rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.25}]
}

# M2 from a source or drain column out to y, ending on a via to Metal3 (level 2), to Metal1
# (level 1) or to both (level 3)
proc column {inst index y {level 2}} {
    set x [colx $inst $index]
    if {$y > [difftop $inst]} {
        set start [expr {[difftop $inst] - 0.1}]
        set end [expr {$y + 0.15}]
    } else {
        set start [expr {[diffbottom $inst] + 0.1}]
        set end [expr {$y - 0.15}]
    }
    rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $end
    if {$level != 1} {
        pad metal3 $x $y 0.15
        pad via2 $x $y 0.1
    }
    if {$level != 2} {
        pad metal1 $x $y 0.15
        pad via1 $x $y 0.1
    }
}

proc columns {inst parity y {level 2}} {
    for {set index $parity} {$index <= [g $inst nf]} {incr index 2} {
        column $inst $index $y $level
    }
}

# a dummy has gate, drain and source on one M1 cover
proc cover {inst} {
    rect metal1 [expr {[g $inst llx] + [g $inst margin]}] [g $inst lly] \
        [expr {[g $inst urx] - [g $inst margin]}] [g $inst ury]
}

proc cap {inst device x y} {
    global size box
    box [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    # the generator clamps at 30 um unless told a larger maximum
    set largest [expr {max(30.0, $size($device,w), $size($device,l))}]
    magic::gencell sg13g2::cap_cmim $inst w $size($device,w) l $size($device,l) \
        wmax $largest lmax $largest
    select cell $inst
    set box($inst) [box values]
    select clear
    return $box($inst)
}

# rsil meander, laid on its side (a quarter turn counterclockwise) and mirrored when asked; the
# generator leaves a 0.05 um gap in the end poly of the last finger
proc rsil {inst device x y {quarter 0} {mirror 0}} {
    global size box frame
    set fingers [expr {$size($device,b) + 1}]
    # The snake is drawn relative to the cursor box, so it is made at the origin and moved.
    box 0 0 0 0
    magic::gencell sg13g2::rsil $inst w $size($device,w) l $size($device,l) guard 0 bar 0 vias 0 \
        nx $fingers snake [expr {$fingers > 1}]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set frame($inst) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $quarter $mirror]
    if {$quarter} {clockwise 270}
    if {$mirror} {sideways}
    move to [ongrid $x] [ongrid $y]
    set box($inst) [box values]
    select clear
    lassign $frame($inst) width height
    if {$fingers > 1} {
        set left [expr {$width - $size($device,w)}]
        if {$fingers % 2 == 0} {
            set corners [list $left 0.30 $width 0.35]
        } else {
            set corners [list $left [expr {$height - 0.35}] $width [expr {$height - 0.30}]]
        }
        rect poly {*}[resxy $inst {*}[lrange $corners 0 1]] {*}[resxy $inst {*}[lrange $corners 2 3]]
    }
    return $box($inst)
}

# top-cell place of a point given in the resistor generator's own frame, from its lower left
proc resxy {inst u v} {
    global frame
    lassign $frame($inst) width height quarter mirror
    if {$quarter} {lassign [list [expr {$height - $v}] $u] u v}
    if {$mirror} {set u [expr {[right $inst] - [left $inst] - $u}]}
    list [expr {[left $inst] + $u}] [expr {[bottom $inst] + $v}]
}

# resistor terminals, as placed; in the generator's frame the first finger's is at the bottom left
# and the last finger's at the right
proc resend {inst device which} {
    global size frame
    lassign $frame($inst) width height
    set half [expr {$size($device,w) / 2.0}]
    if {$which eq "first"} {return [resxy $inst $half 0.15]}
    if {$size($device,b) % 2 == 1} {return [resxy $inst [expr {$width - $half}] 0.15]}
    return [resxy $inst [expr {$width - $half}] [expr {$height - 0.15}]]
}

proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# M2 from an M1 point at y1 to an M3 point at y2
proc riser {x y1 y2} {
    pad metal1 $x $y1
    pad metal2 $x $y1
    pad via1 $x $y1 0.15
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    pad metal2 $x $y2
    pad metal3 $x $y2
    pad via2 $x $y2 0.15
}

# M2 from an M1 point at y1 to another M1 point at y2
proc jumper {x y1 y2} {
    foreach y [list $y1 $y2] {
        pad metal1 $x $y
        pad metal2 $x $y
        pad via1 $x $y 0.15
    }
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc vline {layer x y1 y2 {half 0.3}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc hline {layer x1 x2 y {half 0.3}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}

proc capsize {device} {
    global size
    list [expr {$size($device,w) + 1.2}] [expr {$size($device,l) + 1.2}]
}

proc cx {inst} {global box; expr {([lindex $box($inst) 0] + [lindex $box($inst) 2]) / 2.0}}
proc cy {inst} {global box; expr {([lindex $box($inst) 1] + [lindex $box($inst) 3]) / 2.0}}
proc left {inst} {global box; lindex $box($inst) 0}
proc bottom {inst} {global box; lindex $box($inst) 1}
proc right {inst} {global box; lindex $box($inst) 2}
proc top {inst} {global box; lindex $box($inst) 3}

# bottom plate (Metal5) tap: a strip out of the cap edge to a via stack down to metal lo.
# Via4 must stay 0.81 um off the MIM, which sits 0.6 um inside the cell edge.
proc bottomtap {inst x y lo {cuts 1}} {
    if {$y < [bottom $inst]} {
        vline metal5 $x $y [expr {[bottom $inst] + 0.5}] 0.5
    } else {
        vline metal5 $x [expr {[top $inst] - 0.5}] $y 0.5
    }
    if {$lo < 5} {stack $x $y $lo 5 $cuts}
}

# top plate (TopMetal1) tap: a strip out of the plate to a via stack down to metal lo
proc toptap {inst x y lo {cuts 1}} {
    if {$y < [bottom $inst]} {
        vline metal6 $x $y [expr {[bottom $inst] + 2.0}] 1.0
    } else {
        vline metal6 $x [expr {[top $inst] - 2.0}] $y 1.0
    }
    if {$lo < 6} {stack $x $y $lo 6 $cuts}
}

proc mwidth {device fingers} {global size; expr {0.3 + $fingers * ($size($device,l) + 0.38)}}

# a row's ends: the replica between two dummies on the left, the same mirrored as dummies on the right
proc rowends {prefix dummy replica y left right} {
    global gap size
    set dummywidth [mwidth $dummy 1]
    set replicawidth [mwidth $replica $size($replica,ng)]
    set x [expr {$left - $gap - $dummywidth}]
    mos ${prefix}1 $dummy sg13_lv_nmos $x $y 1
    set x [expr {$x - $gap - $replicawidth}]
    mos $replica $replica sg13_lv_nmos $x $y $size($replica,ng)
    set x [expr {$x - $gap - $dummywidth}]
    mos ${prefix}3 $dummy sg13_lv_nmos $x $y 1
    set x [expr {$right + $gap}]
    mos ${prefix}2 $dummy sg13_lv_nmos $x $y 1 1
    set x [expr {$x + $dummywidth + $gap}]
    mos ${prefix}4 $replica sg13_lv_nmos $x $y $size($replica,ng) 1
    set x [expr {$x + $replicawidth + $gap}]
    mos ${prefix}5 $dummy sg13_lv_nmos $x $y 1 1
}

# gate stub beside a unit: left of it, or right of it when the unit is mirrored
proc stubx {inst} {
    if {[g $inst flip]} {return [expr {[g $inst urx] + 0.6}]}
    return [expr {[g $inst llx] - 0.6}]
}

proc gatestub {inst} {
    set x [stubx $inst]
    gatebar $inst bottom [expr {$x + ([g $inst flip] ? 0.15 : -0.15)}]
    return $x
}

# Two inverters in series, placed as N$stage$suffix and P$stage$suffix: sources to the rails,
# drains joined on M2, and A's output across to B's gate at ymid
proc inverters {suffix ygnd yvdd ymid} {
    foreach stage {A B} {
        set n N$stage$suffix
        set p P$stage$suffix
        column $n 1 $ygnd 1
        column $p 1 $yvdd 1
        vline metal2 [colx $n 0] [expr {[difftop $n] - 0.1}] [expr {[diffbottom $p] + 0.1}] 0.1
        vline metal1 [fingerx $n 0] [padrow $n top] [padrow $p bottom] 0.13
        # the small contacts get M1 out to the side for area
        foreach device [list $n $p] {
            set ymiddle [expr {([diffbottom $device] + [difftop $device]) / 2.0}]
            foreach index {0 1} {
                set x [colx $device $index]
                set outward [expr {$x < [fingerx $device 0] ? -0.35 : 0.35}]
                rect metal1 [expr {$x - 0.15 * ($outward > 0 ? 1 : -1)}] [expr {$ymiddle - 0.105}] \
                    [expr {$x + $outward}] [expr {$ymiddle + 0.105}]
            }
        }
    }
    set xvia [expr {[g NB$suffix llx] - 0.5}]
    hline metal2 [expr {[colx NA$suffix 0] - 0.1}] $xvia $ymid 0.15
    pad metal1 $xvia $ymid
    pad metal2 $xvia $ymid
    pad via1 $xvia $ymid 0.15
    hline metal1 $xvia [fingerx NB$suffix 0] $ymid 0.15
}

set gap 1.2

# ---------------------------------------------------------------- input caps and RB
# The vss strap takes the bottom 5.2 um, so everything else starts above it.
set ystrap 5.2
lassign [capsize CC1] ccw cch
lassign [capsize CS1] csw csh
set capbottom 6.6
set captop [expr {$capbottom + max($cch, $csh)}]
set xcc1 [expr {-2.0 - $ccw}]
set xcs1 [expr {$xcc1 - 3.0 - $csw}]
cap CC1 CC1 $xcc1 [expr {$captop - $cch}]
cap CC2 CC2 2.0 [expr {$captop - $cch}]
cap CS1 CS1 $xcs1 [expr {$captop - $csh}]
cap CS2 CS2 [expr {-$xcs1 - $csw}] [expr {$captop - $csh}]
set xgate [cx CC1]

set rbwidth [expr {$size(RB1,w) + $size(RB1,b) * ($size(RB1,w) + 0.18)}]
set xrb1 [expr {$xgate - 1.0 - $rbwidth}]
rsil RB1 RB1 $xrb1 [expr {$captop + 0.8}]
rsil RB2 RB2 [expr {-$xrb1 - $rbwidth}] [expr {$captop + 0.8}]

set ybus [expr {[top RB1] + 1.0}]
set yvb $ybus
set ygn [expr {$ybus + 1.5}]
set ygp [expr {$ybus + 2.9}]
set yin [expr {$ybus + 4.9}]
set yip [expr {$ybus + 7.1}]
set ytie [expr {$yip + 1.5}]
set ypair [expr {$ytie + 0.9}]

# ---------------------------------------------------------------- pair and cascodes
# Units of M1 (a) and M2 (b) go A B | B A from the centre out, the right half mirrored, and
# each cascode unit sits over its own pair unit.
set units 0
foreach count {4 2} {
    if {$size(M1,ng) % $count == 0 && $size(MC1,ng) % $count == 0} {set units $count; break}
}
if {$units == 0} {error "M1 and MC1 finger counts split into no even number of units"}
set pairfingers [expr {$size(M1,ng) / $units}]
set casfingers [expr {$size(MC1,ng) / $units}]
set pairwidth [mwidth M1 $pairfingers]
set caswidth [mwidth MC1 $casfingers]
set slot [expr {max($pairwidth, $caswidth)}]

set pairunits {}
set casunits {}
for {set k 0} {$k < $units} {incr k} {
    set side [expr {$k % 2 ? "a" : "b"}]
    foreach half {L R} flip {0 1} {
        if {$flip} {
            set x [expr {$gap / 2.0 + $k * ($slot + $gap)}]
        } else {
            set x [expr {-$gap / 2.0 - ($k + 1) * $slot - $k * $gap}]
        }
        set device [expr {$side eq "a" ? "M1" : "M2"}]
        mos ${device}_$half$k $device sg13_lv_nmos [expr {$x + ($slot - $pairwidth) / 2.0}] $ypair $pairfingers $flip
        set unitside(${device}_$half$k) $side
        set slotx(${device}_$half$k) $x
        lappend pairunits ${device}_$half$k
    }
}
set pairleft [tcl::mathfunc::min {*}[lmap inst $pairunits {g $inst llx}]]
set pairright [tcl::mathfunc::max {*}[lmap inst $pairunits {g $inst urx}]]
set ypairtop [g [lindex $pairunits 0] ury]

# replica beside the end dummy on the left, a dummy in its place on the right
rowends PD M1 MR $ypair $pairleft $pairright

# drain node: pair drains end at yd, cascode sources at ydc, on one short strap a unit
set yd [expr {$ypairtop + 0.5}]
set ydc [expr {$yd + 0.9}]
set ycas [expr {$ydc + 0.5}]
foreach inst $pairunits {
    set device [expr {$unitside($inst) eq "a" ? "MC1" : "MC2"}]
    set cas [string map [list [string range $inst 0 1] $device] $inst]
    mos $cas $device sg13_lv_nmos [expr {$slotx($inst) + ($slot - $caswidth) / 2.0}] $ycas $casfingers [g $inst flip]
    set unitside($cas) $unitside($inst)
    set below($cas) $inst
    lappend casunits $cas
}
set casleft [tcl::mathfunc::min {*}[lmap inst $casunits {g $inst llx}]]
set casright [tcl::mathfunc::max {*}[lmap inst $casunits {g $inst urx}]]
set ycastop [g [lindex $casunits 0] ury]

rowends CD MC1 MCR $ycas $casleft $casright

set xring [expr {max([g PD5 urx], [g CD5 urx]) + 1.2}]
set ytie2 [expr {$ycastop + 0.5}]
set yvbtop [expr {$ytie2 + 1.0}]
set youtp [expr {$yvbtop + 1.5}]
set youtn [expr {$youtp + 2.4}]
set xoutp [expr {-($xring + 2.6)}]
set xvb [expr {-($xring + 1.1)}]

# pair: drains up to the strap, sources down to the input straps, gates down to the buses
foreach inst $pairunits {
    columns $inst 0 $yd
    set stub [gatestub $inst]
    pad metal1 $stub [padrow $inst bottom]
    pad metal2 $stub [padrow $inst bottom]
    pad via1 $stub [padrow $inst bottom] 0.15
    if {$unitside($inst) eq "a"} {
        columns $inst 1 $yip
        vline metal2 $stub $ygp [padrow $inst bottom] 0.2
        pad metal1 $stub $ygp
        pad metal2 $stub $ygp
        pad via1 $stub $ygp 0.15
    } else {
        columns $inst 1 $yin
        vline metal2 $stub [expr {$ygn - 0.3}] [padrow $inst bottom] 0.2
    }
}

# cascodes: sources down to the strap, drains up to the output straps, gates on vcas
set ycasgate [padrow [lindex $casunits 0] bottom]
foreach inst $casunits {
    columns $inst 0 $ydc
    columns $inst 1 [expr {$unitside($inst) eq "a" ? $youtp : $youtn}]
    stack [gatestub $inst] $ycasgate 1 4
    set pair $below($inst)
    hline metal3 [expr {min([g $inst llx], [g $pair llx])}] [expr {max([g $inst urx], [g $pair urx])}] \
        [expr {($yd + $ydc) / 2.0}] 0.6
}

# Both drain nodes get a Metal4 line of the same length across the row.
set ydrainp [expr {$yd + 0.1}]
set ydrainn [expr {$yd + 0.8}]
set xdrain [expr {max(abs($casleft), $casright) - 1.0}]
hline metal4 [expr {-$xdrain}] $xdrain $ydrainp 0.2
hline metal4 [expr {-$xdrain}] $xdrain $ydrainn 0.2
foreach inst $casunits {
    set x [expr {([g $inst llx] + [g $inst urx]) / 2.0}]
    set y [expr {$unitside($inst) eq "a" ? $ydrainp : $ydrainn}]
    foreach dx {-2.0 0.0 2.0} {
        pad metal3 [expr {$x + $dx}] $y
        pad metal4 [expr {$x + $dx}] $y
        pad via3 [expr {$x + $dx}] $y 0.15
    }
}

# replica and its cascode: MR's drain and MCR's source on their own strap
column MR 0 $yd
columns MCR 0 $ydc
hline metal3 [g MCR llx] [g MR urx] [expr {($yd + $ydc) / 2.0}] 0.6
set mrstub [gatestub MR]
pad metal1 $mrstub [padrow MR bottom]
pad metal2 $mrstub [padrow MR bottom]
pad via1 $mrstub [padrow MR bottom] 0.15
vline metal2 $mrstub $yvb [padrow MR bottom] 0.2
stack $mrstub $yvb 2 4
set mcrstub [gatestub MCR]
stack $mcrstub $ycasgate 1 6
# MCR's drain goes up, out past the ring and down to vb on Metal4
columns MCR 1 $yvbtop
hline metal3 $xvb [colx MCR 1] $yvbtop 0.2
stack $xvb $yvbtop 3 4
vline metal4 $xvb $yvb $yvbtop 0.2
# MR's source to RR, left of the input caps
set yrs [expr {$ytie + 0.15}]
columns MR 1 $yrs

# vcas along the cascode gates, out on TopMetal1 to CCAS1 and CCAS2
hline metal4 $mcrstub [expr {-$mcrstub}] $ycasgate 0.2
stack [expr {-$mcrstub}] $ycasgate 4 6

# dummies tie into the ring below the pair and the tie row above the cascodes
foreach dummy {PD1 PD2 PD3 PD4 PD5} {
    cover $dummy
    rect metal1 [g $dummy llx] [expr {$ytie + 0.1}] [g $dummy urx] [g $dummy lly]
}
foreach dummy {CD1 CD2 CD3 CD4 CD5} {
    cover $dummy
    rect metal1 [g $dummy llx] [g $dummy ury] [g $dummy urx] [expr {$ytie2 + 0.1}]
}

# gate buses, RB and vb
set astubs [lmap inst $pairunits {expr {$unitside($inst) eq "a" ? [stubx $inst] : [continue]}}]
set bstubs [lmap inst $pairunits {expr {$unitside($inst) eq "b" ? [stubx $inst] : [continue]}}]
lassign [resend RB1 RB1 last] xrb1gate yrb1gate
lassign [resend RB1 RB1 first] xrb1vb yrb1vb
lassign [resend RB2 RB2 first] xrb2gate yrb2gate
lassign [resend RB2 RB2 last] xrb2vb yrb2vb
hline metal1 [expr {min($xrb1gate, [tcl::mathfunc::min {*}$astubs]) - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$astubs] + 0.2}] $ygp
vline metal1 $xrb1gate $ygp $yrb1gate 0.2
hline metal2 [expr {[tcl::mathfunc::min {*}$bstubs] - 0.2}] \
    [expr {max($xrb2gate, [tcl::mathfunc::max {*}$bstubs]) + 0.2}] $ygn
jumper $xrb2gate $ygn $yrb2gate
vline metal1 $xrb1vb $yvb $yrb1vb 0.2
vline metal1 $xrb2vb $yvb $yrb2vb 0.2
stack $xrb1vb $yvb 1 4
stack $xrb2vb $yvb 1 4

# input straps carry the pair's current to TopMetal1 stacks on CS1 and CS2
set instrap 0.8
hline metal3 [expr {[cx CS1] - 1.0}] [expr {max([left CC2] + 2.5, $pairright)}] $yip $instrap
hline metal3 [expr {min([right CC1] - 2.5, $pairleft)}] [expr {[cx CS2] + 1.0}] $yin $instrap
toptap CS1 [cx CS1] $yip 3 3
toptap CS2 [cx CS2] $yin 3 3
bottomtap CC1 [expr {[right CC1] - 2.0}] $yin 3
bottomtap CS1 [expr {[left CS1] + 2.0}] 2.6 4 3
bottomtap CS2 [expr {[right CS2] - 2.0}] 2.6 4 3
bottomtap CC2 [expr {[left CC2] + 2.0}] $yip 3

# CC top plates to the gate buses
vline metal6 $xgate [expr {[top CC1] - 2.0}] [expr {$ygp + 0.9}] 1.0
vline metal6 [expr {-$xgate}] [expr {[top CC2] - 2.0}] [expr {$ygn + 0.9}] 1.0
stack $xgate $ygp 1 6
stack [expr {-$xgate}] $ygn 2 6

# output straps, each as long as the other
set outstrap 0.9
hline metal3 $xoutp [expr {-$xoutp}] $youtp $outstrap
hline metal3 $xoutp [expr {-$xoutp}] $youtn $outstrap
stack $xoutp $youtp 3 6 3
stack [expr {-$xoutp}] $youtn 3 6 3

# ---------------------------------------------------------------- Q-cell
set yq [expr {$youtn + 2.0}]
set qwidth [mwidth MX1 1]
set qorder {}
for {set index 0} {$index < $size(MX1,ng)} {incr index} {
    if {$index % 2} {lappend qorder MX2 MX1} else {lappend qorder MX1 MX2}
}
set qcount [llength $qorder]
set x [expr {-($qcount * $qwidth + ($qcount - 1) * $gap) / 2.0}]
mos QD1 MX1 sg13_lv_nmos [expr {$x - $gap - $qwidth}] $yq 1
set qunits {}
foreach device $qorder index [lsearch -all $qorder *] {
    set flip [expr {$index >= $qcount / 2}]
    mos ${device}_$index $device sg13_lv_nmos $x $yq 1 $flip
    set qdevice(${device}_$index) $device
    lappend qunits ${device}_$index
    set x [expr {$x + $qwidth + $gap}]
}
mos QD2 MX1 sg13_lv_nmos $x $yq 1 1
set yqtop [g QD1 ury]
set ysourcep [expr {$yqtop + 0.8}]
set ysourcen [expr {$ysourcep + 0.8}]
set ytail [expr {$ysourcen + 1.0}]
# The cascode drains pass up to both output straps at the same x, so the cell comes down on Metal4
set ylanding [expr {$yq - 0.45}]
foreach inst $qunits {
    if {$qdevice($inst) eq "MX1"} {
        set drain $youtp; set gate $youtn; set source $ysourcep
    } else {
        set drain $youtn; set gate $youtp; set source $ysourcen
    }
    set stub [gatestub $inst]
    riser $stub [padrow $inst bottom] $ylanding
    column $inst 0 $ylanding
    column $inst 1 $source
    foreach x [list $stub [colx $inst 0]] y [list $gate $drain] {
        stack $x $ylanding 3 4
        vline metal4 $x $y $ylanding 0.2
        stack $x $y 3 4
    }
}

# RS1 and RS2 on their sides in the cell's row, ends inward; RS1 takes the mirror of RS2's place
set rsheight [expr {$size(RS2,w) + $size(RS2,b) * ($size(RS2,w) + 0.18)}]
set yrsbottom [expr {($yq + $yqtop - $rsheight) / 2.0}]
rsil RS2 RS2 [expr {[g QD2 urx] + 2.0}] $yrsbottom 1 1
rsil RS1 RS1 [expr {-[right RS2]}] $yrsbottom 1 0

# first ends to the source lines, last ends up to tail
set tailends {}
foreach inst {RS1 RS2} inward {1 -1} ysource [list $ysourcep $ysourcen] {
    lassign [resend $inst $inst first] xfirst yfirst
    lassign [resend $inst $inst last] xlast ylast
    set xsource($inst) [expr {$xfirst + $inward * 1.0}]
    hline metal1 $xfirst $xsource($inst) $yfirst 0.2
    riser $xsource($inst) $yfirst $ysource
    riser $xlast $ylast $ytail
    lappend tailends $xlast
}
# Both source lines span both resistors, so each side sees the same wiring.
foreach y [list $ysourcep $ysourcen] {
    hline metal3 [expr {$xsource(RS1) - 0.2}] [expr {$xsource(RS2) + 0.2}] $y 0.2
}
set xtailleft [expr {[tcl::mathfunc::min {*}$tailends] - 0.5}]

# ---------------------------------------------------------------- tie ring and the pair's tie rows
set yringtop [expr {$ytail + 1.0}]
ptap [expr {-$xring + 0.3}] $ytie [expr {$xring - 0.3}] [expr {$ytie + 0.3}]
ptap [expr {-$xring + 0.6}] $ytie2 [expr {$xring - 0.6}] [expr {$ytie2 + 0.3}]
rect metal1 [expr {-$xring}] [expr {$ytie2 - 0.05}] $xring [expr {$ytie2 + 0.35}]
ptap [expr {-$xring + 0.3}] $yringtop [expr {$xring - 0.3}] [expr {$yringtop + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * $xring}]
    ptap [expr {min($x, $x + $side * 0.3)}] [expr {$ytie + 0.6}] [expr {max($x, $x + $side * 0.3)}] [expr {$yringtop - 0.3}]
    rect metal1 [expr {$x - $side * 0.5}] [expr {$ytie - 0.05}] [expr {$x + $side * 0.35}] [expr {$yringtop + 0.35}]
}
foreach dummy {QD1 QD2} {
    cover $dummy
    rect metal1 [g $dummy llx] [g $dummy ury] [g $dummy urx] [expr {$yringtop + 0.1}]
}

# Damping RC on each output above the cell, mirrored: RD from the output riser to CD's top plate,
# CD's bottom plate down to the tie ring
set yct [expr {$ytail + 4.0}]
rsil RDP RDP [expr {$xoutp + 1.5}] [expr {$yct - 2.0}]
rsil RDN RDN [expr {-$xoutp - 1.5 - [right RDP] + [left RDP]}] [expr {$yct - 2.0}] 0 1
lassign [capsize CDP] cdw cdh
cap CDP CDP [expr {[right RDP] + 1.5}] $yct
cap CDN CDN [expr {[left RDN] - 1.5 - $cdw}] $yct
foreach side {P N} xriser [list $xoutp [expr {-$xoutp}]] inward {1 -1} {
    lassign [resend RD$side RD$side first] xout yend
    lassign [resend RD$side RD$side last] xdamp yend
    hline metal1 $xriser $xout $yend 0.2
    stack $xriser $yend 1 6
    hline metal1 $xdamp [cx CD$side] $yend 0.2
    toptap CD$side [cx CD$side] $yend 1
    bottomtap CD$side [expr {[cx CD$side] + $inward * ($cdw / 2.0 - 1.5)}] [expr {$yringtop + 0.15}] 1
}

# ---------------------------------------------------------------- CCAS, RR and RCAS beside the cascodes
lassign [capsize CCAS1] ccasw ccash
# CCAS clears the TopMetal1 of the input stacks
set yccas [expr {max($ycasgate - $ccash / 2.0, $yip + 2.8)}]
cap CCAS1 CCAS1 [expr {$xoutp - 2.6 - $ccasw}] $yccas
cap CCAS2 CCAS2 [expr {-$xoutp + 2.6}] $yccas
hline metal6 $mcrstub [expr {[right CCAS1] - 2.0}] $ycasgate 1.0
hline metal6 [expr {-$mcrstub}] [expr {[left CCAS2] + 2.0}] $ycasgate 1.0
bottomtap CCAS1 [expr {[left CCAS1] + 2.0}] 2.6 4 3
bottomtap CCAS2 [expr {[right CCAS2] - 2.0}] 2.6 4 3

# The ring reaches vss on both sides through the CCAS bottom plates.
set yringtap [expr {$ycas + 2.5}]
foreach side {-1 1} inst {CCAS1 CCAS2} {
    set x [expr {$side * ($xring + 0.15)}]
    stack $x $yringtap 1 5
    set edge [expr {$side < 0 ? [right $inst] - 0.5 : [left $inst] + 0.5}]
    hline metal5 $x $edge $yringtap 0.5
}

# RR hangs from MR's source line, its far end on Metal4 down to the vss strap
rsil RR RR [expr {[left CCAS1] - 3.0 - $size(RR,w)}] 0
set shift [expr {$yrs - ([top RR] - 0.15)}]
select cell RR
move to [ongrid [left RR]] [ongrid [expr {[bottom RR] + $shift}]]
set box(RR) [box values]
select clear
lassign [resend RR RR last] xrrtop yrrtop
lassign [resend RR RR first] xrrbottom yrrbottom
hline metal3 $xrrtop [colx MR 1] $yrs 0.2
stack $xrrtop $yrs 1 3
stack $xrrbottom $yrrbottom 1 4
vline metal4 $xrrbottom 2.6 $yrrbottom 0.3

# RCAS from vcas up towards the vdd strap
rsil RCAS RCAS [expr {[right CCAS2] + 3.0}] [expr {$ycasgate - 0.15}]
lassign [resend RCAS RCAS first] xrcasvcas yrcasvcas
lassign [resend RCAS RCAS last] xrcasvdd yrcasvdd
hline metal4 [expr {-$mcrstub}] $xrcasvcas $ycasgate 0.2
stack $xrcasvcas $yrcasvcas 1 4
stack $xrcasvdd $yrcasvdd 1 4

# ---------------------------------------------------------------- bias
# The block keeps well clear of CS2, so both inputs see the same surroundings.
set xtie [expr {[right RCAS] + 4.0}]
set xright [expr {$xtie + 2.6}]
set xtailriser [expr {$xtie - 1.0}]
hline metal3 $xtailleft $xtailriser $ytail 0.5
lassign [capsize CB] cbw cbh
lassign [capsize CF] cfw cfh
set ybottomrow 7.4
set ybias [expr {$ybottomrow + $cbh + 2.0}]
cap CB CB [expr {$xtie + 5.0}] $ybottomrow
cap CF CF [expr {[right CB] + 3.0}] $ybottomrow
rsil RF RF [expr {[right CF] + 3.0}] $ybottomrow

set ynmos [expr {$ybias + 1.5}]
row sg13_lv_nmos $xright $ynmos \
    [list {BD1 MBN 1} [list MBN MBN $size(MBN,ng)] [list MS MS $size(MS,ng)] \
        [list MSC MSC $size(MSC,ng)] [list MSU MSU $size(MSU,ng)] {BD2 MBN 1}]
set ynmostop [g MBN ury]
set yiref [expr {$ynmostop + 1.0}]
set ypgate [expr {$ynmostop + 2.0}]
set yvbstrap [expr {$ynmostop + 3.0}]

set ypmos [expr {$ynmostop + 4.1}]
row sg13_lv_pmos [g BD1 llx] $ypmos \
    [list {BP1 MPD 1} [list MPD MPD $size(MPD,ng)] [list MPR MPR $size(MPR,ng)] {BP2 MPD 1}]
set ypmostop [expr {max([g MPD ury], [g MPR ury])}]
set yntap [expr {$ypmostop + 0.6}]

ptap $xtie $ybias [expr {[g BD2 urx] + 0.5}] [expr {$ybias + 0.3}]
ntap [g BP1 llx] $yntap [g BP2 urx] [expr {$yntap + 0.3}]
rect nwell [g BP1 llx] $ypmos [g BP2 urx] [expr {$yntap + 0.8}]
set ybiasgnd [expr {$ybias + 0.15}]
set ybiasvdd [expr {$yntap + 0.15}]

foreach dummy {BD1 BD2} {
    cover $dummy
    rect metal1 [g $dummy llx] $ybias [g $dummy urx] [g $dummy lly]
}
foreach dummy {BP1 BP2} {
    cover $dummy
    rect metal1 [expr {[g $dummy llx] + 0.31}] [g $dummy ury] [expr {[g $dummy urx] - 0.31}] $ybiasvdd
}

# MBN: diode on iref
set stub [expr {[g MBN llx] - 0.6}]
gatebar MBN bottom $stub
riser $stub [padrow MBN bottom] $yiref
columns MBN 0 $yiref
columns MBN 1 $ybiasgnd 1

# MS: gate on vbn, drain to MSC under the row
set xvbnstack [expr {[g MS urx] + 0.6}]
gatebar MS bottom [expr {$xvbnstack + 0.2}]
stack $xvbnstack [padrow MS bottom] 1 4
set ymirror [expr {$ybias + 0.85}]
columns MS 0 $ymirror
columns MS 1 $ybiasgnd 1

# MSC: gate on vb, holds MS's drain still against vdd
column MSC 1 $ymirror
hline metal3 [expr {[colx MS 0] - 0.15}] [expr {[colx MSU 1] + 0.15}] $ymirror 0.15
columns MSC 0 $ypgate
set stub [expr {[g MSC urx] + 0.6}]
gatebar MSC top $stub
riser $stub [padrow MSC top] $yvbstrap

# MSU: diode on pgate beside MSC, starts the mirror while vb is low
column MSU 1 $ymirror
column MSU 0 $ypgate
set stub [expr {[g MSU urx] + 0.6}]
gatebar MSU top $stub
riser $stub [padrow MSU top] $ypgate

# PMOS mirror
set stub [expr {[g MPD llx] - 0.6}]
gatebar MPD bottom $stub [fingerx MPR [expr {[g MPR nf] - 1}]]
pad metal1 $stub [padrow MPD bottom]
pad metal2 $stub [padrow MPD bottom]
pad via1 $stub [padrow MPD bottom] 0.15
vline metal2 $stub $ypgate [padrow MPD bottom] 0.15
pad metal2 $stub $ypgate
pad metal3 $stub $ypgate
pad via2 $stub $ypgate 0.15
columns MPD 0 $ypgate
columns MPR 0 $yvbstrap
columns MPD 1 $ybiasvdd 1
columns MPR 1 $ybiasvdd 1

set xbiasright [expr {[g BP2 urx] + 0.5}]
set xvbriser [expr {$xtie + 1.0}]
hline metal3 [expr {[g MBN llx] - 1.0}] [expr {[g MS urx] - 0.3}] $yiref
hline metal3 [expr {min([g MS llx], [g MPD llx]) - 0.8}] [expr {max([g MSU urx] + 0.9, [g MPD urx]) - 0.3}] $ypgate
hline metal3 [expr {$xvbriser - 0.3}] [g MPR urx] $yvbstrap

# bias caps and resistors
toptap CB [expr {[left CB] + 2.0}] $yvbstrap 3
bottomtap CB [expr {[left CB] + 2.0}] 2.6 4
bottomtap CF [expr {[left CF] + 2.0}] 2.6 4
set ycftap [expr {[top CF] + 2.5}]
toptap CF [expr {[right CF] - 2.0}] $ycftap 4
lassign [resend RF RF first] xrfvbn yrfvbn
lassign [resend RF RF last] xrfiref yrfiref
set yrfstack [expr {$ybottomrow - 0.8}]
foreach xterm [list $xrfvbn $xrfiref] {
    vline metal1 $xterm $yrfstack [expr {$ybottomrow + 0.2}] 0.2
    stack $xterm $yrfstack 1 4
}
hline metal4 [expr {[right CF] - 2.0}] $xrfvbn $ycftap
hline metal4 $xvbnstack $xrfvbn [padrow MS bottom]
vline metal4 $xrfvbn $yrfstack [padrow MS bottom]
hline metal3 [expr {[g MS urx] - 0.3}] $xrfiref $yiref
stack $xrfiref $yiref 3 4
vline metal4 $xrfiref $yrfstack $yiref

# vb to both RB and the replica
stack $xvbriser $yvbstrap 3 4
vline metal4 $xvbriser $yvb $yvbstrap
hline metal4 [expr {min($xvb, $xrb1vb)}] [expr {$xvbriser + 0.3}] $yvb

# ---------------------------------------------------------------- DAC
set ydac [expr {$yntap + 2.5}]
set yunits [expr {$ydac + 1.5}]
set order {MU2A MU1A MU2B MU0A MU2C MU1B MU2D}
set x $xright
mos DD1 MU2A sg13_lv_nmos $x $yunits 1
set x [expr {[g DD1 urx] + $gap}]
set xvbndac [expr {$x - 0.6}]
foreach inst $order {
    mos $inst $inst sg13_lv_nmos $x $yunits $size($inst,ng)
    set x [expr {[g $inst urx] + 0.6}]
}
set x [expr {$x - 0.6 + $gap}]
mos DD2 MU2A sg13_lv_nmos $x $yunits 1
set yunitstop [g MU2A ury]
set ydrain(2) [expr {$yunitstop + 1.0}]
set ydrain(1) [expr {$yunitstop + 2.0}]
set ydrain(0) [expr {$yunitstop + 3.0}]

ptap $xtie $ydac [expr {[g DD2 urx] + 0.5}] [expr {$ydac + 0.3}]
set ydacgnd [expr {$ydac + 0.15}]
foreach dummy {DD1 DD2} {
    cover $dummy
    rect metal1 [g $dummy llx] $ydac [g $dummy urx] [g $dummy lly]
}
foreach inst $order {
    set bit [string index $inst 2]
    columns $inst 0 $ydrain($bit)
    columns $inst 1 $ydacgnd 1
}
gatebar [lindex $order 0] bottom [expr {$xvbndac - 0.2}] [expr {[g [lindex $order end] urx] - 0.2}]
stack $xvbndac [padrow MU2A bottom] 1 4
vline metal4 $xrfvbn [padrow MS bottom] [padrow MU2A bottom]
hline metal4 $xvbndac $xrfvbn [padrow MU2A bottom]

# switches to the right of the sinks, each with its buffer above
set yswitch [expr {$yunitstop + 4.2}]
set x [expr {[g DD2 urx] + 2.0}]
foreach bit {2 1 0} {
    mos MS$bit MS$bit sg13_lv_nmos $x $yswitch $size(MS$bit,ng)
    set x [expr {[g MS$bit urx] + 3.5}]
}
set xdacright [expr {$x - 3.5 + 1.0}]
foreach bit {2 1 0} {
    hline metal3 [expr {[g DD1 llx]}] $xdacright $ydrain($bit)
}
set yswitchtop [g MS2 ury]
set ytaildac [expr {$yswitchtop + 1.0}]
hline metal3 [expr {$xtailriser - 0.3}] $xdacright $ytaildac 0.4
stack $xtailriser $ytail 3 4
stack $xtailriser $ytaildac 3 4
vline metal4 $xtailriser $ytail $ytaildac

set ybuffer [expr {$ytaildac + 1.2}]
set ybufn [expr {$ybuffer + 1.0}]
ptap $xtie $ybuffer $xdacright [expr {$ybuffer + 0.3}]
set ybufgnd [expr {$ybuffer + 0.15}]
foreach bit {2 1 0} {
    columns MS$bit 0 $ytaildac
    columns MS$bit 1 $ydrain($bit)
    set landing [expr {[g MS$bit urx] + 0.6}]
    gatebar MS$bit top [expr {$landing + 0.2}]
    set xb [expr {$landing + 0.15 - 0.81}]
    set xa [expr {$xb - 2.6}]
    mos NA$bit MN${bit}A sg13_lv_nmos $xa $ybufn 1 1 
    mos NB$bit MN${bit}B sg13_lv_nmos $xb $ybufn 1 1 
}
set ybufp [expr {[g NA2 ury] + 1.6}]
foreach bit {2 1 0} {
    mos PA$bit MP${bit}A sg13_lv_pmos [expr {[g NA$bit llx] - 0.31}] $ybufp 1 1 
    mos PB$bit MP${bit}B sg13_lv_pmos [expr {[g NB$bit llx] - 0.31}] $ybufp 1 1 
}
set ybufvdd [expr {[g PA2 ury] + 0.6}]
ntap [g PA2 llx] $ybufvdd [g PB0 urx] [expr {$ybufvdd + 0.3}]
rect nwell [g PA2 llx] $ybufp [g PB0 urx] [expr {$ybufvdd + 0.8}]
set ybufvddc [expr {$ybufvdd + 0.15}]
set ymid [expr {([g NA2 ury] + $ybufp) / 2.0}]
foreach bit {2 1 0} {
    inverters $bit $ybufgnd $ybufvddc $ymid
    # inverter B's output down to the switch gate
    set landing [colx NB$bit 0]
    vline metal2 $landing [padrow MS$bit top] [expr {[diffbottom NB$bit] + 0.1}] 0.1
    pad metal1 $landing [padrow MS$bit top]
    pad metal2 $landing [padrow MS$bit top]
    pad via1 $landing [padrow MS$bit top] 0.15
    # code pin
    set xpin($bit) [expr {[g NA$bit llx] - 0.9}]
    hline metal1 $xpin($bit) [fingerx NA$bit 0] $ymid 0.15
    stack $xpin($bit) $ymid 1 3
}

# ---------------------------------------------------------------- supplies and edges
set xvdd [expr {max($xdacright, $xbiasright, $xrfiref + 1.0) + 2.5}]
set xedge [expr {$xvdd + 2.0}]
set xleft [expr {[left RR] - 1.0}]
set ytop [expr {max([top CDP] + 1.5, [top RDP] + 1.5, [top CCAS1] + 1.0, $ybufvdd + 1.5, $yrcasvdd + 1.0)}]
# ---------------------------------------------------------------- tune bank
# The MIMs sit in one row mirrored about the centre line, so each branch is centred on the same
# point. The outputs pass up between two caps, the switches sit above the row on the centre line,
# and the bias resistors and the inverters are to the right.
set ybank [expr {$ytop + 6.5}]
set youtbus [expr {$ybank + 1.0}]
set ymim [expr {$ybank + 2.5}]
set x -1.5
foreach bit {0 1 2 3} {
    lassign [capsize CTA$bit] cw ch
    # a cap that would reach the output riser goes outside it
    if {$x - $cw < $xoutp + 2.0 && $x > $xoutp - 2.0} {set x [expr {$xoutp - 2.0}]}
    cap CTA$bit CTA$bit [expr {$x - $cw}] $ymim
    cap CTB$bit CTB$bit [expr {-$x}] $ymim
    set x [expr {$x - $cw - 1.5}]
}

# bottom plates on the outputs
foreach side {A B} xriser [list $xoutp [expr {-$xoutp}]] {
    foreach bit {0 1 2 3} {bottomtap CT$side$bit [cx CT$side$bit] $youtbus 5}
    hline metal5 [cx CT${side}3] [cx CT${side}0] $youtbus 0.5
    stack $xriser $youtbus 5 6
}

# switches, one row a branch, each with its body tie below it
set y [expr {[top CTA3] + 2.0}]
set xvss [expr {[mwidth MW3 $size(MW3,ng)] / 2.0 + 2.5}]
foreach bit {0 1 2 3} {
    set half [expr {[mwidth MW$bit $size(MW$bit,ng)] / 2.0}]
    ptap [expr {-$half}] $y $half [expr {$y + 0.3}]
    rect metal1 $half [expr {$y - 0.05}] [expr {$xvss + 0.2}] [expr {$y + 0.35}]
    pad via1 $xvss [expr {$y + 0.15}] 0.15
    pad metal2 $xvss [expr {$y + 0.15}]
    mos MW$bit MW$bit sg13_lv_nmos [expr {-$half}] [expr {$y + 0.9}] $size(MW$bit,ng)
    set ynodea($bit) [expr {[g MW$bit ury] + 0.6}]
    set ynodeb($bit) [expr {[g MW$bit ury] + 1.4}]
    columns MW$bit 0 $ynodea($bit)
    columns MW$bit 1 $ynodeb($bit)
    set yswgate($bit) [padrow MW$bit bottom]
    set xswgate($bit) [expr {[g MW$bit urx] + 0.6}]
    gatebar MW$bit bottom [expr {$xswgate($bit) + 0.2}]
    stack $xswgate($bit) $yswgate($bit) 1 4
    set y [expr {$ynodeb($bit) + 1.0}]
}
set yswitchtop $y

# bias resistors in pairs, RB mirrored so both tk_n ends meet in the middle
set x [expr {[right CTB3] + 1.5}]
set yres [expr {$ybank + 1.0}]
foreach bit {3 2 1 0} {
    rsil RTA$bit RTA$bit $x $yres
    rsil RTB$bit RTB$bit [expr {[right RTA$bit] + 0.9}] $yres 0 1
    set x [expr {[right RTB$bit] + 0.9}]
}
if {[right RTB0] > $xpin(2) - 1.0} {error "tune resistors reach the d2 pin line"}

# switch nodes to their caps and resistors
foreach bit {0 1 2 3} {
    lassign [resend RTA$bit RTA$bit first] xra yra
    lassign [resend RTB$bit RTB$bit first] xrb yrb
    toptap CTA$bit [cx CTA$bit] $ynodea($bit) 3
    toptap CTB$bit [cx CTB$bit] $ynodeb($bit) 3
    hline metal3 [expr {min([cx CTA$bit], [colx MW$bit 0]) - 0.2}] [expr {$xra + 0.2}] $ynodea($bit) 0.2
    hline metal3 [expr {[colx MW$bit 1] - 0.2}] [expr {$xrb + 0.2}] $ynodeb($bit) 0.2
    riser $xra $yra $ynodea($bit)
    riser $xrb $yrb $ynodeb($bit)
}

# inverters above the resistors, bit 3 on the left, so no gate line crosses another
set ytn [expr {[top RTA3] + 5.5}]
set yinvgnd [expr {$ytn - 1.0}]
# gate outputs land above the tk_n levels, so their columns never meet the tk_n risers below
set ygt [expr {$ytn - 1.8}]
foreach bit {3 2 1 0} index {1 2 3 4} {set ytk($bit) [expr {$ytn - 1.8 - 0.7 * $index}]}
set xa [expr {[right RTB0] - 4 * 6.8}]
foreach bit {3 2 1 0} {
    mos NAT$bit MTN${bit}A sg13_lv_nmos $xa $ytn 1 1
    mos NBT$bit MTN${bit}B sg13_lv_nmos [expr {$xa + 2.6}] $ytn 1 1
    set xa [expr {$xa + 6.8}]
}
set ytp [expr {[g NAT3 ury] + 1.6}]
foreach bit {3 2 1 0} {
    mos PAT$bit MTP${bit}A sg13_lv_pmos [expr {[g NAT$bit llx] - 0.31}] $ytp 1 1
    mos PBT$bit MTP${bit}B sg13_lv_pmos [expr {[g NBT$bit llx] - 0.31}] $ytp 1 1
}
set yinvvdd [expr {[g PAT3 ury] + 0.6}]
ptap [expr {[g NAT3 llx] - 1.5}] $yinvgnd [g NBT0 urx] [expr {$yinvgnd + 0.3}]
ntap [g PAT3 llx] $yinvvdd [g PBT0 urx] [expr {$yinvvdd + 0.3}]
rect nwell [g PAT3 llx] $ytp [g PBT0 urx] [expr {$yinvvdd + 0.8}]
set ytmid [expr {([g NAT3 ury] + $ytp) / 2.0}]
foreach bit {3 2 1 0} {
    inverters T$bit [expr {$yinvgnd + 0.15}] [expr {$yinvvdd + 0.15}] $ytmid

    # inverter A's output down to the middle of its resistor pair
    lassign [resend RTA$bit RTA$bit last] xtkleft ylast
    lassign [resend RTB$bit RTB$bit last] xtkright ylast
    set xtk [expr {($xtkleft + $xtkright) / 2.0}]
    hline metal1 $xtkleft $xtkright $ylast 0.2
    riser $xtk $ylast $ytk($bit)
    column NAT$bit 0 $ytk($bit)
    hline metal3 [colx NAT$bit 0] $xtk $ytk($bit) 0.2

    # inverter B's output down to the switch gate on Metal4
    set xg [colx NBT$bit 0]
    column NBT$bit 0 $ygt
    stack $xg $ygt 3 4
    vline metal4 $xg $yswgate($bit) $ygt 0.3
    hline metal4 $xswgate($bit) $xg $yswgate($bit)

    # tune pin
    set xtpin($bit) [expr {[g NAT$bit llx] - 0.9}]
    hline metal1 $xtpin($bit) [fingerx NAT$bit 0] $ytmid 0.15
    stack $xtpin($bit) $ytmid 1 3
}

# vss from the cell's tie ring up the right of the switches, on to the inverters' tie row;
# vdd down from the inverters' n-well tie to the strap on Metal5
vline metal2 $xvss [expr {$yringtop + 0.15}] [expr {$yinvgnd + 0.15}] 0.2
pad metal1 $xvss [expr {$yringtop + 0.15}]
pad via1 $xvss [expr {$yringtop + 0.15}] 0.15
rect metal1 $xvss [expr {$yinvgnd - 0.05}] [expr {[g NAT3 llx] - 1.5}] [expr {$yinvgnd + 0.35}]
pad via1 $xvss [expr {$yinvgnd + 0.15}] 0.15
pad metal1 $xvss [expr {$yinvgnd + 0.15}]
set xtvdd [expr {[g PAT3 llx] + 0.5}]
stack $xtvdd [expr {$yinvvdd + 0.15}] 1 5
stack $xtvdd [expr {$ytop + 3.0}] 4 5
vline metal5 $xtvdd [expr {$ytop + 3.0}] [expr {$yinvvdd + 0.15}] 0.3
set ybanktop [expr {max($yswitchtop, $yinvvdd + 1.3)}]
set ycoretop [expr {$ybanktop + 1.0}]

# vdd: a strap along the top, down to both n-well ties and RCAS
hline metal4 [expr {$xrcasvdd - 1.0}] $xedge [expr {$ytop + 3.0}] 2.5
foreach y [list $ybiasvdd $ybufvddc] {
    hline metal1 [expr {$xvdd - 2.0}] [expr {$xvdd + 1.0}] $y 0.9
    stack $xvdd $y 1 4 3
}
hline metal1 [g BP2 urx] $xvdd $ybiasvdd 0.2
hline metal1 [g PB0 urx] $xvdd $ybufvddc 0.2
vline metal4 $xvdd $ybiasvdd [expr {$ytop + 1.0}] 1.8
vline metal4 $xrcasvdd $yrcasvdd [expr {$ytop + 1.0}] 0.3

# vss: a strap along the bottom, joined to a tie row above it and to the tie column of the block
hline metal4 $xleft $xedge 2.6 2.6
ptap [expr {[right RR] + 1.0}] 3.0 $xedge 3.3
rect metal1 [expr {[right RR] + 1.0}] 2.0 $xedge 5.0
for {set x [expr {[right RR] + 3.0}]} {$x < $xedge - 2.0} {set x [expr {$x + 25.0}]} {
    stack $x 3.5 1 4 3
}
stack [expr {$xedge - 2.0}] 3.5 1 4 3
ptap $xtie 3.0 [expr {$xtie + 0.3}] $ybuffer
rect metal1 [expr {$xtie - 1.4}] 2.0 [expr {$xtie + 0.6}] [expr {$ybuffer + 0.35}]

# code pins to the top edge on Metal3, iref to the right edge
foreach bit {2 1 0} {
    vline metal3 $xpin($bit) $ymid $ycoretop 0.2
}
foreach bit {3 2 1 0} {
    vline metal3 $xtpin($bit) $ytmid $ycoretop 0.2
}
hline metal3 $xrfiref $xedge $yiref

# outputs up to the top edge, inputs down to the bottom edge
vline metal6 $xoutp [expr {$youtp - 0.9}] $ycoretop 1.0
vline metal6 [expr {-$xoutp}] [expr {$youtn - 0.9}] $ycoretop 1.0
vline metal6 [cx CS1] 0 [expr {[bottom CS1] + 2.0}] 1.0
vline metal6 [cx CS2] 0 [expr {[bottom CS2] + 2.0}] 1.0

# ---------------------------------------------------------------- labels
pin vdd metal4 [expr {$xedge - 2.0}] [expr {$ytop + 0.5}] $xedge [expr {$ytop + 5.5}] 1 power
pin vss metal4 $xleft 0 [expr {$xleft + 2.0}] 5.2 2 ground
pin in_p metal6 [expr {[cx CS1] - 1.0}] 0 [expr {[cx CS1] + 1.0}] 2.0 3
pin in_n metal6 [expr {[cx CS2] - 1.0}] 0 [expr {[cx CS2] + 1.0}] 2.0 4
pin out_p metal6 [expr {$xoutp - 1.0}] [expr {$ycoretop - 2.0}] [expr {$xoutp + 1.0}] $ycoretop 5
pin out_n metal6 [expr {-$xoutp - 1.0}] [expr {$ycoretop - 2.0}] [expr {-$xoutp + 1.0}] $ycoretop 6
pin iref metal3 [expr {$xedge - 0.6}] [expr {$yiref - 0.3}] $xedge [expr {$yiref + 0.3}] 7
foreach bit {2 1 0} index {8 9 10} {
    pin d$bit metal3 [expr {$xpin($bit) - 0.2}] [expr {$ycoretop - 0.6}] [expr {$xpin($bit) + 0.2}] $ycoretop $index
}
foreach bit {3 2 1 0} index {11 12 13 14} {
    pin t$bit metal3 [expr {$xtpin($bit) - 0.2}] [expr {$ycoretop - 0.6}] [expr {$xtpin($bit) + 0.2}] $ycoretop $index
}
pin gate_p metal1 [expr {$xrb1gate + 1.0}] [expr {$ygp - 0.3}] [expr {$xrb1gate + 1.6}] [expr {$ygp + 0.3}]
pin gate_n metal2 [expr {$xrb2gate - 1.6}] [expr {$ygn - 0.3}] [expr {$xrb2gate - 1.0}] [expr {$ygn + 0.3}]
pin drain_p metal4 -0.3 [expr {$ydrainp - 0.2}] 0.3 [expr {$ydrainp + 0.2}]
pin drain_n metal4 -0.3 [expr {$ydrainn - 0.2}] 0.3 [expr {$ydrainn + 0.2}]
pin vcas metal4 -0.3 [expr {$ycasgate - 0.2}] 0.3 [expr {$ycasgate + 0.2}]
pin source_p metal3 -0.3 [expr {$ysourcep - 0.15}] 0.3 [expr {$ysourcep + 0.15}]
pin source_n metal3 -0.3 [expr {$ysourcen - 0.15}] 0.3 [expr {$ysourcen + 0.15}]
pin tail metal3 [expr {$xtailriser - 3.0}] [expr {$ytail - 0.5}] [expr {$xtailriser - 2.0}] [expr {$ytail + 0.5}]
pin vb metal4 [expr {$xvbriser - 1.6}] [expr {$yvb - 0.3}] [expr {$xvbriser - 1.0}] [expr {$yvb + 0.3}]
pin vbn metal4 [expr {$xrfvbn - 0.3}] [expr {$ydac + 5.0}] [expr {$xrfvbn + 0.3}] [expr {$ydac + 5.6}]

# ---------------------------------------------------------------- write
select top cell
cellname delete (UNNAMED)
writeall force
gds write $root/build/pirqtank_core.gds
quit -noprompt
