# SIZES
# Totals as in circuits/qvco_core.sp (w is the total width, nf the finger count)
set size {
    pair_p    {w 96   l 0.35 nf 24}
    pair_n    {w 32   l 0.15 nf 16}
    couple    {w 12.8 l 0.15 nf 4}
    tail      {w 12   l 0.15 nf 6}
    floor     {w 60   l 1    nf 15}
    inv_p     {w 24   l 0.35 nf 12}
    inv_n     {w 8    l 0.15 nf 4}
    rep_p     {w 6    l 0.35 nf 3}
    rep_n     {w 2    l 0.15 nf 1}
    ref_n     {w 4    l 1    nf 1}
    mir_p     {w 8    l 0.5  nf 2}
    rail_p    {w 320  l 0.5  nf 80}
    rail_n    {w 288  l 0.15 nf 48}
    var       {w 9    l 0.25 nf 2}
    track     {w 22   l 0.25 nf 4}
    band_p    {w 1    l 0.15 nf 1}
    band_n    {w 0.42 l 0.15 nf 1}
    switch4   {w 64   l 0.15 nf 16}
    switch3   {w 32   l 0.15 nf 8}
    switch2   {w 16   l 0.15 nf 4}
    switch1   {w 8    l 0.15 nf 2}
    switch0   {w 4    l 0.15 nf 1}
    r_lag     {l 1.1}
    r_kick    {l 4.3}
    r_tripup  {l 7}
    r_tripdn  {l 40}
    r_gate    {l 43}
    r_source  {l 21.5}
    r_bank    {l 43}
    r_half    {l 43}
    c_kick    {w 10   l 10}
    c_var     {w 7.35 l 7.35}
    c_track   {w 11.5 l 11.5}
    c_trip    {w 12   l 12}
    c_rail    {w 39   l 39}
    c_bank4   {w 11.1 l 11.1}
    c_bank3   {w 11.1 l 5.55}
    c_bank2   {w 5.55 l 5.55}
    c_bank1   {w 5.55 l 2.78}
    c_bank0   {w 2.78 l 2.78}
}
proc sz {name key} { return [dict get $::size $name $key] }

if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) } else { set out build/gds }
file mkdir $out
snap internal

# DRAWING HELPERS
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square via1 $x $y 0.13 }

proc body {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    via1 $x $y
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.5}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Move the selected instance so that its bounding box starts at x0 y0
proc place_at {inst x0 y0} {
    select cell $inst
    move to [q $x0]um [q $y0]um
    select clear
}

# A coordinate is a number (the centre) or R:x, L:x, B:y, T:y (an edge of the outline)
proc resolve {spec lo hi centre} {
    if {[string match R:* $spec]} { return [expr {[string range $spec 2 end] - ($hi - $centre)}] }
    if {[string match L:* $spec]} { return [expr {[string range $spec 2 end] + ($centre - $lo)}] }
    if {[string match T:* $spec]} { return [expr {[string range $spec 2 end] - ($hi - $centre)}] }
    if {[string match B:* $spec]} { return [expr {[string range $spec 2 end] + ($centre - $lo)}] }
    return $spec
}

