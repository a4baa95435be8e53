# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

# sizes: total W and L in um, fingers per gencell, gencells
set sizes {
    M1A  nfet_01v8_lvt 166.4 0.8  8 2
    M1B  nfet_01v8_lvt 166.4 0.8  8 2
    M2A  pfet_01v8     144   2    4 2
    M2B  pfet_01v8     144   2    4 2
    M7A  pfet_01v8     291.2 2    8 2
    M7B  pfet_01v8     291.2 2    8 2
    M3A  pfet_01v8_lvt 20    0.5  2 1
    M3B  pfet_01v8_lvt 20    0.5  2 1
    M10A pfet_01v8     1     0.15 1 1
    M10B pfet_01v8     1     0.15 1 1
    MHA  pfet_01v8     48    0.15 1 4
    MHB  pfet_01v8     48    0.15 1 4
    M4A  nfet_01v8     10    0.5  2 1
    M4B  nfet_01v8     10    0.5  2 1
    M5A  nfet_01v8     20    2    1 2
    M5B  nfet_01v8     20    2    1 2
    M6A  nfet_01v8     22.8  0.3  4 1
    M6B  nfet_01v8     22.8  0.3  4 1
    M8A  nfet_01v8     1     0.15 1 1
    M8B  nfet_01v8     1     0.15 1 1
    M0   nfet_01v8     47.6  2    2 2
    M9   nfet_01v8     1     0.15 1 1
    CM1  nfet_01v8_lvt 2.5   1    1 2
    CM2  nfet_01v8_lvt 2.5   1    1 2
    CM3  nfet_01v8     63.2  2    4 2
    CM4  pfet_01v8_lvt 4     1    1 2
    CM5  pfet_01v8_lvt 4     1    1 2
    CM6  pfet_01v8_lvt 8     1    1 2
    CM7  nfet_01v8     12.8  2    1 2
    CM8  nfet_01v8     4     0.5  1 1
}

# passives: resistor W, L and series segments, capacitor unit W, L and array
set passives {
    RZA res_high_po_1p41 1.41 3.1 1
    RZB res_high_po_1p41 1.41 3.1 1
    RS1 res_high_po_0p35 0.35 50  2
    RS2 res_high_po_0p35 0.35 50  2
    CCA cap_mim_m3_1     18   18   {2 2}
    CCB cap_mim_m3_1     18   18   {2 2}
    CS1 cap_mim_m3_1     10   10   {1 1}
    CS2 cap_mim_m3_1     10   10   {1 1}
}

# drain, gate, source
set nets {
    M1A {fp inp tail}   M1B {fn inn tail}
    M2A {fp vbp vdd}    M2B {fn vbp vdd}
    M7A {outp vbp hp}   M7B {outn vbp hn}
    M3A {gp vcp fp}     M3B {gn vcp fn}
    M10A {fp pd_b vdd}  M10B {fn pd_b vdd}
    MHA {hp clamp vdd}  MHB {hn clamp vdd}
    M4A {gp vcn sp}     M4B {gn vcn sn}
    M5A {sp cmi vss}    M5B {sn cmi vss}
    M6A {outp gp vss}   M6B {outn gn vss}
    M8A {gp clamp vss}  M8B {gn clamp vss}
    M0  {tail vbn vss}  M9  {cmi pd vss}
    CM1 {xa vs ctail}   CM2 {xb vcm ctail}
    CM3 {ctail vbcm vss}
    CM4 {xa xa vdd}     CM5 {xb xb vdd}
    CM6 {cmo xb vdd}    CM7 {nd cmo vss}
    CM8 {cmo vcn nd}
    DI  {vss vss vss}   DC  {vss vss vss}
}

# rows from left to right, mirror images of each other about x = 0; F is a substrate fence
set prow {MHA:4 M10A M3A M2A M2B M7A M7B CM6 CM4 CM5 CM4 CM5 CM6 M7A M7B M2A M2B M3B M10B MHB:4}
set nrow {M8A M6A M4A M9 M5A M5B M0 CM3 CM7 F DI M1A M1B F DC CM1 CM2
          CM2 CM1 DC F M1B M1A DI F CM7 CM3 M0 M5A M5B CM8 M4B M6B M8B}
