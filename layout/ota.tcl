# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# writes build/layout/ota/ota.mag and build/layout/ota.gds

# transistors: total W and L in um, fingers per unit, units
set sizes {
    M1A  nfet_01v8_lvt 166.4 0.8  8 2
    M1B  nfet_01v8_lvt 166.4 0.8  8 2
    M2A  pfet_01v8     214.8 3    6 2
    M2B  pfet_01v8     214.8 3    6 2
    M7A  pfet_01v8     291.2 2    8 2
    M7B  pfet_01v8     291.2 2    8 2
    M3A  pfet_01v8_lvt 20    0.5  1 2
    M3B  pfet_01v8_lvt 20    0.5  1 2
    MDA1 nfet_01v8_lvt 4     0.15 1 1
    MDA2 nfet_01v8_lvt 4     0.15 1 1
    MDB1 nfet_01v8_lvt 4     0.15 1 1
    MDB2 nfet_01v8_lvt 4     0.15 1 1
    M4A  nfet_01v8     10    0.5  1 2
    M4B  nfet_01v8     10    0.5  1 2
    M5A  nfet_01v8     20    2    1 2
    M5B  nfet_01v8     20    2    1 2
    M6A  nfet_01v8     22.8  0.3  2 2
    M6B  nfet_01v8     22.8  0.3  2 2
    M8A  nfet_01v8     1     0.15 1 1
    M8B  nfet_01v8     1     0.15 1 1
    M0   nfet_01v8     47.6  2    2 2
    M9   nfet_01v8     1     0.15 1 1
    CM1  nfet_01v8_lvt 96    1.5  4 2
    CM2  nfet_01v8_lvt 96    1.5  4 2
    CM3  nfet_01v8     126.4 2    4 2
    CM4  pfet_01v8_lvt 32    1.5  1 2
    CM5  pfet_01v8_lvt 32    1.5  1 2
    CM6  pfet_01v8_lvt 32    1.5  1 2
    CM7  nfet_01v8     13.7  2    1 2
    CM8  nfet_01v8     4     0.5  1 1
    CM9  nfet_01v8_lvt 8     0.15 1 2
}

# dummies: one finger of the unit that they flank, every terminal on the well's supply
set dummies {D1 M1A D2 M2A D7 M7A D3 M3A D4 M4A D5 M5A D6 M6A DC CM1 DK CM4}

# passive units: resistor W, L and series segments; capacitor W and L
set passives {
    RZA_1 res_high_po_1p41 1.41 3.1 1
    RZB_1 res_high_po_1p41 1.41 3.1 1
    RS1_1 res_high_po_0p35 0.35 200 10
    RS1_2 res_high_po_0p35 0.35 200 10
    RS2_1 res_high_po_0p35 0.35 200 10
    RS2_2 res_high_po_0p35 0.35 200 10
    CCA_1 cap_mim_m3_1     18   18   {1 1}
    CCA_2 cap_mim_m3_1     18   18   {1 1}
    CCA_3 cap_mim_m3_1     18   18   {1 1}
    CCA_4 cap_mim_m3_1     18   18   {1 1}
    CCB_1 cap_mim_m3_1     18   18   {1 1}
    CCB_2 cap_mim_m3_1     18   18   {1 1}
    CCB_3 cap_mim_m3_1     18   18   {1 1}
    CCB_4 cap_mim_m3_1     18   18   {1 1}
    CS1_1 cap_mim_m3_1     12   12   {1 1}
    CS2_1 cap_mim_m3_1     12   12   {1 1}
    CS3_1 cap_mim_m3_1     24   24   {1 1}
}

# transistor drain, gate and source; resistor ends; capacitor top and bottom plate
set nets {
    M1A {fp inp tail}   M1B {fn inn tail}
    M2A {fp vbp vdd}    M2B {fn vbp vdd}
    M7A {outp vbp vdd}  M7B {outn vbp vdd}
    M3A {gp vcp fp}     M3B {gn vcp fn}
    MDA1 {outp clamp da} MDB1 {outn clamp db}
    MDA2 {da pd_b gp}   MDB2 {db pd_b gn}
    M4A {gp vcn sp}     M4B {gn vcn sn}
    M5A {sp cmi vss}    M5B {sn cmi vss}
    M6A {outp gp vss}   M6B {outn gn vss}
    M8A {gp pd vss}     M8B {gn pd vss}
    M0  {tail vbn vss}  M9  {cmi pd vss}
    CM1 {xa vs ctail}   CM2 {xb vcm ctail}
    CM3 {ctail vbcm vss}
    CM4 {xa xa vdd}     CM5 {xb xb vdd}
    CM6 {cmo xb vdd}    CM7 {nd cmo vss}
    CM8 {cmo vcn nd}    CM9 {vs clamp vcm}
    RZA_1 {gp zp}       RZB_1 {gn zn}
    RS1_1 {outp rsa}    RS1_2 {rsa vs}
    RS2_1 {outn rsb}    RS2_2 {rsb vs}
    CCA_1 {zp outp}     CCA_2 {zp outp}     CCA_3 {zp outp}     CCA_4 {zp outp}
    CCB_1 {zn outn}     CCB_2 {zn outn}     CCB_3 {zn outn}     CCB_4 {zn outn}
    CS1_1 {vs outp}     CS2_1 {vs outn}
    CS3_1 {vs vss}
}