proc bbox_of {inst} {
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

# KIT DEVICES
# A MOS device is placed with its diffusion centred on cx cy. Its fingers are strapped in metal2
# (source low, drain high) and its gates in metal1. The returned dict gives the terminal rows and
# the device's outline.
proc mos {inst model w l nf cx cy {gate_exit right}} {
    set fw [expr {double($w) / $nf}]
    set params [sky130::${model}_defaults]
    dict set params w $fw
    dict set params l $l
    dict set params nf $nf
    set pmos [string match *pfet* $model]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    if {!$interleaved} { dict set params botc 0 }
    if {$pmos} { dict set params viagt 100 } else { dict set params viagb 100 }
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $inst {*}$params
    lassign [bbox_of $inst] x0 y0 x1 y1

    # the generator centres the whole cell; the diffusion sits lower when the gate is contacted on top only
    set dy 0.0
    if {!$interleaved} { set dy [expr {$pmos ? -0.18 : -0.155}] }
    set ox [expr {($x0 + $x1) / 2.0}]
    set oy [expr {($y0 + $y1) / 2.0 + $dy}]
    set cx [resolve $cx $x0 $x1 $ox]
    set cy [resolve $cy $y0 $y1 $oy]
    set mx [expr {$cx - $ox}]
    set my [expr {$cy - $oy}]
    place_at $inst [expr {$x0 + $mx}] [expr {$y0 + $my}]
    set x0 [expr {$x0 + $mx}]; set x1 [expr {$x1 + $mx}]
    set y0 [expr {$y0 + $my}]; set y1 [expr {$y1 + $my}]

    set pitch [expr {$l + ($interleaved ? 0.33 : 0.29)}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$cx + ($k - $nf / 2.0) * $pitch}] }
    set xfirst [lindex $xs 0]
    set xlast [lindex $xs end]
    set top [expr {$cy + $fw / 2.0}]
    set bot [expr {$cy - $fw / 2.0}]

    # gates
    set ygate [expr {$top + 0.295}]
    set gl [expr {$xfirst + $pitch / 2.0 - 0.145}]
    set gr [expr {$xlast - $pitch / 2.0 + 0.145}]
    if {$interleaved} {
        set link0 [expr {$xfirst - 0.58}]
        set link1 [expr {$xfirst - 0.30}]
        set ybot [expr {$bot - 0.295}]
        rect metal1 $link0 [expr {$ybot - 0.145}] $gr [expr {$ybot + 0.145}]
        rect metal1 $link0 [expr {$ybot - 0.145}] $link1 [expr {$ygate + 0.145}]
        set gl $link0
    }
    if {$gate_exit eq "right"} {
        set xg [expr {$xlast + 0.2}]
        rect metal1 $gl [expr {$ygate - 0.145}] [expr {$xg + 0.2}] [expr {$ygate + 0.145}]
    } elseif {$interleaved} {
        set xg [expr {$xfirst - 0.44}]
        rect metal1 [expr {$xg - 0.24}] [expr {$ygate - 0.145}] $gr [expr {$ygate + 0.145}]
    } else {
        set xg [expr {$xfirst - 0.2}]
        rect metal1 [expr {$xg - 0.2}] [expr {$ygate - 0.145}] $gr [expr {$ygate + 0.145}]
    }
    via1 $xg $ygate

    # sources and drains
    if {$fw >= 0.7} {
        set hs [expr {min(0.6, $fw / 2.0 - 0.13)}]
        set ys [expr {$bot + 0.05 + $hs / 2.0}]
        set yd [expr {$top - 0.05 - $hs / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [lindex $xs $k]
            set y [expr {$k % 2 ? $yd : $ys}]
            rect metal1 [expr {$x - 0.145}] [expr {max($y - 0.25, $bot)}] [expr {$x + 0.145}] [expr {min($y + 0.25, $top)}]
            via1 $x $y
        }
        hwire metal2 $ys [expr {$xfirst - 0.13}] [expr {$xlast + 0.13}] $hs
        hwire metal2 $yd [expr {$xfirst - 0.13}] [expr {$xlast + 0.13}] $hs
    } else {
        # one finger too narrow for two straps: the caller reaches each strip on its own
        set ys $cy
        set yd $cy
    }

    # body tap on the guard ring
    if {$pmos} { set yb [expr {$y1 - 0.265}] } else { set yb [expr {$y0 + 0.265}] }
    set xbr [expr {$x1 - 0.265 - 0.45}]
    set xbl [expr {$x0 + 0.265 + 0.45}]

    return [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 ys $ys yd $yd yg $ygate xg $xg yb $yb xbr $xbr xbl $xbl \
        xs $xs top $top bot $bot]
}

# A high-po resistor is laid horizontally and centred on cx cy. Terminal a is reached at cy, terminal b
# through a metal1 riser at cy + 1.4, both from the side given by exit.
proc res {inst l cx cy {exit right}} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $l
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst {*}$params
    select cell $inst
    rotate 90
    select clear
    lassign [bbox_of $inst] x0 y0 x1 y1
    set cx [resolve $cx $x0 $x1 [expr {($x0 + $x1) / 2.0}]]
    set cy [resolve $cy $y0 [expr {$y1 + 1.0}] [expr {($y0 + $y1) / 2.0}]]
    set mx [expr {$cx - ($x0 + $x1) / 2.0}]
    set my [expr {$cy - ($y0 + $y1) / 2.0}]
    place_at $inst [expr {$x0 + $mx}] [expr {$y0 + $my}]
    set x0 [expr {$x0 + $mx}]; set x1 [expr {$x1 + $mx}]
    set y0 [expr {$y0 + $my}]; set y1 [expr {$y1 + $my + 1.0}]
    set end [expr {$l / 2.0 + 1.0}]
    if {$exit eq "right"} {
        set xa [expr {$cx - $end}]
        set xb [expr {$cx + $end}]
    } else {
        set xa [expr {$cx + $end}]
        set xb [expr {$cx - $end}]
    }
    set yb [expr {$cy + 1.4}]
    rect metal1 [expr {$xa - 0.3}] [expr {$cy - 0.2}] [expr {$xa + 0.3}] [expr {$cy + 0.2}]
    via1 $xa $cy
    rect metal1 [expr {$xb - 0.15}] [expr {$cy - 0.2}] [expr {$xb + 0.15}] [expr {$yb + 0.25}]
    via1 $xb $yb
    return [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 xa $xa ya $cy xb $xb yb $yb]
}