set crow {CCA RZA RS1 CS1 CS2 RS2 RZB CCB}

# stubs that leave a row the other way: into the lower channel, or through both
set lower {CM1:g CM2:g}
set through {M6A:d M6A:g M6B:d M6B:g}

# channel tracks from the top; a pair puts its first net on metal2 and its second on metal4
set upper_tracks {vbp {hp hn} vcp pd_b clamp {fp fn} {gp gn} {outp outn} {xa xb} cmo
                  {inp inn} tail {sp sn} vcn cmi vbn vbcm ctail nd pd}
set lower_tracks {{vs vcm} {gp gn} {outp outn} {zp zn}}

set ports {inp inn outp outn vcm cmo cmi pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss}

set pitch 0.8
set gap 0.6

# output folder, emptied so that no stale cell is read back
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

drc off
snap internal
load ota
tech unlock *

# geometry helpers, in um on the 5 nm grid
proc u {v} {return [expr {int(round($v * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bounds {inst} {
    select cell $inst
    set b {}
    foreach v [box values] {lappend b [expr {$v / 200.0}]}
    return $b
}

proc place {inst x y} {
    select cell $inst
    move to [u $x] [u $y]
    select clear
}

# each new gencell starts at a free spot, because magic refuses a copy on a copy
set spot 0
proc gencell {device inst args} {
    global spot
    incr spot
    box values [u [expr {$spot * 100.0}]] [u -2000] [u [expr {$spot * 100.0}]] [u -2000]
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    select clear
}

# bounding box of some layers of a cell, relative to its lower left corner
proc extent {inst layers} {
    set b [bounds $inst]
    box values {*}[lmap v $b {u $v}]
    select clear
    select area $layers
    set e [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return [list [expr {[lindex $e 0] - [lindex $b 0]}] [expr {[lindex $e 1] - [lindex $b 1]}] \
                 [expr {[lindex $e 2] - [lindex $b 0]}] [expr {[lindex $e 3] - [lindex $b 1]}]]
}

# via stacks; a stub is a metal3 column 0.4 wide
proc via1 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}
proc via2 {x y} {square via2 $x $y 0.28}
proc via3 {x y} {square via3 $x $y 0.32}

proc up_to_m3 {layer x y dir} {
    # metal1 or metal4 at (x, y) to metal3, the stack stepping away in dir (1 up, -1 down)
    if {$layer eq "m4"} {
        via3 $x $y
        square m4 $x $y 0.4
        return $y
    }
    set y2 [expr {$y + 0.4 * $dir}]
    if {$layer eq "m1"} {
        via1 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2 * $dir}] [expr {$x + 0.2}] [expr {$y2 + 0.2 * $dir}]
    }
    via2 $x $y2
    return $y2
}

set stubs {}
proc stub {x y1 y2 net} {
    global stubs
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    lappend stubs [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# device table
foreach {name model w l nf pieces} $sizes {
    set dev($name) [list $model [expr {$w / $nf / $pieces}] $l $nf $pieces]
}
lassign $dev(M1A) model finger l
set dev(DI) [list $model $finger $l 2 2]
lassign $dev(CM1) model finger l
set dev(DC) [list $model $finger $l 1 2]
foreach name [array names dev] {set used($name) 0}

# one slot of a row: gencells side by side, and the stubs that its terminals need
proc build_slot {item side} {
    global dev nets used gap lower through
    set count 1
    if {[string match *:* $item]} {lassign [split $item :] item count}
    set slot [dict create name $item side $side count $count]
    if {$item eq "F"} {
        dict set slot width 1.0
        return $slot
    }
    lassign $dev($item) model w l nf pieces
    set insts {}
    set x 0
    for {set i 0} {$i < $count} {incr i} {
        set inst [string tolower $item]_[incr used($item)]
        if {$side eq "n"} {set pads {topc 1 botc 0}} else {set pads {topc 0 botc 1}}
        gencell $model $inst w $w l $l nf $nf guard 0 {*}$pads
        lassign [bounds $inst] x1 y1 x2 y2
        if {$i == 0} {
            dict set slot diff [extent $inst [expr {$side eq "n" ? "ndiff" : "pdiff"}]]
            dict set slot contact [extent $inst polycont]
        }
        lappend insts $inst
        set width [expr {$x2 - $x1}]
        set x [expr {$x + $width + ($i < $count - 1 ? 0.5 : 0)}]
    }
    if {$used($item) > $pieces} {error "$item: more gencells placed than the size table gives"}
    set terms {}
    lassign [dict get $nets $item] d g s
    foreach term {g d s} net [list $g $d $s] {
        if {$net in {vdd vss}} continue
        if {$term eq "d" && $d eq $g} continue
        set way [expr {"$item:$term" in $lower ? "lower" : ("$item:$term" in $through ? "both" : "upper")}]
        lappend terms [list $term $net $way]
    }
    set need [expr {1.6 * [llength $terms] + 0.6}]
    dict set slot insts $insts
    dict set slot devwidth $x
    dict set slot width [expr {max($x, $need)}]
    dict set slot terms $terms
    return $slot
}

# place a row symmetrically: the slots are left to right and mirror pairs get equal widths
proc place_row {items side} {
    global gap
    set slots {}
    foreach item $items {lappend slots [build_slot $item $side]}
    set n [llength $slots]
    for {set i 0} {$i < $n / 2} {incr i} {
        set j [expr {$n - 1 - $i}]
        set width [expr {max([dict get [lindex $slots $i] width], [dict get [lindex $slots $j] width])}]
        lset slots $i [dict replace [lindex $slots $i] width $width]
        lset slots $j [dict replace [lindex $slots $j] width $width]
    }
    set total [expr {($n - 1) * $gap}]
    foreach slot $slots {set total [expr {$total + [dict get $slot width]}]}
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach slot $slots {
        set width [dict get $slot width]
        dict set slot xl $x
        dict set slot xr [expr {$x + $width}]
        lappend placed $slot
        set x [expr {$x + $width + $gap}]
    }
    return $placed
}

# strips and fingers of a placed slot: device left edge x0, diffusion from db to dt
proc slot_geometry {slotvar} {
    upvar $slotvar slot
    global dev
    lassign $dev([dict get $slot name]) model w l nf
    set pitch [expr {$l + 0.29}]
    set sources {}
    set drains {}
    set fingers {}
    set x [dict get $slot x0]
    set diff [dict get $slot diff]
    foreach inst [dict get $slot insts] {
        lassign [bounds $inst] x1 y1 x2 y2
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x1 + [lindex $diff 0] + 0.145 + $k * $pitch}]
            if {$k % 2 == 0} {lappend sources $sx} else {lappend drains $sx}
            if {$k < $nf} {lappend fingers [expr {$sx + $pitch / 2.0}]}
        }
    }
    dict set slot sources $sources
    dict set slot drains $drains
    dict set slot fingers $fingers
}

# rows of transistors
set pslots [place_row $prow p]
set nslots [place_row $nrow n]

# vertical plan: p diffusion bottoms at 0, n diffusion tops below the upper channel
set pmax 0
foreach slot $pslots {
    if {[dict get $slot name] eq "F"} continue
    set pmax [expr {max($pmax, [lindex $dev([dict get $slot name]) 1])}]
}
set nmax 0
foreach slot $nslots {
    if {[dict get $slot name] eq "F"} continue
    set nmax [expr {max($nmax, [lindex $dev([dict get $slot name]) 1])}]
}
set pring_top [expr {$pmax + 1.2}]
set pring_bot -2.4
set upper_top [expr {$pring_bot - 1.2}]
set upper_bot [expr {$upper_top - $pitch * ([llength $upper_tracks] - 1)}]
set nring_top [expr {$upper_bot - 1.2}]
set ndt [expr {$nring_top - 2.4}]
set nring_bot [expr {$ndt - $nmax - 1.2}]
set lower_top [expr {$nring_bot - 1.6}]
set lower_bot [expr {$lower_top - $pitch * ([llength $lower_tracks] - 1)}]
set crow_top [expr {$lower_bot - 1.4}]

foreach {rowvar dy} [list pslots 0 nslots $ndt] {
    set new {}
    foreach slot [set $rowvar] {
        if {[dict get $slot name] ne "F"} {
            set w [lindex $dev([dict get $slot name]) 1]
            set x [expr {([dict get $slot xl] + [dict get $slot xr] - [dict get $slot devwidth]) / 2.0}]
            dict set slot x0 $x
            foreach inst [dict get $slot insts] {
                lassign [bounds $inst] x1 y1 x2 y2
                lassign [dict get $slot diff] ex1 ey1 ex2 ey2
                lassign [dict get $slot contact] cx1 cy1 cx2 cy2
                if {[dict get $slot side] eq "p"} {
                    place $inst $x [expr {-$ey1}]
                    dict set slot db 0.0
                    dict set slot dt $w
                    dict set slot pad [expr {($cy1 + $cy2) / 2.0 - $ey1}]
                } else {
                    place $inst $x [expr {$dy - $ey2}]
                    dict set slot dt $dy
                    dict set slot db [expr {$dy - $w}]
                    dict set slot pad [expr {$dy + ($cy1 + $cy2) / 2.0 - $ey2}]
                }
                set x [expr {$x + ($x2 - $x1) + 0.5}]
            }
            slot_geometry slot
        }
        lappend new $slot
    }
    set $rowvar $new
}

# mirror partner of each slot, for the column choice
proc pair_columns {slots parity} {
    set n [llength $slots]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set slot [lindex $slots $i]
        set cols {}
        if {[dict get $slot name] ne "F"} {
            set terms [dict get $slot terms]
            set mirror [expr {$n - 1 - $i}]
            if {$i >= $n / 2 && [llength [dict get [lindex $result $mirror] terms]] == [llength $terms]} {
                set partner [dict get [lindex $result $mirror] cols]
                foreach c $partner {lappend cols [expr {-$c}]}
                set cols [lreverse $cols]
                # the partner's terminal order is mirrored too
                set terms [lreverse $terms]
                dict set slot terms $terms
            } else {
                set lo [expr {[dict get $slot xl] + 0.3}]
                set hi [expr {[dict get $slot xr] - 0.3}]
                set k [expr {int(ceil(($lo - $parity) / 1.6))}]
                set grid {}
                while {1.6 * $k + $parity <= $hi} {
                    lappend grid [expr {1.6 * $k + $parity}]
                    incr k
                }
                set m [llength $terms]
                if {[llength $grid] < $m} {error "[dict get $slot name]: no room for $m stubs"}
                for {set j 0} {$j < $m} {incr j} {
                    lappend cols [lindex $grid [expr {int(($j + 0.5) * [llength $grid] / $m)}]]
                }
            }
        }
        dict set slot cols $cols
        lappend result $slot
    }
    return $result
}
set pslots [pair_columns $pslots 0.0]
set nslots [pair_columns $nslots 0.8]

# track heights
set i 0
foreach entry $upper_tracks {
    foreach net $entry {set track(upper,$net) [expr {$upper_top - $i * $pitch}]}
    incr i
}
set i 0
foreach entry $lower_tracks {
    foreach net $entry {set track(lower,$net) [expr {$lower_top - $i * $pitch}]}
    incr i
}
proc track_y {channel net} {
    global track
    if {![info exists track($channel,$net)]} {error "no $channel track for $net"}
    return $track($channel,$net)
}

set taps {}
proc tap {channel net x} {
    global taps
    lappend taps [list $channel $net $x]
}

# bars, strips and stubs of one transistor slot
proc wire_slot {slot vdd_y vss_y} {
    global dev
    set name [dict get $slot name]
    if {$name eq "F"} return
    lassign $dev($name) model w l nf
    set side [dict get $slot side]
    set dt [dict get $slot dt]
    set db [dict get $slot db]
    set sources [dict get $slot sources]
    set drains [dict get $slot drains]
    set fingers [dict get $slot fingers]
    lassign [dict get [dict create {*}$::nets] $name] dnet gnet snet

    # bar heights: drain nearer the channel
    if {$side eq "n"} {
        set dir 1
        set pad [dict get $slot pad]
        if {$w >= 1.7} {set ybar(d) [expr {$dt - 0.5}]; set ybar(s) [expr {$dt - 1.2}]} \
        else {set ybar(d) [expr {$dt - 0.3}]; set ybar(s) [expr {$db + 0.3}]}
        set rail $vss_y
        set near $dt
        set far $db
    } else {
        set dir -1
        set pad [dict get $slot pad]
        if {$w >= 1.7} {set ybar(d) [expr {$db + 0.5}]; set ybar(s) [expr {$db + 1.2}]} \
        else {set ybar(d) [expr {$db + 0.3}]; set ybar(s) [expr {$dt - 0.3}]}
        set rail $vdd_y
        set near $db
        set far $dt
    }

    # gate bar over the poly contacts
    set gl [expr {[lindex $fingers 0] - 0.1}]
    set gr [expr {[lindex $fingers end] + 0.1}]

    # rail sources and dummies run their strips into the ring
    if {$snet in {vdd vss}} {
        set tied $sources
        if {$dnet eq $snet} {set tied [concat $sources $drains]}
        foreach sx $tied {
            rect m1 [expr {$sx - 0.115}] [expr {$far + 0.1 * $dir}] [expr {$sx + 0.115}] $rail
        }
    }
    if {$gnet eq $snet} {
        set sx [lindex $sources 0]
        rect m1 [expr {$sx - 0.115}] [expr {$near - 0.1 * $dir}] [expr {$sx + 0.115}] [expr {$pad + 0.115 * $dir}]
        set gl [expr {min($gl, $sx - 0.115)}]
    }
    if {$dnet eq $gnet && $dnet ni {vdd vss}} {
        foreach sx $drains {
            rect m1 [expr {$sx - 0.115}] [expr {$near - 0.1 * $dir}] [expr {$sx + 0.115}] [expr {$pad + 0.115 * $dir}]
            set gr [expr {max($gr, $sx + 0.115)}]
        }
    }

    foreach term [dict get $slot terms] x [dict get $slot cols] {
        lassign $term t net way
        if {$t eq "g"} {
            set gl [expr {min($gl, $x - 0.2)}]
            set gr [expr {max($gr, $x + 0.2)}]
            rect m1 [expr {$x - 0.2}] [expr {$pad - 0.115 * $dir}] [expr {$x + 0.2}] [expr {$pad + 0.6 * $dir}]
            set y0 [up_to_m3 m1 $x [expr {$pad + 0.4 * $dir}] $dir]
        } else {
            set xs [expr {$t eq "d" ? $drains : $sources}]
            set y0 $ybar($t)
            set lo [expr {min([lindex $xs 0], $x) - 0.2}]
            set hi [expr {max([lindex $xs end], $x) + 0.2}]
            rect m2 $lo [expr {$y0 - 0.2}] $hi [expr {$y0 + 0.2}]
            foreach sx $xs {via1 $sx $y0}
            via2 $x $y0
        }
        # upper channel lies above the n row and below the p row
        set ends {}
        if {$side eq "p"} {
            lappend ends [list upper [track_y upper $net]]
        } else {
            if {$way in {upper both}} {lappend ends [list upper [track_y upper $net]]}
            if {$way in {lower both}} {lappend ends [list lower [track_y lower $net]]}
        }
        set ys [list $y0]
        foreach end $ends {
            lassign $end channel ty
            lappend ys $ty
            tap $channel $net $x
        }
        stub $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net
    }
    rect m1 $gl [expr {$pad - 0.115}] $gr [expr {$pad + 0.115}]
}

set vdd_y $pring_top
set vss_y $nring_bot
foreach slot [concat $pslots $nslots] {wire_slot $slot $vdd_y $vss_y}

# row extents
set xmin 1e9
set xmax -1e9
foreach slot [concat $pslots $nslots] {
    set xmin [expr {min($xmin, [dict get $slot xl])}]
    set xmax [expr {max($xmax, [dict get $slot xr])}]
}
set ring_l [expr {$xmin - 1.2}]
set ring_r [expr {$xmax + 1.2}]

# nwell with its tap ring, and the substrate ring with fences between the pairs
box values [u $ring_l] [u $pring_bot] [u $ring_r] [u $pring_top]
sky130::nwell_draw
box values [u $ring_l] [u $nring_bot] [u $ring_r] [u $nring_top]
sky130::subconn_guard_draw
foreach slot $nslots {
    if {[dict get $slot name] ne "F"} continue
    set x [expr {([dict get $slot xl] + [dict get $slot xr]) / 2.0}]
    box values [u [expr {$x - 0.085}]] [u $nring_bot] [u [expr {$x + 0.085}]] [u $nring_top]
    sky130::subconn_draw
}

# supply rails over the ring edges
foreach y [list $vdd_y $vss_y] {
    box values [u [expr {$ring_l + 0.4}]] [u [expr {$y - 0.085}]] [u [expr {$ring_r - 0.4}]] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {$ring_l + 0.4}] [expr {$y - 0.2}] [expr {$ring_r - 0.4}] [expr {$y + 0.2}]
    rect via1 [expr {$ring_l + 0.5}] [expr {$y - 0.13}] [expr {$ring_r - 0.5}] [expr {$y + 0.13}]
    rect m2 [expr {$ring_l + 0.4}] [expr {$y - 0.5}] [expr {$ring_r - 0.4}] [expr {$y + 0.5}]
}