# rows from the left end to the axis; the right half is the mirror image, with the names of
# single devices of side A swapped for those of side B, so every matched group is centred on x = 0
set swap {MDA1 MDB1 MDA2 MDB2 M8A M8B M9 CM8 RZA_1 RZB_1 CS1_1 CS2_1
          RS1_1 RS1_2 RS2_1 RS2_2 CCA_1 CCA_3 CCA_2 CCA_4 CCB_1 CCB_3 CCB_2 CCB_4}

# slot centre and width, and the stub column of each terminal. Stubs sit on a 1.6 um grid,
# the p row's on even multiples of 0.8 um and the n row's on odd ones, so that neighbours
# from the two rows interleave. The B unit of a pair takes its stubs in mirrored order, so
# both halves see like neighbours, and CM4 carries a matching stub on its drain.
set prow {
    D7   -129.51  2.94 {}
    M7A  -117.955 18.97 {g -121.6 d -112.0}
    M7B  -98.385  18.97 {d -102.4 g -92.8}
    D7   -86.83   2.94 {}
    D3   -84.04   1.44 {}
    M3A  -80.02   5.4  {g -81.6 d -80.0 s -78.4}
    M3B  -74.02   5.4  {s -75.2 d -73.6 g -72.0}
    D3   -70.0    1.44 {}
    D2   -66.71   3.94 {}
    M2A  -53.945  20.39 {g -57.6 d -48.0}
    M2B  -32.955  20.39 {d -36.8 g -27.2}
    D2   -20.19   3.94 {}
    DK   -16.4    2.44 {}
    CM4  -12.68   3.8  {g -12.8 d -11.2}
    CM5  -8.96    2.44 {g -9.6}
    CM6  -5.24    3.8  {g -6.4 d -4.8}
    DK   -1.52    2.44 {}
}
set nrow {
    MDA1 -130.64  5.4  {g -132.0 d -130.4 s -128.8}
    MDA2 -124.64  5.4  {g -125.6 d -124.0 s -122.4}
    M8A  -119.44  3.8  {g -120.8 d -119.2}
    D6   -116.5   0.88 {}
    M6A  -113.56  3.8  {g -114.4 d -112.8}
    M6B  -109.16  3.8  {d -109.6 g -108.0}
    D6   -106.22  0.88 {}
    D4   -104.64  1.08 {}
    M4A  -100.8   5.4  {g -101.6 d -100.0 s -98.4}
    M4B  -94.8    5.4  {s -96.8 d -95.2 g -93.6}
    D4   -90.96   1.08 {}
    D5   -88.53   2.58 {}
    M5A  -84.74   3.8  {g -85.6 d -84.0}
    M5B  -80.34   3.8  {d -80.8 g -79.2}
    D5   -76.55   2.58 {}
    M0   -72.225  4.87 {g -72.8 d -71.2}
    M9   -66.49   5.4  {g -68.0 d -64.8}
    CM7  -61.29   3.8  {g -61.6 d -60.0}
    CM3  -54.065  9.45 {g -56.8 d -52.0}
    D1   -48.05   1.38 {}
    M1A  -42.255  9.01 {g -45.6 d -42.4 s -39.2}
    M1B  -32.645  9.01 {s -36.0 d -32.8 g -29.6}
    D1   -26.85   1.38 {}
    CM9  -23.66   3.8  {g -24.8 d -22.4 s -23.2}
    DC   -20.12   2.08 {}
    CM1  -14.755  7.45 {g -16.8 d -13.6 s -12.0}
    CM2  -6.705   7.45 {g -8.8 d -5.6 s -4.0}
    DC   -1.34    2.08 {}
}

# CM8, the mirror of M9, has a terminal more
set own {CM8 {g 64.8 d 66.4 s 68.0}}

# passives by left edge, outwards from the centre one
set crow {RZA_1 -140.225 CS1_1 -135.52 RS1_1 -120.06 RS2_1 -109.415
          CCA_1 -98.77 CCB_1 -77.31 CCB_2 -55.85 CCA_2 -34.39}
set centre CS3_1

# matching stubs for the cmfb's xa and xb. xb carries the gates of CM2 (vcm) and CM6 (cmo,
# vdd), xa that of CM1 (vs): xa and xb run the channel's width between the vcm track and a
# vs track of a set half length, and a cmo line under xa and a metal2 plate of xa over the
# dummy beside each CM4 make up the rest
set reaches {xa 51.7 xb 51.7 vs 51.7}
set underlay {cmo xa 77}
set plate 4.5