# A MIM capacitor centred on its plate's outline, flipped so that the generator's bottom-plate strap is
# on the side away from exit. The top plate is reached in metal4 at cy, the bottom plate through a metal3
# tab below the plate and a via2 at ybot.
proc mim {inst w l cx cy {exit right}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params wmax 40
    dict set params lmax 40
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$params
    if {$exit eq "right"} {
        select cell $inst
        sideways
        select clear
    }
    lassign [bbox_of $inst] x0 y0 x1 y1
    set cx [resolve $cx $x0 $x1 [expr {($x0 + $x1) / 2.0}]]
    set cy [resolve $cy [expr {$y0 - 1.05}] $y1 [expr {($y0 + $y1) / 2.0}]]
    set mx [expr {$cx - ($x0 + $x1) / 2.0}]
    set my [expr {$cy - ($y0 + $y1) / 2.0}]
    place_at $inst [expr {$x0 + $mx}] [expr {$y0 + $my}]
    set x0 [expr {$x0 + $mx}]; set x1 [expr {$x1 + $mx}]
    set y0 [expr {$y0 + $my}]; set y1 [expr {$y1 + $my}]
    set s [expr {$exit eq "right" ? 1 : -1}]
    set xtop [expr {$cx + $s * ($w / 2.0 + 0.53 - 0.5)}]
    set xtab [expr {$cx + $s * ($w / 2.0 + 0.93 - 0.4)}]
    set ybot [expr {$y0 - 0.8}]
    rect metal3 [expr {$xtab - 0.4}] [expr {$ybot - 0.25}] [expr {$xtab + 0.4}] $y0
    via2 $xtab $ybot
    return [dict create x0 $x0 x1 $x1 y0 [expr {$ybot - 0.25}] y1 $y1 xtop $xtop ytop $cy xtab $xtab ybot $ybot]
}

# TRACKS
# Vertical tracks carry the nets beside each column. Stubs reach them in metal2 (metal4 from a MIM's
# top plate or from the centre column). A track may carry several local nets in separate spans.
set tracks [dict create]
set uses {}

proc track {name x {layer metal3}} {
    dict set ::tracks $name [list $x $layer]
}

proc txy {name} { return [lindex [dict get $::tracks $name] 0] }

proc use {name net y} { lappend ::uses [list $name $net $y] }

proc toward {x0 x1} { return [expr {$x1 > $x0 ? 0.2 : -0.2}] }

# metal2 stub from x0 to a track
proc link {name net y x0} {
    lassign [dict get $::tracks $name] x layer
    hwire metal2 $y [expr {$x0 - [toward $x0 $x]}] [expr {$x + [toward $x0 $x]}]
    via2 $x $y
    if {$layer eq "metal4"} { via3 $x $y }
    use $name $net $y
}

# metal4 stub from a MIM's top plate or a via stack at x0 to a track
proc link4 {name net y x0 {stack 0}} {
    lassign [dict get $::tracks $name] x layer
    if {$stack} {
        via2 $x0 $y
        via3 $x0 $y
    }
    hwire metal4 $y $x0 [expr {$x + [toward $x0 $x]}] [expr {$stack ? 0.46 : 1.0}]
    if {$layer eq "metal3"} { via3 $x $y }
    use $name $net $y
}

# metal2 stub that leaves a device sideways and climbs to metal4 before the track
proc link24 {name net y x0 xstack} {
    hwire metal2 $y [expr {$x0 - [toward $x0 $xstack]}] $xstack
    link4 $name $net $y $xstack 1
}

