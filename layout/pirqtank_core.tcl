# pirqtank_core drawn from the kit's generators, sized from the leaf netlists

set leaves {cg_pair qcell dac bias}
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

# via stack from metal lo up to metal hi, centred on x y
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        if {$upper == 6} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        } else {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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

# M2 from a source or drain column out to y, ending on a via to the layer above or below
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
    if {$level == 2} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

# rsil meander; the generator leaves a 0.05 um gap in the end poly of the last finger
proc rsil {inst device x y} {
    global size box
    set fingers [expr {$size($device,b) + 1}]
    # The snake is drawn relative to the cursor box, so it is made at the origin and moved.
    box 0 0 0 0
    magic::gencell sg13g2::rsil $inst w $size($device,w) l $size($device,l) guard 0 bar 0 vias 0 \
        nx $fingers snake [expr {$fingers > 1}]
    select cell $inst
    move to [ongrid $x] [ongrid $y]
    set box($inst) [box values]
    select clear
    lassign $box($inst) x1 y1 x2 y2
    if {$fingers > 1} {
        set left [expr {$x2 - $size($device,w)}]
        if {$fingers % 2 == 0} {
            rect poly $left [expr {$y1 + 0.30}] $x2 [expr {$y1 + 0.35}]
        } else {
            rect poly $left [expr {$y2 - 0.35}] $x2 [expr {$y2 - 0.30}]
        }
    }
    return $box($inst)
}


# resistor terminals: the first finger's is at the bottom left, the last finger's at the right
proc resend {inst device which} {
    global box size
    lassign $box($inst) x1 y1 x2 y2
    set half [expr {$size($device,w) / 2.0}]
    if {$which eq "first"} {return [list [expr {$x1 + $half}] [expr {$y1 + 0.15}]]}
    if {$size($device,b) % 2 == 1} {return [list [expr {$x2 - $half}] [expr {$y1 + 0.15}]]}
    return [list [expr {$x2 - $half}] [expr {$y2 - 0.15}]]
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
proc bottomtap {inst x y lo} {
    if {$y < [bottom $inst]} {
        vline metal5 $x $y [expr {[bottom $inst] + 0.5}] 0.5
    } else {
        vline metal5 $x [expr {[top $inst] - 0.5}] $y 0.5
    }
    if {$lo < 5} {stack $x $y $lo 5}
}

# top plate (TopMetal1) tap: a strip out of the plate to a via stack down to metal lo
proc toptap {inst x y lo} {
    if {$y < [bottom $inst]} {
        vline metal6 $x $y [expr {[bottom $inst] + 2.0}] 1.0
    } else {
        vline metal6 $x [expr {[top $inst] - 2.0}] $y 1.0
    }
    if {$lo < 6} {stack $x $y $lo 6}
}

# ---------------------------------------------------------------- input side
lassign [capsize CC1] ccw cch
lassign [capsize CS1] csw csh
lassign [capsize CN1] cnw cnh
set capbottom 2.6
set captop [expr {$capbottom + max($cch, $csh)}]

set yvb [expr {$captop + 2.0}]
set ygn [expr {$captop + 3.5}]
set ygp [expr {$captop + 4.9}]
set yin [expr {$captop + 6.7}]
set yip [expr {$captop + 8.7}]
set ypair [expr {$captop + 10.6}]

set plength $size(M1,l)
foreach units {5 4 2 1} {if {$size(M1,ng) % $units == 0} break}
set unitfingers [expr {$size(M1,ng) / $units}]
set unitwidth [expr {0.3 + $unitfingers * ($plength + 0.38)}]
set dummywidth [expr {0.3 + ($plength + 0.38)}]
set gap 1.2
set pairhalf [expr {($dummywidth * 2 + $unitwidth * 2 * $units + $gap * (2 * $units + 1)) / 2.0}]

set xoutp [expr {-($pairhalf + 2.6)}]
set xgate [expr {$xoutp - 3.5 - $cnw / 2.0}]
set xcc1 [expr {$xgate - 1.8}]
set xcs1 [expr {$xcc1 - 3.0 - $csw}]
set rbwidth [expr {$size(RB1,w) + $size(RB1,b) * ($size(RB1,w) + 0.18)}]
set xrb1 [expr {$xgate - $cnw / 2.0 - 2.0 - $rbwidth}]

cap CC1 CC1 $xcc1 [expr {$captop - $cch}]
cap CC2 CC2 [expr {-$xcc1 - $ccw}] [expr {$captop - $cch}]
cap CS1 CS1 $xcs1 [expr {$captop - $csh}]
cap CS2 CS2 [expr {-$xcs1 - $csw}] [expr {$captop - $csh}]
cap CN1 CN1 [expr {$xgate - $cnw / 2.0}] $ypair
cap CN2 CN2 [expr {-$xgate - $cnw / 2.0}] $ypair
rsil RB1 RB1 $xrb1 $ypair
rsil RB2 RB2 [expr {-$xrb1 - $rbwidth}] $ypair

# pair: units of M1 (a) and M2 (b) alternate, a dummy at each end
set x [expr {-$pairhalf}]
mos PD1 M1 sg13_lv_nmos $x $ypair 1
set x [expr {$x + $dummywidth + $gap}]
set aunits {}
set bunits {}
for {set index 0} {$index < $units} {incr index} {
    foreach side {a b} device {M1 M2} {
        set inst ${device}_$index
        mos $inst $device sg13_lv_nmos $x $ypair $unitfingers
        lappend ${side}units $inst
        set x [expr {$x + $unitwidth + $gap}]
    }
}
mos PD2 M1 sg13_lv_nmos $x $ypair 1
set ypairtop [g PD1 ury]

# tie row over the pair; dummies tie into it
set ytie [expr {$ypairtop + 0.45}]
ptap [expr {-$pairhalf - 0.5}] $ytie [expr {$pairhalf + 0.5}] [expr {$ytie + 0.3}]
foreach dummy {PD1 PD2} {
    cover $dummy
    rect metal1 [g $dummy llx] [g $dummy ury] [g $dummy urx] [expr {$ytie + 0.1}]
}

set youtp [expr {$ypairtop + 2.2}]
set youtn [expr {$ypairtop + 4.2}]

foreach inst $aunits {
    columns $inst 0 $youtp
    columns $inst 1 $yip
    set stub [expr {[g $inst llx] - 0.6}]
    gatebar $inst bottom [expr {$stub - 0.15}]
    vline metal1 $stub [expr {$ygp - 0.3}] [padrow $inst bottom] 0.15
}
foreach inst $bunits {
    columns $inst 0 $youtn
    columns $inst 1 $yin
    set stub [expr {[g $inst llx] - 0.6}]
    gatebar $inst bottom [expr {$stub - 0.15}]
    vline metal1 $stub [expr {$ygp + 0.8}] [padrow $inst bottom] 0.15
    jumper $stub [expr {$ygp + 0.8}] $ygn
}
set firsta [lindex $aunits 0]
set lasta [lindex $aunits end]
set firstb [lindex $bunits 0]
set lastb [lindex $bunits end]

# gate buses and RB
lassign [resend RB1 RB1 last] xrb1gate yrb1gate
lassign [resend RB1 RB1 first] xrb1vb yrb1vb
lassign [resend RB2 RB2 first] xrb2gate yrb2gate
lassign [resend RB2 RB2 last] xrb2vb yrb2vb
hline metal1 $xrb1gate [expr {[g $lasta llx] - 0.45}] $ygp
vline metal1 $xrb1gate $ygp $yrb1gate 0.2
hline metal2 [expr {[g $firstb llx] - 0.75}] $xrb2gate $ygn
jumper $xrb2gate $ygn $yrb2gate
vline metal1 $xrb1vb $yvb $yrb1vb 0.2
vline metal1 $xrb2vb $yvb $yrb2vb 0.2
stack $xrb1vb $yvb 1 4
stack $xrb2vb $yvb 1 4

# source straps and input caps
hline metal3 [expr {[cx CS1] - 1.0}] [expr {max([left CC2] + 2.5, $pairhalf)}] $yip 0.75
hline metal3 [expr {min([right CC1] - 2.5, -$pairhalf)}] [expr {[cx CS2] + 1.0}] $yin 0.75
toptap CS1 [cx CS1] $yip 3
toptap CS2 [cx CS2] $yin 3
bottomtap CC1 [expr {[right CC1] - 2.0}] $yin 3
bottomtap CC2 [expr {[left CC2] + 2.0}] $yip 3

# CC and CN top plates share one TopMetal1 strip with the gate stack
vline metal6 $xgate [expr {[top CC1] - 2.0}] [expr {[bottom CN1] + 2.0}] 1.0
vline metal6 [expr {-$xgate}] [expr {[top CC2] - 2.0}] [expr {[bottom CN2] + 2.0}] 1.0
stack $xgate $ygp 1 6
stack [expr {-$xgate}] $ygn 2 6

# output straps; CN bottom plates reach the opposite output
hline metal3 $xoutp [expr {-$xgate}] $youtp 0.75
hline metal3 $xgate [expr {-$xoutp}] $youtn 0.75
bottomtap CN1 $xgate $youtn 3
bottomtap CN2 [expr {-$xgate}] $youtp 3

# ---------------------------------------------------------------- Q-cell
set yq [expr {$ypairtop + 6.0}]
set qwidth [expr {0.3 + $size(MX1,l) + 0.38}]
set qunits [expr {2 * $size(MX1,ng)}]
set x [expr {-($qunits * $qwidth + ($qunits - 1) * $gap) / 2.0}]
set qa {}
set qb {}
for {set index 0} {$index < $size(MX1,ng)} {incr index} {
    foreach side {a b} device {MX1 MX2} {
        set inst ${device}_$index
        mos $inst $device sg13_lv_nmos $x $yq 1
        lappend q$side $inst
        set x [expr {$x + $qwidth + $gap}]
    }
}
set yqtop [g MX1_0 ury]
set ytail [expr {$yqtop + 1.2}]
# The pair's drains pass between the two output straps at the same x, so the cell comes down on Metal4
set ylanding [expr {$yq - 0.45}]
foreach inst [concat $qa $qb] {
    if {[lsearch $qa $inst] >= 0} {set drain $youtp; set gate $youtn} else {set drain $youtn; set gate $youtp}
    set stub [expr {[g $inst llx] - 0.6}]
    gatebar $inst bottom $stub
    riser $stub [padrow $inst bottom] $ylanding
    column $inst 0 $ylanding
    column $inst 1 $ytail
    foreach x [list $stub [colx $inst 0]] y [list $gate $drain] {
        stack $x $ylanding 3 4
        vline metal4 $x $y $ylanding 0.2
        stack $x $y 3 4
    }
}
set xqleft [expr {[g [lindex $qa 0] llx] - 1.0}]
set xtailriser 49.0
hline metal3 $xqleft $xtailriser $ytail 0.5

# tank trim caps above the cell, outputs up to the top on TopMetal1
lassign [capsize CT1] ctw cth
set yct [expr {$ytail + 4.0}]
cap CT1 CT1 [expr {-2.0 - $ctw}] $yct
cap CT2 CT2 2.0 $yct
set ycoretop [expr {$yct + $cth + 1.5}]
vline metal6 $xoutp [expr {$youtp - 0.9}] $ycoretop 1.0
vline metal6 [expr {-$xoutp}] [expr {$youtn - 0.9}] $ycoretop 1.0
stack $xoutp $youtp 3 6
stack [expr {-$xoutp}] $youtn 3 6
hline metal6 $xoutp [expr {[left CT1] + 3.0}] [cy CT1] 1.5
hline metal6 [expr {[right CT2] - 3.0}] [expr {-$xoutp}] [cy CT2] 1.5
# CT1's bottom plate crosses on Metal5, CT2's on Metal4 below it
set xct1 [cx CT1]
set xct2 [cx CT2]
vline metal5 $xct1 [expr {$yct - 2.4}] [expr {$yct + 0.5}] 0.5
hline metal5 [expr {$xct1 - 0.5}] [expr {-$xoutp}] [expr {$yct - 2.0}] 0.4
stack [expr {-$xoutp}] [expr {$yct - 2.0}] 5 6
vline metal5 $xct2 [expr {$yct - 1.1}] [expr {$yct + 0.5}] 0.5
stack $xct2 [expr {$yct - 0.8}] 4 5
vline metal4 $xct2 [expr {$yct - 3.7}] [expr {$yct - 0.8}] 0.3
hline metal4 $xoutp $xct2 [expr {$yct - 3.4}] 0.3
stack $xoutp [expr {$yct - 3.4}] 4 6

# ---------------------------------------------------------------- bias
set xtie 50.0
set xright 52.6
set ybias 52.0
lassign [capsize CB] cbw cbh
lassign [capsize CF] cfw cfh
set ybottomrow 3.4
rsil RR RR 52.0 $ybottomrow
cap CB CB 55.0 $ybottomrow
cap CF CF [expr {[right CB] + 3.0}] $ybottomrow
rsil RF RF [expr {[right CF] + 3.0}] $ybottomrow

set ynmos [expr {$ybias + 1.5}]
mos MR MR sg13_lv_nmos $xright $ynmos 1
row sg13_lv_nmos [expr {[g MR urx] + 2.0}] $ynmos \
    [list {BD1 MBN 1} [list MBN MBN $size(MBN,ng)] [list MS MS $size(MS,ng)] {BD2 MBN 1}]
set ynmostop [expr {max([g MBN ury], [g MR ury])}]
set yiref [expr {$ynmostop + 1.0}]
set ypgate [expr {$ynmostop + 2.0}]
set yvbstrap [expr {$ynmostop + 3.0}]

set ypmos [expr {$ynmostop + 4.1}]
row sg13_lv_pmos [g BD1 llx] $ypmos \
    [list {PD3 MPD 1} [list MPD MPD $size(MPD,ng)] [list MPR MPR $size(MPR,ng)] {PD4 MPD 1}]
set ypmostop [expr {max([g MPD ury], [g MPR ury])}]
set yntap [expr {$ypmostop + 0.6}]

ptap $xtie $ybias [expr {[g BD2 urx] + 0.5}] [expr {$ybias + 0.3}]
ntap [g PD3 llx] $yntap [g PD4 urx] [expr {$yntap + 0.3}]
rect nwell [g PD3 llx] $ypmos [g PD4 urx] [expr {$yntap + 0.8}]
set ybiasgnd [expr {$ybias + 0.15}]
set ybiasvdd [expr {$yntap + 0.15}]

foreach dummy {BD1 BD2} {
    cover $dummy
    rect metal1 [g $dummy llx] $ybias [g $dummy urx] [g $dummy lly]
}
foreach dummy {PD3 PD4} {
    cover $dummy
    rect metal1 [expr {[g $dummy llx] + 0.31}] [g $dummy ury] [expr {[g $dummy urx] - 0.31}] $ybiasvdd
}

# MR: diode on vb, source to RR
set stub [expr {[g MR llx] - 0.6}]
gatebar MR bottom $stub
riser $stub [padrow MR bottom] $yvbstrap
column MR 0 $yvbstrap
lassign [resend RR RR last] xrrtop yrrtop
lassign [resend RR RR first] xrrbottom yrrbottom
column MR 1 $yrrtop 1
hline metal1 [expr {$xrrtop - 0.2}] [colx MR 1] $yrrtop 0.15

# MBN: diode on iref
set stub [expr {[g MBN llx] - 0.6}]
gatebar MBN bottom $stub
riser $stub [padrow MBN bottom] $yiref
columns MBN 0 $yiref
columns MBN 1 $ybiasgnd 1

# MS: gate on vbn, drain on pgate
set xvbnstack [expr {[g MS urx] + 0.6}]
gatebar MS bottom [expr {$xvbnstack + 0.2}]
stack $xvbnstack [padrow MS bottom] 1 4
columns MS 0 $ypgate
columns MS 1 $ybiasgnd 1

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

set xbiasright [expr {[g PD4 urx] + 0.5}]
set xvbriser 51.0
hline metal3 [expr {[g MBN llx] - 1.0}] [expr {[g MS urx] - 0.3}] $yiref
hline metal3 [expr {min([g MS llx], [g MPD llx]) - 0.8}] [expr {max([g MS urx], [g MPD urx]) - 0.3}] $ypgate
hline metal3 [expr {$xvbriser - 0.3}] [g MPR urx] $yvbstrap

# bias caps and resistors
toptap CB [expr {[left CB] + 2.0}] $yvbstrap 3
bottomtap CB [expr {[left CB] + 2.0}] 0.8 1
bottomtap CF [expr {[left CF] + 2.0}] 0.8 1
set ycftap [expr {[top CF] + 2.5}]
toptap CF [expr {[right CF] - 2.0}] $ycftap 4
lassign [resend RF RF first] xrfvbn yrfvbn
lassign [resend RF RF last] xrfiref yrfiref
set yrfstack [expr {$ybottomrow - 0.8}]
foreach xterm [list $xrfvbn $xrfiref] {
    vline metal1 $xterm $yrfstack [expr {$ybottomrow + 0.2}] 0.2
    stack $xterm $yrfstack 1 4
}
vline metal1 $xrrbottom 1.0 [expr {$yrrbottom + 0.1}] 0.3
hline metal4 [expr {[right CF] - 2.0}] $xrfvbn $ycftap
hline metal4 $xvbnstack $xrfvbn [padrow MS bottom]
vline metal4 $xrfvbn $yrfstack [padrow MS bottom]
hline metal3 [expr {[g MS urx] - 0.3}] $xrfiref $yiref
stack $xrfiref $yiref 3 4
vline metal4 $xrfiref $yrfstack $yiref

# vb to both RB
stack $xvbriser $yvbstrap 3 4
vline metal4 $xvbriser $yvb $yvbstrap
hline metal4 $xrb1vb $xvbriser $yvb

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
    foreach stage {A B} {
        set n N$stage$bit
        set p P$stage$bit
        column $n 1 $ybufgnd 1
        column $p 1 $ybufvddc 1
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
    # inverter A's output to inverter B's gate
    set xvia [expr {[g NB$bit llx] - 0.5}]
    hline metal2 [expr {[colx NA$bit 0] - 0.1}] $xvia $ymid 0.15
    pad metal1 $xvia $ymid
    pad metal2 $xvia $ymid
    pad via1 $xvia $ymid 0.15
    hline metal1 $xvia [fingerx NB$bit 0] $ymid 0.15
    # inverter B's output down to the switch gate
    set landing [colx NB$bit 0]
    vline metal2 $landing [padrow MS$bit top] [expr {[diffbottom NB$bit] + 0.1}] 0.1
    pad metal1 $landing [padrow MS$bit top]
    pad metal2 $landing [padrow MS$bit top]
    pad via1 $landing [padrow MS$bit top] 0.15
    # code pin
    set xpin [expr {[g NA$bit llx] - 0.9}]
    hline metal1 $xpin [fingerx NA$bit 0] $ymid 0.15
    set dpin($bit) [list [expr {$xpin - 0.05}] [expr {$ymid - 0.15}] [expr {$xpin + 0.35}] [expr {$ymid + 0.15}]]
}

# supplies: one vdd riser joins the two n-well ties
set xvdd [expr {max($xdacright, $xbiasright, $xrfiref + 1.0) + 1.5}]
hline metal1 [g PD4 urx] $xvdd $ybiasvdd 0.2
hline metal1 [g PB0 urx] $xvdd $ybufvddc 0.2
jumper $xvdd $ybiasvdd $ybufvddc

# ---------------------------------------------------------------- substrate ties
set xleft [expr {min($xcs1, $xrb1) - 1.0}]
ptap $xleft 0.5 $xvdd 0.8
rect metal1 $xleft 0.0 $xvdd 1.6
ptap $xtie 0.5 [expr {$xtie + 0.3}] $ybuffer
rect metal1 $xtie 0.0 [expr {$xtie + 0.6}] [expr {$ybuffer + 0.35}]
bottomtap CS1 [cx CS1] 0.8 1
bottomtap CS2 [cx CS2] 0.8 1

# ---------------------------------------------------------------- labels
pin vdd metal1 [expr {$xvdd - 1.0}] [expr {$ybufvddc - 0.15}] [expr {$xvdd - 0.6}] [expr {$ybufvddc + 0.15}] 1 power
pin vss metal1 0.0 0.2 0.4 1.4 2 ground
rect metal6 [expr {[cx CS1] - 1.0}] [expr {[cy CS1] - 1.0}] [expr {[cx CS1] + 1.0}] [expr {[cy CS1] + 1.0}]
pin in_p metal6 [expr {[cx CS1] - 1.0}] [expr {[cy CS1] - 1.0}] [expr {[cx CS1] + 1.0}] [expr {[cy CS1] + 1.0}] 3
rect metal6 [expr {[cx CS2] - 1.0}] [expr {[cy CS2] - 1.0}] [expr {[cx CS2] + 1.0}] [expr {[cy CS2] + 1.0}]
pin in_n metal6 [expr {[cx CS2] - 1.0}] [expr {[cy CS2] - 1.0}] [expr {[cx CS2] + 1.0}] [expr {[cy CS2] + 1.0}] 4
pin out_p metal6 [expr {$xoutp - 1.0}] [expr {$ycoretop - 2.0}] [expr {$xoutp + 1.0}] $ycoretop 5
pin out_n metal6 [expr {-$xoutp - 1.0}] [expr {$ycoretop - 2.0}] [expr {-$xoutp + 1.0}] $ycoretop 6
pin iref metal3 [expr {[g MBN llx] - 0.5}] [expr {$yiref - 0.3}] [expr {[g MBN llx]}] [expr {$yiref + 0.3}] 7
foreach bit {2 1 0} index {8 9 10} {
    pin d$bit metal1 {*}$dpin($bit) $index
}
pin gate_p metal1 [expr {$xrb1gate + 1.0}] [expr {$ygp - 0.3}] [expr {$xrb1gate + 1.6}] [expr {$ygp + 0.3}]
pin gate_n metal2 [expr {$xrb2gate - 1.6}] [expr {$ygn - 0.3}] [expr {$xrb2gate - 1.0}] [expr {$ygn + 0.3}]
pin tail metal3 [expr {$xtailriser - 3.0}] [expr {$ytail - 0.5}] [expr {$xtailriser - 2.0}] [expr {$ytail + 0.5}]
pin vb metal3 [expr {[g MPR urx] - 1.0}] [expr {$yvbstrap - 0.3}] [expr {[g MPR urx] - 0.4}] [expr {$yvbstrap + 0.3}]
pin vbn metal4 [expr {$xrfvbn - 0.3}] [expr {$ydac + 5.0}] [expr {$xrfvbn + 0.3}] [expr {$ydac + 5.6}]

# ---------------------------------------------------------------- write
select top cell
cellname delete (UNNAMED)
writeall force
gds write $root/build/pirqtank_core.gds
quit -noprompt