# tracks from the top: the channel between the rows on metal2, and a tier of metal4 over
# each row. The halves of a pair lie side by side over the same span, or nest around
# another pair (fp gp gn fn), so that each half sees the mirror of what its mate sees;
# da and db, each on one side of the axis, share one track with mirrored spans.
# The n row's bias nets stay in the n tier: a stub that crossed the channel upwards would
# run beside a pair's stub from the p row on one side of the pair only.
set upper_tracks {vss fp gp gn fn vss vcm xa xb vs cmo vss}
set ptier_tracks {vbp vcp pd_b clamp vbcm pd}
set ntier_tracks {tail ctail nd vcn cmi vbn da/db vss inp sp sn inn vss outp outn vss zp zn vss rsa rsb vss vs}
set layers {upper m2 ptier m4 ntier m4}
# vs has a track in the channel, for the cmfb, and one at the bottom of the n tier, for the
# passives; CM1's gate stub joins the two
set through {CM1:g}
set pairs {outp outn gp gn fp fn sp sn xa xb inp inn zp zn rsa rsb}

set ports {inp inn outp outn vcm cmo cmi pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss}

# the signal pins leave at the bottom edge over the middle of the sense resistors, in the
# order outp, inp, inn, outn; metal3 may not pass between the capacitors (capm.11)
set pins {outp RS1_1 inp RS2_1}

set pitch 0.8

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout ota]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag ../ota.gds] {file delete $old}

drc off
units internal
snap internal
load ota
cellname delete (UNNAMED)