proc draw_tracks {} {
    set spans [dict create]
    foreach u $::uses {
        lassign $u name net y
        set key [list $name $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
        } else {
            dict set spans $key [list $y $y]
        }
    }
    dict for {key span} $spans {
        lassign $key name net
        lassign $span lo hi
        dict for {other span2} $spans {
            if {[lindex $other 0] ne $name || [lindex $other 1] eq $net} continue
            lassign $span2 lo2 hi2
            if {$lo2 < $hi + 1.0 && $hi2 > $lo - 1.0} {
                error "track $name: $net and [lindex $other 1] overlap"
            }
        }
        lassign [dict get $::tracks $name] x layer
        set width [expr {$layer eq "metal4" ? 0.6 : 0.5}]
        vwire $layer $x [expr {$lo - 0.3}] [expr {$hi + 0.3}] $width
    }
    set ::uses {}
}

# FLOORPLAN
# Tank coordinates: the tank's own axis is x = 0 and its pins are on y = 0. Half A (x < 0) carries the
# tank's p node as X; half B is the same cell mirrored, so there X is the n node.
set centre 12.0
set pitch 0.9
set spine {L1 L2 L3 vss vdd rail vctrl vtrack itail trip h4 h3 h2 h1 h0 cin X Y C1 C2 C3 C4}
set n [llength $spine]
for {set i 0} {$i < $n} {incr i} {
    set name [lindex $spine $i]
    set x [expr {-($centre + 1.0) - ($n - 1 - $i) * $pitch}]
    set layer [expr {$name eq "X" ? "metal4" : "metal3"}]
    track $name $x $layer
    track B.$name [expr {-$x}] $layer
}
set middle {band4 band3 band2 band1 band0 vddc trep}
for {set i 0} {$i < [llength $middle]} {incr i} {
    track [lindex $middle $i] [expr {-$centre + 0.6 + $i * $pitch}]
}
set column_right [expr {[txy L1] - 2.0}]
set gap 1.4

proc mlink {m term name net} {
    switch $term {
        S { link $name $net [dict get $m ys] [lindex [dict get $m xs] end] }
        D { link $name $net [dict get $m yd] [lindex [dict get $m xs] end] }
        G { link $name $net [dict get $m yg] [dict get $m xg] }
        B {
            body [dict get $m xbr] [dict get $m yb]
            link $name $net [dict get $m yb] [dict get $m xbr]
        }
    }
}

proc mos_row {inst kind model y} {
    return [mos $inst $model [sz $kind w] [sz $kind l] [sz $kind nf] R:$::column_right B:$y]
}

proc next {d} { return [expr {[dict get $d y1] + $::gap}] }

proc mim_row {inst kind y name net} {
    set c [mim $inst [sz $kind w] [sz $kind l] R:$::column_right B:$y]
    link4 X X [dict get $c ytop] [dict get $c xtop]
    link $name $net [dict get $c ybot] [dict get $c xtab]
    return $c
}

proc res_row {inst kind y name_a net_a name_b net_b} {
    set r [res $inst [sz $kind l] R:$::column_right B:$y]
    link $name_a $net_a [dict get $r ya] [dict get $r xa]
    link $name_b $net_b [dict get $r yb] [dict get $r xb]
    return $r
}