# passives below the lower channel, the right half mirrored about x = 0
set terminals {
    RZA {gp zp}  RS1 {outp vs}  CS1 {vs outp}  CCA {zp outp}
    RZB {gn zn}  RS2 {outn vs}  CS2 {vs outn}  CCB {zn outn}
}
set cinfo [dict create]
foreach {name model w l shape} $passives {dict set cinfo $name [list $model $w $l $shape]}

# a terminal at (x, y) on metal1 or metal4 brought up into the lower channel
proc rise {net layer x y} {
    set y0 [up_to_m3 $layer $x $y 1]
    tap lower $net $x
    stub $x $y0 [track_y lower $net] $net
}

proc passive {name xl flip} {
    global cinfo crow_top terminals
    lassign [dict get $cinfo $name] model w l shape
    lassign [dict get $terminals $name] first second
    set inst [string tolower $name]
    set s [expr {$flip ? -1 : 1}]
    if {[string match cap* $model]} {
        lassign $shape nx ny
        gencell $model $inst w $w l $l nx $nx ny $ny
        lassign [bounds $inst] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        if {$flip} {set xl [expr {$xl - $width}]}
        place $inst $xl [expr {$crow_top - 2.5 - ($y2 - $y1)}]
        if {$flip} {select cell $inst; sideways; select clear}
        lassign [bounds $inst] x1 y1 x2 y2
        # metal3 plates are w + 1.86 wide, with the top plate strip over the
        # capacitor's centre and the bottom plate strip at the plate's far edge
        set plate_top [expr {$nx * $ny > 1 ? $y2 - 0.6 : $y2}]
        set plate [expr {$w + 1.86}]
        set space [expr {$nx > 1 ? ($width - $nx * $plate) / ($nx - 1) : 0}]
        set y [expr {$plate_top + 1.5}]
        for {set k 0} {$k < $nx} {incr k} {
            set left [expr {$k * ($plate + $space)}]
            set tx [expr {$left + 0.2 + $w / 2.0}]
            set bx [expr {$left + $plate - 0.26}]
            if {$flip} {set tx [expr {$x2 - $tx}]; set bx [expr {$x2 - $bx}]} \
            else {set tx [expr {$x1 + $tx}]; set bx [expr {$x1 + $bx}]}
            rect m4 [expr {$tx - 0.26}] [expr {$plate_top - 1.0}] [expr {$tx + 0.26}] [expr {$y + 0.2}]
            rect m4 [expr {$bx - 0.24}] [expr {$plate_top - 1.0}] [expr {$bx + 0.24}] [expr {$y + 0.2}]
            rise $first m4 $tx $y
            rise $second m4 $bx $y
        }
        return [expr {$flip ? $x1 : $x2}]
    }
    # resistor segments in series, joined at the bottom
    set segments $shape
    set x [expr {$xl + $s * 0.8}]
    set xs {}
    for {set k 1} {$k <= $segments} {incr k} {
        gencell $model ${inst}_$k w $w l [expr {$l / $segments}] guard 0
        lassign [bounds ${inst}_$k] x1 y1 x2 y2
        set half [expr {($x2 - $x1) / 2.0}]
        set xc [expr {$x + $s * max($half, 0.3)}]
        place ${inst}_$k [expr {$xc - $half}] [expr {$crow_top - 2.0 - ($y2 - $y1)}]
        lassign [bounds ${inst}_$k] x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        set pad [expr {$l / $segments / 2.0 + 1.0}]
        lappend xs $xc
        set x [expr {$xc + $s * (max($half, 0.3) + 1.2)}]
    }
    set top [expr {$yc + $pad}]
    set bottom [expr {$yc - $pad}]
    if {$segments == 1} {
        set xc [lindex $xs 0]
        rise $first m1 $xc $top
        set jog [expr {$xc + $s * 1.0}]
        via1 $xc $bottom
        rect m2 [expr {min($xc, $jog) - 0.2}] [expr {$bottom - 0.2}] [expr {max($xc, $jog) + 0.2}] [expr {$bottom + 0.2}]
        via2 $jog $bottom
        tap lower $second $jog
        stub $jog $bottom [track_y lower $second] $second
        return [expr {$jog + $s * 0.6}]
    }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    rect m1 [expr {$lo - 0.15}] [expr {$bottom - 0.15}] [expr {$hi + 0.15}] [expr {$bottom + 0.15}]
    rise $first m1 [lindex $xs 0] $top
    rise $second m1 [lindex $xs end] $top
    return [expr {[lindex $xs end] + $s * 0.6}]
}