# geometry in um on the 5 nm grid
proc u {v} {return [expr {int(round($v * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bounds {inst} {
    select cell $inst
    return [lmap v [box values] {expr {$v / 200.0}}]
}

proc place {inst x y} {
    select cell $inst
    move to [u $x] [u $y]
    select clear
}

# each gencell is made at a free spot, because magic will not place a copy on a copy
set spot 0
proc gencell {device inst args} {
    set x [u [expr {[incr ::spot] * 100.0}]]
    box values $x [u -2000] $x [u -2000]
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    select clear
}

# extent of some layers of a cell, from its lower left corner
proc extent {inst layers} {
    lassign [bounds $inst] x0 y0 x1 y1
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    select area $layers
    lassign [lmap v [select bbox] {expr {$v / 200.0}}] ex0 ey0 ex1 ey1
    select clear
    return [list [expr {$ex0 - $x0}] [expr {$ey0 - $y0}] [expr {$ex1 - $x0}] [expr {$ey1 - $y0}]]
}

# vias with the metal1 enclosure that via.5a asks for
proc via1 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}
proc via2 {x y} {square via2 $x $y 0.28}
proc via3 {x y} {square via3 $x $y 0.32}

# from metal1 or metal4 at (x, y) to metal3, stepping by dir (1 up, -1 down); gives the metal3 height
proc up_to_m3 {layer x y dir} {
    if {$layer eq "m4"} {
        via3 $x $y
        square m4 $x $y 0.4
        return $y
    }
    via1 $x $y
    set y2 [expr {$y + 0.4 * $dir}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2 * $dir}] [expr {$x + 0.2}] [expr {$y2 + 0.2 * $dir}]
    via2 $x $y2
    return $y2
}


# the channel that holds a net's track, the devices' first choice first; vss goes to its band
set order {upper ntier ptier}
proc home {net} {
    if {$net eq "vss"} {return band}
    foreach channel $::order {
        foreach entry [set ::${channel}_tracks] {
            if {$net in [split $entry /]} {return $channel}
        }
    }
    error "$net has no track"
}

# a metal3 stub from y to a channel track, noted for the track and the clash check
set stubs {}
set taps {}
proc stub {x y net {channels {}}} {
    if {$channels eq ""} {set channels [home $net]}
    set ys [list $y]
    foreach channel $channels {
        lappend ys $::track($channel,$net)
        lappend ::taps [list $channel $net $x]
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    # a stub that ends beside its start still needs the metal3 minimum area
    if {$hi - $lo < 0.4} {
        set middle [expr {($lo + $hi) / 2.0}]
        set lo [expr {$middle - 0.2}]
        set hi [expr {$middle + 0.2}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
    lappend ::stubs [list $x $lo $hi $net]
}

# device table
foreach {name model w l nf units} $sizes {
    set dev($name) [list $model [expr {$w / $nf / $units}] $l $nf $units]
    set used($name) 0
}
foreach {name like} $dummies {
    lassign $dev($like) model finger l
    set dev($name) [list $model $finger $l 1 0]
    set supply [expr {[string match p* $model] ? "vdd" : "vss"}]
    dict set nets $name [list $supply $supply $supply]
}
set dummy 0
foreach {name model w l shape} $passives {set passive($name) [list $model $w $l $shape]}

foreach {a b} $swap {dict set swap $b $a}

# both halves of a row, the right one mirrored: name, centre, width, stubs, flip
proc halves {left} {
    set row {}
    foreach {name x width stubs} $left {lappend row [list $name $x $width $stubs 0]}
    foreach slot [lreverse $row] {
        lassign $slot name x width stubs
        if {[dict exists $::swap $name]} {set name [dict get $::swap $name]}
        if {[dict exists $::own $name]} {
            set stubs [dict get $::own $name]
        } else {
            set stubs [dict map {term col} $stubs {expr {-$col}}]
        }
        lappend row [list $name [expr {-$x}] $width $stubs 1]
    }
    return $row
}

# one slot: its gencell, the diffusion and contact extents, and its stubs
proc build_slot {item x width stubs flip side} {
    global dev nets used through
    lassign $dev($item) model w l nf units
    if {$units == 0} {
        set inst dummy_[incr ::dummy]
    } else {
        set inst [string tolower $item]_[incr used($item)]
        if {$used($item) > $units} {error "$item: more units placed than the size table gives"}
    }
    if {$side eq "n"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    gencell $model $inst w $w l $l nf $nf guard 0 {*}$contacts
    lassign [bounds $inst] x0 y0 x1 y1
    set diff [extent $inst [expr {$side eq "n" ? "ndiff" : "pdiff"}]]
    set contact [extent $inst polycont]
    lassign [dict get $nets $item] d g s
    set terms {}
    set cols {}
    foreach {term col} $stubs {
        set channels [home [set $term]]
        if {"$item:$term" in $through} {set channels {upper ntier}}
        lappend terms [list $term [set $term] $channels]
        lappend cols $col
    }
    return [dict create name $item side $side insts [list $inst] diff $diff contact $contact \
                terms $terms cols $cols devwidth [expr {$x1 - $x0}] flip $flip \
                xl [expr {$x - $width / 2.0}] xr [expr {$x + $width / 2.0}]]
}

set pslots [lmap slot [halves $prow] {build_slot {*}$slot p}]
set nslots [lmap slot [halves $nrow] {build_slot {*}$slot n}]

proc widest {slots} {
    set w 0
    foreach slot $slots {set w [expr {max($w, [lindex $::dev([dict get $slot name]) 1])}]}
    return $w
}

# vertical plan: p diffusion bottoms at 0, then the channel, the n row with its diffusion
# tops aligned, the vss band and the passives. The p tier starts above the drain and source
# bars, and the n tier runs down from the top of the n ring.
set pring_top [expr {[widest $pslots] + 1.2}]
set pring_bot -2.4
set upper_top [expr {$pring_bot - 1.2}]
set nring_top [expr {$upper_top - $pitch * ([llength $upper_tracks] - 1) - 1.2}]
set ndt [expr {$nring_top - 2.4}]
set nring_bot [expr {$ndt - [widest $nslots] - 1.2}]
set ptier_top [expr {2.4 + $pitch * ([llength $ptier_tracks] - 1)}]
set ntier_top [expr {$nring_top - 0.4}]
set crow_top [expr {$nring_bot - 2.2}]
if {$ntier_top - $pitch * ([llength $ntier_tracks] - 1) < $nring_bot + 1.2} {error "the n tier does not fit over the n row"}
if {$ptier_top > $pring_top - 1.0} {error "the p tier does not fit under the vdd band"}
set shields {}
foreach {channel entries} [list upper $upper_tracks ptier $ptier_tracks ntier $ntier_tracks] {
    set i 0
    foreach net $entries {
        set y [expr {[set ${channel}_top] - $i * $pitch}]
        if {$net eq "vss"} {lappend shields [list $channel $y]}
        foreach name [split $net /] {set track($channel,$name) $y}
        incr i
    }
}
set track(band,vss) [expr {$nring_bot - 1.0}]

# gencells into their slots; strips, fingers and the gate contact row from the extents
proc settle {slots} {
    global dev ndt
    set result {}
    foreach slot $slots {
        lassign $dev([dict get $slot name]) model w l nf
        lassign [dict get $slot diff] ex0 ey0 ex1 ey1
        lassign [dict get $slot contact] cx0 cy0 cx1 cy1
        if {[dict get $slot side] eq "p"} {
            set y [expr {-$ey0}]
            dict set slot db 0.0
            dict set slot dt $w
        } else {
            set y [expr {$ndt - $ey1}]
            dict set slot db [expr {$ndt - $w}]
            dict set slot dt $ndt
        }
        dict set slot pad [expr {$y + ($cy0 + $cy1) / 2.0}]
        set x [expr {([dict get $slot xl] + [dict get $slot xr] - [dict get $slot devwidth]) / 2.0}]
        set pitch [expr {$l + 0.29}]
        set sources {}
        set drains {}
        set fingers {}
        set inst [lindex [dict get $slot insts] 0]
        place $inst $x $y
        lassign [bounds $inst] x0 y0 x1 y1
        set flip [dict get $slot flip]
        if {$flip} {
            select cell $inst
            sideways
            select clear
            lassign [bounds $inst] u0 v0 u1 v1
            if {abs($u0 - $x0) > 0.001 || abs($v0 - $y0) > 0.001} {error "$inst moved in its flip"}
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + $ex0 + 0.145 + $k * $pitch}]
            if {$flip} {set sx [expr {$x0 + $x1 - $sx}]}
            if {$k % 2 == 0} {lappend sources $sx} else {lappend drains $sx}
            if {$k < $nf} {lappend fingers [expr {$flip ? $sx - $pitch / 2.0 : $sx + $pitch / 2.0}]}
        }
        dict set slot sources [lsort -real $sources]
        dict set slot drains [lsort -real $drains]
        dict set slot fingers [lsort -real $fingers]
        lappend result $slot
    }
    return $result
}
set pslots [settle $pslots]
set nslots [settle $nslots]

# one transistor slot: gate bar, drain and source bars, strips into the rails, stubs
proc wire_slot {slot} {
    global dev nets pring_top nring_bot
    lassign $dev([dict get $slot name]) model w l nf
    lassign [dict get $nets [dict get $slot name]] dnet gnet snet
    set dt [dict get $slot dt]
    set db [dict get $slot db]
    set pad [dict get $slot pad]
    set sources [dict get $slot sources]
    set drains [dict get $slot drains]
    set fingers [dict get $slot fingers]

    # bars inside the diffusion, the drain nearer the channel
    if {[dict get $slot side] eq "n"} {
        lassign [list 1 $nring_bot $dt $db] dir rail near far
    } else {
        lassign [list -1 $pring_top $db $dt] dir rail near far
    }
    if {$w >= 1.7} {
        set bar(d) [expr {$near - 0.5 * $dir}]
        set bar(s) [expr {$near - 1.2 * $dir}]
    } else {
        set bar(d) [expr {$near - 0.3 * $dir}]
        set bar(s) [expr {$far + 0.3 * $dir}]
    }

    set gl [expr {[lindex $fingers 0] - 0.1}]
    set gr [expr {[lindex $fingers end] + 0.1}]

    # supply sources, and every strip of a dummy, run into the ring
    if {$snet in {vdd vss}} {
        set tied $sources
        if {$dnet eq $snet} {lappend tied {*}$drains}
        foreach sx $tied {rect m1 [expr {$sx - 0.115}] [expr {$far + 0.1 * $dir}] [expr {$sx + 0.115}] $rail}
    }
    # a dummy's gate and a diode's drain meet the gate bar
    set tie {}
    if {$gnet eq $snet} {set tie [lindex $sources 0]}
    if {$dnet eq $gnet && $dnet ni {vdd vss}} {set tie $drains}
    foreach sx $tie {
        rect m1 [expr {$sx - 0.115}] [expr {$near - 0.1 * $dir}] [expr {$sx + 0.115}] [expr {$pad + 0.115 * $dir}]
        set gl [expr {min($gl, $sx - 0.115)}]
        set gr [expr {max($gr, $sx + 0.115)}]
    }

    foreach term [dict get $slot terms] x [dict get $slot cols] {
        lassign $term t net channels
        if {$t eq "g"} {
            set gl [expr {min($gl, $x - 0.2)}]
            set gr [expr {max($gr, $x + 0.2)}]
            rect m1 [expr {$x - 0.2}] [expr {$pad - 0.115 * $dir}] [expr {$x + 0.2}] [expr {$pad + 0.6 * $dir}]
            set y [up_to_m3 m1 $x [expr {$pad + 0.4 * $dir}] $dir]
        } else {
            set xs [expr {$t eq "d" ? $drains : $sources}]
            set y $bar($t)
            rect m2 [expr {min([lindex $xs 0], $x) - 0.2}] [expr {$y - 0.2}] \
                    [expr {max([lindex $xs end], $x) + 0.2}] [expr {$y + 0.2}]
            foreach sx $xs {via1 $sx $y}
            via2 $x $y
        }
        stub $x $y $net $channels
    }
    rect m1 $gl [expr {$pad - 0.115}] $gr [expr {$pad + 0.115}]
}
foreach slot [concat $pslots $nslots] {wire_slot $slot}

# each passive gencell is made on first use, so that the row can be sized before placing
proc passive_cell {name} {
    set inst [string tolower $name]
    if {![info exists ::made($name)]} {
        lassign $::passive($name) model w l shape
        if {[string match cap* $model]} {
            gencell $model $inst w $w l $l nx 1 ny 1
        } else {
            gencell $model $inst w $w l [expr {$l / $shape}] nx $shape guard 0
        }
        set ::made($name) 1
    }
    lassign [bounds $inst] x0 y0 x1 y1
    return [list $inst [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# a capacitor: its plate is w + 1.86 wide, the top plate strip over its middle
# and the bottom plate strip at the far edge; both rise on metal4 to where
# metal3 clears the capacitor by capm.11
proc capacitor {name xl flip top} {
    lassign $::passive($name) model w l shape
    lassign [dict get $::nets $name] top_net bottom_net
    lassign $shape nx ny
    lassign [passive_cell $name] inst width height
    place $inst [expr {$flip ? $xl - $width : $xl}] [expr {$top - $height}]
    if {$flip} {select cell $inst; sideways; select clear}
    lassign [bounds $inst] x0 y0 x1 y1
    set plate_top [expr {$nx * $ny > 1 ? $y1 - 0.6 : $y1}]
    set plate [expr {$w + 1.86}]
    set space [expr {$nx > 1 ? ($width - $nx * $plate) / ($nx - 1) : 0}]
    set y [expr {$plate_top + 1.5}]
    for {set k 0} {$k < $nx} {incr k} {
        set left [expr {$k * ($plate + $space)}]
        foreach net [list $top_net $bottom_net] dx [list [expr {$left + 0.2 + $w / 2.0}] [expr {$left + $plate - 0.26}]] {
            set x [expr {$flip ? $x1 - $dx : $x0 + $dx}]
            rect m4 [expr {$x - 0.24}] [expr {$plate_top - 1.0}] [expr {$x + 0.24}] [expr {$y + 0.2}]
            stub $x [up_to_m3 m4 $x $y 1] $net
        }
    }
    return [expr {$flip ? $x0 : $x1}]
}

# a resistor in series segments: one gencell of strips joined on metal1 at the bottom and the
# top in turn, both ends out at the top; a single segment takes its bottom end up beside itself.
# Ends closer than clear to the centre step out on metal2 to pass a capacitor above (capm.2b).
proc resistor {name xl flip top {clear 0}} {
    lassign $::passive($name) model w l segments
    lassign [dict get $::nets $name] first second
    set s [expr {$flip ? -1 : 1}]
    set length [expr {$l / $segments}]
    lassign [passive_cell $name] inst width height
    set xc [expr {$xl + $s * (0.8 + max($width, 0.6) / 2.0)}]
    set ::middle($name) $xc
    place $inst [expr {$xc - $width / 2.0}] [expr {$top - $height}]
    lassign [bounds $inst] x0 y0 x1 y1
    set step [expr {$segments > 1 ? ($width - $w) / ($segments - 1) : 0}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {$xc + $s * ($k - ($segments - 1) / 2.0) * $step}]
    }

    # the contact heads are 2.1 um long and start at the ends of the body
    set yc [expr {($y0 + $y1) / 2.0}]
    set head_top [expr {$yc + $length / 2.0 + 1.0}]
    set head_bottom [expr {$yc - $length / 2.0 - 1.0}]
    set first_x [lindex $xs 0]
    if {$segments == 1} {
        stub $first_x [up_to_m3 m1 $first_x $head_top 1] $first
        set x [expr {$first_x + $s * 1.0}]
        via1 $first_x $head_bottom
        rect m2 [expr {$first_x - 0.2 * $s}] [expr {$head_bottom - 0.2}] [expr {$x + 0.2 * $s}] [expr {$head_bottom + 0.2}]
        via2 $x $head_bottom
        stub $x $head_bottom $second
        return [expr {$x + $s * 0.6}]
    }
    if {$segments % 2} {error "$name: an odd count of segments ends at the bottom"}
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 ? $head_top : $head_bottom}]
        lassign [lsort -real [lrange $xs $k $k+1]] xa xb
        rect m1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xb + 0.125}] [expr {$y + 0.15}]
    }
    foreach x [list $first_x [lindex $xs end]] net [list $first $second] {
        set out [expr {$x > $xc ? max($x, $xc + $clear) : min($x, $xc - $clear)}]
        if {$out == $x} {
            stub $x [up_to_m3 m1 $x $head_top 1] $net
            continue
        }
        via1 $x $head_top
        rect m2 [expr {min($x, $out) - 0.2}] [expr {$head_top - 0.2}] [expr {max($x, $out) + 0.2}] [expr {$head_top + 0.2}]
        via2 $out $head_top
        stub $out $head_top $net
    }
    return [expr {$out + $s * 0.6}]
}


# passives, the right half the mirror image of the left, on the n tier where they can
set order {ntier upper ptier}
lassign [passive_cell $centre] inst width height
capacitor $centre [expr {-$width / 2.0}] 0 [expr {$crow_top - 2.5}]
set pmax [expr {-[lindex $crow 1]}]
foreach flip {0 1} {
    foreach {name x} $crow {
        if {$flip} {
            set name [dict get $swap $name]
            set x [expr {-$x}]
        }
        if {[string match cap* [lindex $passive($name) 0]]} {
            capacitor $name $x $flip [expr {$crow_top - 2.5}]
        } else {
            resistor $name $x $flip [expr {$crow_top - 2.0}]
        }
    }
}

set xmax 0
foreach slot [concat $pslots $nslots] {set xmax [expr {max($xmax, [dict get $slot xr])}]}
set reach [expr {max($xmax, $pmax)}]
set columns [list [expr {-$reach - 0.8}] [expr {$reach + 0.8}]]
set left [expr {-$reach - 2.4}]
set right [expr {$reach + 2.4}]

# pins end on the cell's outline, just outside the wells
set edge_left [expr {$left - 0.4}]
set edge_right [expr {$right + 0.4}]
set edge_bottom [expr {$crow_top - 2.5 - $height}]

# signal pins down to the bottom edge, the right half mirrored
foreach {net resistor} $pins {
    set x $middle($resistor)
    foreach name [list $net [dict get {outp outn inp inn} $net]] at [list $x [expr {-$x}]] {
        stub $at [expr {$edge_bottom + 0.2}] $name
        box values [u [expr {$at - 0.2}]] [u $edge_bottom] [u [expr {$at + 0.2}]] [u [expr {$edge_bottom + 0.2}]]
        label $name c m3
    }
}

# nwell with its tap ring, and the substrate ring
box values [u $left] [u $pring_bot] [u $right] [u $pring_top]
sky130::nwell_draw
box values [u $left] [u $nring_bot] [u $right] [u $nring_top]
sky130::subconn_guard_draw

# supply rails on the outer ring edges, each a 3 um band out to both edges, vdd on
# metal2 to metal4 and vss on metal2 with a metal4 band tied between the stubs that cross it
foreach net {vdd vss} y [list $pring_top $nring_bot] dir {1 -1} {
    set x0 [expr {$left + 0.4}]
    set x1 [expr {$right - 0.4}]
    box values [u $x0] [u [expr {$y - 0.085}]] [u $x1] [u [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect via1 [expr {$x0 + 0.1}] [expr {$y - 0.13}] [expr {$x1 - 0.1}] [expr {$y + 0.13}]
    set near [expr {$y - 0.5 * $dir}]
    set far [expr {$y + 2.5 * $dir}]
    rect m2 $edge_left $near $edge_right $far
    rect m4 $edge_left $near $edge_right $far
    foreach x [list $edge_left [expr {$edge_right - 0.2}]] {
        box values [u $x] [u [expr {$far - 0.3 * $dir - 0.1}]] [u [expr {$x + 0.2}]] [u [expr {$far - 0.3 * $dir + 0.1}]]
        label $net c m2
    }
    set band($net) [list $near $far]
}
lassign [lsort -real $band(vdd)] lo hi
rect m3 $left $lo $right $hi
rect via2 [expr {$left + 0.3}] [expr {$lo + 0.3}] [expr {$right - 0.3}] [expr {$lo + 1.2}]
rect via3 [expr {$left + 0.3}] [expr {$lo + 1.8}] [expr {$right - 0.3}] [expr {$hi - 0.3}]
lassign [lsort -real $band(vss)] lo hi
set crossing [lmap s $stubs {expr {[lindex $s 1] < $lo ? [lindex $s 0] : [continue]}}]
for {set x [expr {$left + 1.5}]} {$x < $right - 1.5} {set x [expr {$x + 0.1}]} {
    set free 1
    foreach c $crossing {if {abs($x - $c) < 1.6} {set free 0; break}}
    if {!$free} continue
    rect m3 [expr {$x - 1.0}] [expr {$lo + 0.2}] [expr {$x + 1.0}] [expr {$hi - 0.2}]
    rect via2 [expr {$x - 0.8}] [expr {$lo + 0.5}] [expr {$x - 0.3}] [expr {$hi - 0.5}]
    rect via3 [expr {$x + 0.2}] [expr {$lo + 0.5}] [expr {$x + 0.8}] [expr {$hi - 0.5}]
    set x [expr {$x + 3.0}]
}

# tracks span their stubs symmetrically about the axis, the halves of a pair over the span of
# both, and a shared track takes mirrored spans. A bias or control port runs from edge to
# edge, so that the right half sees no more of it than the left, and is labelled at the
# right edge.
proc tracks {channel entries} {
    global taps track ports pairs reaches edge_left edge_right layers
    set layer [dict get $layers $channel]
    set xs [dict create]
    foreach tap $taps {
        lassign $tap ch net x
        if {$ch eq $channel} {dict lappend xs $net $x}
    }
    foreach entry $entries {
        if {$entry eq "vss"} continue
        lassign [split $entry /] net mirror
        foreach name [split $entry /] {
            if {![dict exists $xs $name]} {error "$channel track $name has no stub"}
        }
        set all [dict get $xs $net]
        set index [lsearch -exact $pairs $net]
        if {$index >= 0} {lappend all {*}[dict get $xs [lindex $pairs [expr {$index ^ 1}]]]}
        if {$mirror ne ""} {lappend all {*}[lmap x [dict get $xs $mirror] {expr {-$x}}]}
        set lo [expr {[tcl::mathfunc::min {*}$all] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$all] + 0.3}]
        if {$index < 0 && $mirror eq ""} {
            set hi [expr {max(-$lo, $hi)}]
            set lo [expr {-$hi}]
        }
        if {[dict exists $reaches $net]} {
            set hi [expr {max($hi, [dict get $reaches $net])}]
            set lo [expr {-$hi}]
        }
        set y $track($channel,$net)
        set spans [list $net $lo $hi]
        if {$mirror ne ""} {lappend spans $mirror [expr {-$hi}] [expr {-$lo}]}
        foreach {name lo hi} $spans {
            set port [expr {$name in $ports && $name ni {inp inn outp outn}}]
            if {$port} {
                set lo $edge_left
                set hi $edge_right
            }
            rect $layer $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
            foreach x [dict get $xs $name] {
                if {$layer eq "m2"} {via2 $x $y} else {via3 $x $y}
            }
            if {$name in {inp inn outp outn}} continue
            set x [expr {$port ? $edge_right - 0.2 : $lo + 0.1}]
            box values [u $x] [u [expr {$y - 0.1}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.1}]]
            label $name c $layer
        }
    }
}
foreach channel {upper ptier ntier} {tracks $channel [set ${channel}_tracks]}

# an underlay hangs from a metal1 riser between the stub columns at the axis
foreach {net other length} $underlay {
    set y $track(upper,$other)
    rect m1 [expr {-$length / 2.0}] [expr {$y - 0.2}] [expr {$length / 2.0}] [expr {$y + 0.2}]
    rect m1 -0.55 $y -0.25 $track(upper,$net)
    via1 -0.4 $track(upper,$net)
}

# the xa plates over the dummies outside CM4, joined to its drain bar
foreach slots [list $pslots [lreverse $pslots]] dir {1 -1} {
    for {set i 1} {$i < [llength $slots] / 2} {incr i} {
        if {[dict get [lindex $slots $i] name] ne "CM4"} continue
        set cm4 [lindex $slots $i]
        set dummy [lindex $slots [expr {$i - 1}]]
        set x0 [expr {$dir > 0 ? [dict get $dummy xl] : [dict get $dummy xr]}]
        set x1 [expr {$dir > 0 ? [lindex [dict get $cm4 drains] 0] : [lindex [dict get $cm4 drains] end]}]
        rect m2 $x0 0.3 [expr {$x1 + 0.2 * $dir}] 0.7
        rect m2 [expr {$dir > 0 ? [dict get $dummy xl] : [dict get $dummy xr]}] 0.3 \
                [expr {$dir > 0 ? [dict get $dummy xr] : [dict get $dummy xl]}] [expr {0.3 + $plate}]
    }
}

# the shields span the cell and join vss columns at both ends that drop into the vss band,
# metal3 for the channel's and metal4 for the n tier's
set tops {}
foreach shield $shields {
    lassign $shield channel y
    rect [dict get $layers $channel] [expr {-$reach - 1.1}] [expr {$y - 0.2}] [expr {$reach + 1.1}] [expr {$y + 0.2}]
    if {$channel eq "upper"} {foreach x $columns {via2 $x $y}}
    dict lappend tops $channel $y
}
foreach x $columns {
    set top [tcl::mathfunc::max {*}[dict get $tops upper]]
    rect m3 [expr {$x - 0.2}] [expr {$track(band,vss) - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    via2 $x $track(band,vss)
    set top [tcl::mathfunc::max {*}[dict get $tops ntier]]
    rect m4 [expr {$x - 0.2}] $track(band,vss) [expr {$x + 0.2}] [expr {$top + 0.2}]
}
foreach tap $taps {
    lassign $tap channel net x
    if {$channel eq "band"} {
        via2 $x $track(band,vss)
        via3 $x $track(band,vss)
    }
}

# stubs of different nets must keep apart; those of one net that end side by side closer
# than the metal3 spacing are joined where they meet
set n [llength $stubs]
set clashes {}
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] xa a0 a1 na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $stubs $j] xb b0 b1 nb
        if {abs($xa - $xb) >= 0.7 || $a0 >= $b1 + 0.7 || $b0 >= $a1 + 0.7} continue
        if {$na ne $nb} {lappend clashes "$na and $nb at x = $xa: [lindex $stubs $i] [lindex $stubs $j]"; continue}
        set lo [expr {max($a0, $b0) - 0.2}]
        set hi [expr {min($a1, $b1) + 0.2}]
        if {$hi > $lo} {rect m3 $xa $lo $xb $hi}
    }
}
if {[llength $clashes]} {error "stubs clash:\n[join $clashes \n]"}

select top cell
save ota
writeall force
gds write ../ota.gds
quit -noprompt