# HALF TANK
proc half {} {
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set bands {}

    # coupling input and pairs
    set r [res_row rlag r_lag 2.0 cin cin L1 cx]
    set m [mos_row mcouple couple $nlvt [next $r]]
    mlink $m D X X
    mlink $m G L1 cx
    mlink $m S L2 s
    set bridges [list [expr {[dict get $m y1] + 0.7}] [expr {[dict get $m y1] + 1.7}]]
    set join [expr {[dict get $m y1] + 2.6}]
    set m [mos_row mpairn pair_n $nlvt [expr {[next $m] + 2.0}]]
    mlink $m D X X
    mlink $m G Y Y
    mlink $m S L2 s
    set m [mos_row mpairp pair_p $plvt [next $m]]
    mlink $m D X X
    mlink $m G Y Y
    mlink $m S vdd vdd
    mlink $m B vdd vdd
    lappend bridges [expr {[dict get $m y1] + 0.7}] [expr {[dict get $m y1] + 1.7}]
    foreach y $bridges { use Y Y $y }

    # floor, tail and squaring inverter
    set m [mos mfloor $nfet [expr {[sz floor w] / 2.0}] [sz floor l] [sz floor nf] R:$::column_right \
        B:[expr {[lindex $bridges end] + 1.4}]]
    mlink $m D L2 s
    mlink $m G itail itail
    mlink $m S vss vss
    mlink $m B vss vss
    set m [mos_row mtail tail $nfet [next $m]]
    mlink $m D L2 s
    mlink $m G L1 g
    mlink $m S vss vss
    mlink $m B vss vss
    set m [mos_row minvn inv_n $nlvt [next $m]]
    mlink $m D L1 g
    mlink $m G L3 x
    mlink $m S vss vss
    set m [mos_row minvp inv_p $plvt [expr {[next $m] + 0.6}]]
    mlink $m D L1 g
    mlink $m G L3 x
    mlink $m S rail rail
    mlink $m B rail rail
    set r [res_row rkick r_kick [next $m] L3 x trip trip]
    set c [mim_row ckick c_kick [expr {[next $r] + 0.6}] L3 x]
    set y [expr {[next $c] + 0.6}]

    # varactor slices: the gate capacitor of one slice and the source capacitor of its partner
    foreach {slice kind_c kind_s feed} {1 c_var r_source vctrl 2 c_var r_source vctrl \
            t1 c_track r_source vtrack t2 c_track r_source vtrack t3 c_track r_source vtrack} {
        set y0 $y
        set c1 [mim_row cgate$slice $kind_c $y C1 gate$slice]
        set r1 [res_row rgate$slice r_gate [next $c1] C1 gate$slice vss vss]
        set c2 [mim_row csource$slice $kind_c [expr {[next $r1] + 0.6}] C2 source$slice]
        set r2 [res_row rsource$slice $kind_s [next $c2] C2 source$slice $feed $feed]
        set y [expr {[next $r2] + 0.6}]
        lappend bands [list $slice $y0 $y [dict get $c1 ybot] [dict get $r1 ya] [dict get $c2 ybot] [dict get $r2 ya]]
    }

    # band bits
    foreach bit {4 3 2 1 0} {
        set y0 $y
        set c [mim_row cbank$bit c_bank$bit $y C1 bank$bit]
        set r [res_row rbank$bit r_bank [next $c] C1 bank$bit h$bit h$bit]
        set y [expr {[next $r] + 0.6}]
        lappend bands [list b$bit $y0 $y [dict get $c ybot] [dict get $r ya]]
    }

    # tracks to the tank's pins and to the top block
    foreach name {vss vdd rail vctrl vtrack itail h4 h3 h2 h1 h0 cin} { use $name $name 0.3 }
    use X X 0.3
    foreach name {vss rail trip} { use $name $name [expr {$y + 3.0}] }
    draw_tracks
    return [list $bands $bridges $join $y]
}