set x $xmin
foreach name [lrange $crow 0 [expr {[llength $crow] / 2 - 1}]] {
    set x [expr {[passive $name $x 0] + 2.0}]
}
set x [expr {-$xmin}]
foreach name [lreverse [lrange $crow [expr {[llength $crow] / 2}] end]] {
    set x [expr {[passive $name $x 1] - 2.0}]
}

# labels on the tracks
set upper_span {}
proc draw_tracks {channel entries} {
    global taps track ports
    set xs [dict create]
    foreach t $taps {
        lassign $t ch net x
        if {$ch eq $channel} {dict lappend xs $net $x}
    }
    foreach entry $entries {
        set first [lindex $entry 0]
        set all {}
        foreach net $entry {
            if {![dict exists $xs $net]} {error "$channel track $net has no stub"}
        }
        if {[llength $entry] == 2} {
            set second [lindex $entry 1]
            foreach x [dict get $xs $first] {lappend all $x}
            foreach x [dict get $xs $second] {lappend all [expr {-$x}]}
            set lo [expr {[tcl::mathfunc::min {*}$all] - 0.3}]
            set hi [expr {[tcl::mathfunc::max {*}$all] + 0.3}]
            set spans [list $first m2 $lo $hi $second m4 [expr {-$hi}] [expr {-$lo}]]
        } else {
            set all [dict get $xs $first]
            set spans [list $first m2 [expr {[tcl::mathfunc::min {*}$all] - 0.3}] [expr {[tcl::mathfunc::max {*}$all] + 0.3}]]
        }
        foreach {net layer lo hi} $spans {
            set y $track($channel,$net)
            rect $layer $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
            foreach x [dict get $xs $net] {
                if {$layer eq "m2"} {via2 $x $y} else {via3 $x $y}
            }
            if {$net in $ports && ![info exists ::labelled($net)]} {
                set ::labelled($net) 1
                box values [u [expr {$lo + 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$lo + 0.3}]] [u [expr {$y + 0.1}]]
                label $net c $layer
            }
        }
    }
}
draw_tracks upper $upper_tracks
draw_tracks lower $lower_tracks

foreach net {vdd vss} y [list $vdd_y $vss_y] {
    box values [u [expr {$ring_l + 1.0}]] [u [expr {$y - 0.1}]] [u [expr {$ring_l + 1.2}]] [u [expr {$y + 0.1}]]
    label $net c m2
    set labelled($net) 1
}

# stubs of different nets must not touch
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa a1 a2 na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb b1 b2 nb
        if {$na eq $nb} continue
        if {abs($xa - $xb) < 0.7 && $a1 < $b2 + 0.7 && $b1 < $a2 + 0.7} {
            puts "stub clash: $na at $xa ($a1 to $a2) and $nb at $xb ($b1 to $b2)"
        }
    }
}

select top cell
save ota
writeall force
gds write ota.gds
quit -noprompt