# TANK
proc tank {bands bridges join ytop} {
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    getcell qvco_half child 0 0 parent 0 0
    getcell qvco_half h child 0 0 parent 0 0

    # the p node reaches half B's Y track and the n node half A's, each twice in alternate order
    foreach y $bridges node {p n n p} {
        if {$node eq "p"} {
            hwire metal4 $y [txy X] [expr {[txy B.Y] + 0.2}] 0.4
            via3 [txy B.Y] $y
        } else {
            hwire metal4 $y [txy B.X] [expr {[txy Y] - 0.2}] 0.4
            via3 [txy Y] $y
        }
    }

    # common source of both halves
    hwire metal2 $join [expr {[txy L2] - 0.2}] [expr {[txy B.L2] + 0.2}]
    via2 [txy L2] $join
    via2 [txy B.L2] $join

    # centre column: each slice pair and each band switch sits between the halves that it joins
    set cx 2.0
    foreach band $bands {
        set name [lindex $band 0]
        set y0 [lindex $band 1]
        if {[string match b* $name]} {
            lassign $band name y0 y1 lo hi
            set bit [string index $name 1]
            set m [mos switch$bit $nfet [sz switch$bit w] [sz switch$bit l] [sz switch$bit nf] $cx B:[expr {$y0 + 0.3}] left]
            set xl [expr {[dict get $m x0] - 0.5}]
            set xr [expr {[dict get $m x1] + 0.5}]
            link band$bit band$bit [dict get $m yg] [dict get $m xg]
            link24 C1 $name [dict get $m yd] [lindex [dict get $m xs] 0] $xl
            link24 B.C1 $name [dict get $m ys] [lindex [dict get $m xs] end] $xr
            foreach t {C1 B.C1} { use $t $name $lo; use $t $name $hi }
            continue
        }
        lassign $band slice y0 y1 glo ghi slo shi
        set kind [expr {[string match t* $slice] ? "track" : "var"}]
        set y [expr {$y0 + 0.3}]
        foreach side {p q} gate {C1 B.C1} source {B.C2 C2} exit {left right} {
            set m [mos var$side$slice $pfet [sz $kind w] [sz $kind l] [sz $kind nf] $cx B:$y $exit]
            set xl [expr {[dict get $m x0] - 0.5}]
            set xr [expr {[dict get $m x1] + 0.5}]
            set xs [dict get $m xs]
            if {$exit eq "left"} {
                link24 $gate gate$slice [dict get $m yg] [dict get $m xg] $xl
                link24 $source source$slice [dict get $m ys] [lindex $xs end] $xr
                link24 $source source$slice [dict get $m yd] [lindex $xs end] $xr
            } else {
                link24 $gate gate$slice [dict get $m yg] [dict get $m xg] $xr
                link24 $source source$slice [dict get $m ys] [lindex $xs 0] $xl
                link24 $source source$slice [dict get $m yd] [lindex $xs 0] $xl
            }
            body [dict get $m xbl] [dict get $m yb]
            link vddc vddc [dict get $m yb] [dict get $m xbl]
            set y [expr {[dict get $m y1] + $::gap}]
        }
        foreach t {C1 B.C1} { use $t gate$slice $glo; use $t gate$slice $ghi }
        foreach t {C2 B.C2} { use $t source$slice $slo; use $t source$slice $shi }
    }

    # top block: trip divider and its capacitor, rail capacitor
    set ytrip [expr {$ytop + 1.0}]
    set yrail [expr {$ytop + 2.0}]
    set yvss [expr {$ytop + 3.0}]
    set ytrep [expr {$ytop + 4.0}]
    hwire metal2 $ytrip [expr {[txy trip] - 0.2}] [expr {[txy B.trip] + 0.2}]
    hwire metal2 $yrail [expr {[txy rail] - 0.2}] [expr {[txy B.rail] + 0.2}]
    hwire metal2 $yvss [expr {[txy vss] - 0.2}] [expr {[txy B.vss] + 0.2}]
    foreach name {trip rail vss} y [list $ytrip $yrail $yvss] {
        via2 [txy $name] $y
        via2 [txy B.$name] $y
    }
    use trep trep 0.3
    use trep trep $ytrep
    foreach name {band4 band3 band2 band1 band0 vddc} { use $name $name 0.3 }
    draw_tracks

    set r [res rtripdn [sz r_tripdn l] 2.0 B:[expr {$ytop + 5.5}] right]
    drop [dict get $r xa] [dict get $r ya] $ytrip
    drop [dict get $r xb] [dict get $r yb] $yvss
    set r [res rtripup [sz r_tripup l] 10.0 B:[expr {[dict get $r y1] + $::gap}] right]
    drop [dict get $r xa] [dict get $r ya] $ytrep
    drop [dict get $r xb] [dict get $r yb] $ytrip
    hwire metal2 $ytrep [expr {[txy trep] - 0.2}] [expr {[dict get $r xa] + 0.2}]
    via2 [txy trep] $ytrep
    set ymim [expr {[dict get $r y1] + 3.0}]
    set c [mim ctrip [sz c_trip w] [sz c_trip l] -23.0 B:$ymim right]
    plate_drop $c -23.0 [sz c_trip l] $ytrip
    drop [dict get $c xtab] [dict get $c ybot] $yvss
    set c [mim crail [sz c_rail w] [sz c_rail l] 10.0 B:$ymim left]
    plate_drop $c 0.0 [sz c_rail l] $yrail
    drop [dict get $c xtab] [dict get $c ybot] $yvss
}

# metal3 drop from a metal2 point down to a metal2 bar
proc drop {x y ybar} {
    via2 $x $y
    vwire metal3 $x [expr {$ybar - 0.2}] [expr {$y + 0.2}]
    via2 $x $ybar
}

# metal4 from a MIM's top plate down past its bottom plate, then a metal3 drop
proc plate_drop {c x l ybar} {
    set yc [dict get $c ytop]
    set yv [expr {$yc - $l / 2.0 - 0.2 - 1.8}]
    vwire metal4 $x $yv $yc 0.6
    via3 $x $yv
    vwire metal3 $x [expr {$ybar - 0.2}] $yv
    via2 $x $ybar
}

# SHARED PARTS
# Rail bias and trip replica on the left of the tanks' common axis, band inverters and bank dividers on the
# right. Their stubs reach the spine tracks, which run straight through from tank I to tank Q.
proc mlink_left {m term name net} {
    switch $term {
        S { link $name $net [dict get $m ys] [lindex [dict get $m xs] 0] }
        D { link $name $net [dict get $m yd] [lindex [dict get $m xs] 0] }
        G { link $name $net [dict get $m yg] [dict get $m xg] }
        B {
            body [dict get $m xbl] [dict get $m yb]
            link $name $net [dict get $m yb] [dict get $m xbl]
        }
    }
}

proc shared {y} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set right $::column_right

    # rail bias
    set m [mos_row mref ref_n $nfet $y]
    mlink $m D itail itail
    mlink $m G itail itail
    mlink $m S vss vss
    mlink $m B vss vss
    set m [mos_row mmirror ref_n $nfet [next $m]]
    mlink $m D L1 pm
    mlink $m G itail itail
    mlink $m S vss vss
    mlink $m B vss vss
    set m [mos_row mmirrorp mir_p $pfet [next $m]]
    mlink $m D L1 pm
    mlink $m G L1 pm
    mlink $m S vdd vdd
    mlink $m B vdd vdd
    # the 80-finger rail source is drawn as four devices of 20 fingers
    foreach part {a b c d} {
        set m [mos mrailp$part $pfet [expr {[sz rail_p w] / 4.0}] [sz rail_p l] [expr {[sz rail_p nf] / 4}] R:$right B:[next $m]]
        mlink $m D rail rail
        mlink $m G L1 pm
        mlink $m S vdd vdd
        mlink $m B vdd vdd
    }
    # each rail diode is drawn as two devices of half the fingers
    foreach part {a b} {
        set m [mos mrailn$part $nlvt [expr {[sz rail_n w] / 2.0}] [sz rail_n l] [expr {[sz rail_n nf] / 2}] R:$right B:[next $m]]
        mlink $m D rail rail
        mlink $m G rail rail
        mlink $m S L2 mrail
        mlink $m B vss vss
    }
    foreach part {a b} {
        set m [mos mraillow$part $nlvt [expr {[sz rail_n w] / 2.0}] [sz rail_n l] [expr {[sz rail_n nf] / 2}] R:$right B:[next $m]]
        mlink $m D L2 mrail
        mlink $m G L2 mrail
        mlink $m S vss vss
        mlink $m B vss vss
    }

    # trip replica
    set m [mos_row mrepp rep_p $plvt [expr {[next $m] + 0.6}]]
    mlink $m D trep trep
    mlink $m G trep trep
    mlink $m S rail rail
    mlink $m B rail rail
    set m [mos_row mrepn rep_n $nlvt [next $m]]
    mlink $m D trep trep
    mlink $m G trep trep
    mlink $m S vss vss
    mlink $m B vss vss
    set top_left [dict get $m y1]

    # band inverters and the dividers that bias the open plates
    set left [expr {-$right}]
    foreach bit {4 3 2 1 0} {
        set m [mos invp$bit $pfet [sz band_p w] [sz band_p l] [sz band_p nf] L:$left B:$y left]
        mlink_left $m D B.L1 nb$bit
        mlink_left $m G band$bit band$bit
        mlink_left $m S B.vdd vdd
        mlink_left $m B B.vdd vdd
        set m [mos invn$bit $nfet [sz band_n w] [sz band_n l] [sz band_n nf] L:$left B:[next $m] left]
        # one narrow finger: the drain leaves left, the source drops to the guard ring's strap
        set xs [dict get $m xs]
        rect metal1 [expr {[lindex $xs end] - 0.115}] [dict get $m yb] [expr {[lindex $xs end] + 0.115}] [dict get $m bot]
        rect metal1 [expr {[lindex $xs 0] - 0.145}] [dict get $m bot] [expr {[lindex $xs 0] + 0.145}] [dict get $m top]
        via1 [lindex $xs 0] [dict get $m ys]
        link B.L1 nb$bit [dict get $m ys] [lindex $xs 0]
        mlink_left $m G band$bit band$bit
        mlink_left $m B B.vss vss
        set r [res rhalfup$bit [sz r_half l] L:$left B:[next $m] left]
        link B.L1 nb$bit [dict get $r ya] [dict get $r xa]
        link B.h$bit h$bit [dict get $r yb] [dict get $r xb]
        set r [res rhalfdn$bit [sz r_half l] L:$left B:[next $r] left]
        link B.h$bit h$bit [dict get $r ya] [dict get $r xa]
        link B.vss vss [dict get $r yb] [dict get $r xb]
        set y [expr {[next $r] + 0.6}]
    }
    return [expr {max($top_left, $y)}]
}

# COUPLING
# The four wires between the tanks have equal length: 2 G vertically and a + e across, where a and e are
# the distances of the X and cin tracks from the axis. The two wires into tank I detour by a sideways.
proc coupling {g} {
    set a [expr {-[txy X]}]
    set e [expr {-[txy cin]}]
    set d $a
    set wires [list \
        [list qp [list -$a -$g] [list -$a -3] [list [expr {-$e - $d}] -3] [list [expr {-$e - $d}] 1] [list -$e 1] [list -$e $g]] \
        [list qn [list $a -$g] [list $a -2] [list [expr {$e + $d}] -2] [list [expr {$e + $d}] 2] [list $e 2] [list $e $g]] \
        [list in [list $a $g] [list $a 0] [list -$e 0] [list -$e -$g]] \
        [list ip [list -$a $g] [list -$a -1] [list $e -1] [list $e -$g]]]
    foreach wire $wires {
        set points [lrange $wire 1 end]
        set length 0.0
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] x0 y0
            lassign [lindex $points $i] x1 y1
            set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
            if {$x0 == $x1} {
                vwire metal4 $x0 [expr {min($y0, $y1) - 0.25}] [expr {max($y0, $y1) + 0.25}]
            } else {
                hwire metal2 $y0 [expr {min($x0, $x1) - 0.2}] [expr {max($x0, $x1) + 0.2}]
                via2 $x0 $y0
                via3 $x0 $y0
                via2 $x1 $y1
                via3 $x1 $y1
            }
        }
        lappend lengths [format %.3f $length]
    }
    if {[llength [lsort -unique $lengths]] != 1} { error "coupling wires differ: $lengths" }

    # the lag resistors' inputs are metal3 in the tanks
    foreach x [list -$e $e] {
        via3 $x [expr {$g + 0.3}]
        via3 $x [expr {-$g - 0.3}]
        vwire metal4 $x [expr {$g - 0.2}] [expr {$g + 0.55}]
        vwire metal4 $x [expr {-$g - 0.55}] [expr {-$g + 0.2}]
    }
}

# TOP
proc pin {name index layer x y} {
    box [q [expr {$x - 0.15}]]um [q [expr {$y - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$y + 0.15}]]um
    label $name c $layer
    port make $index
}

proc top {} {
    set y [shared 4.0]
    set g [expr {ceil($y + 2.0)}]
    getcell qvco_tank child 0 0 parent 0 ${g}um
    getcell qvco_tank v child 0 0 parent 0 -${g}um

    # spine and centre tracks through the shared region
    set through {vss vdd rail vctrl vtrack itail h4 h3 h2 h1 h0}
    foreach name $through {
        vwire metal3 [txy $name] [expr {-$g - 0.2}] [expr {$g + 0.2}]
        vwire metal3 [txy B.$name] [expr {-$g - 0.2}] [expr {$g + 0.2}]
    }
    foreach name {band4 band3 band2 band1 band0 vddc trep} {
        vwire metal3 [txy $name] [expr {-$g - 0.2}] [expr {$g + 0.2}]
    }
    use L1 pm 4.0
    use L2 mrail 4.0
    draw_tracks

    # each net drawn on both sides is joined below the coupling wires
    set yb [expr {-$g + 1.0}]
    foreach name $through {
        hwire metal2 $yb [expr {[txy $name] - 0.2}] [expr {[txy B.$name] + 0.2}]
        via2 [txy $name] $yb
        via2 [txy B.$name] $yb
        set yb [expr {$yb + 0.8}]
    }
    hwire metal2 $yb [expr {[txy vdd] - 0.2}] [expr {[txy vddc] + 0.2}]
    via2 [txy vdd] $yb
    via2 [txy vddc] $yb

    coupling $g

    # ports in the schematic's order
    set a [expr {-[txy X]}]
    pin ip 1 metal4 -$a [expr {$g - 2.0}]
    pin in 2 metal4 $a [expr {$g - 2.0}]
    pin qp 3 metal4 -$a [expr {-$g + 2.0}]
    pin qn 4 metal4 $a [expr {-$g + 2.0}]
    set yp [expr {$yb + 1.5}]
    set index 5
    foreach name {vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss} {
        pin $name $index metal3 [txy $name] $yp
        incr index
    }
}

# BUILD
# Cells are created in memory first, so that a stale .mag in the working folder is never read.
if {![info exists skipbuild]} {
    cellname create qvco_half
    load qvco_half
    lassign [half] bands bridges join ytop
    cellname create qvco_tank
    load qvco_tank
    tank $bands $bridges $join $ytop
    cellname create qvco_core
    load qvco_core
    top
    select top cell
    gds write $out/qvco_core.gds
    puts "qvco_core: [file join $out qvco_core.gds]"
}
