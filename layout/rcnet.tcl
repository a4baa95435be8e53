# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rcnet.tcl
# writes build/layout/rcnet/rcnet.mag and build/layout/rcnet.gds

# resistor strings of one unit: units in series, the side of each string that takes the
# summing node, then first and second net of each half
set unit {w 0.69 l 3.52}
set strings {
    R1 27 left {P {inp sum1p} N {inn sum1n}}
    R3 29 left {P {o2n sum1p} N {o2p sum1n}}
    R4 29 right {P {o1p sum2p} N {o1n sum2n}}
}

# array rows from the top, strings from left to right, dummies filling both ends; a flipped
# row has its ends the other way up, so that two rows share the channel of their summing node
# ends, and sits one strip to the right, so that no stubs of that channel line up
set rows {
    {R1PA R1NA R1NB R1PB} 0
    {R1NC R1PC R1PD R1ND} 1
    {R3PA R3NA R3NB R3PB} 0
    {R3NC R3PC R3PD R3ND} 1
    {R4PA R4NA R4NB R4PB} 0
    {R4NC R4PC R4PD R4ND} 1
}
set row_strips 119

# R2: two tiers of wide strips from left to right, dummies at both ends of each; each half is a
# series of six strips that runs along the top tier and back along the bottom one, given by tier
# and slot from its o1 end, so that its sum1 end is at the bottom
set r2 {w 5.73 l 29.68}
set r2_tiers {
    {dummy R2P R2N R2P R2N R2P R2N dummy}
    {dummy R2N R2P R2N R2P R2N R2P dummy}
}
set r2_chains {
    R2P {o1p sum1p} {{0 1} {0 3} {0 5} {1 6} {1 4} {1 2}}
    R2N {o1n sum1n} {{0 6} {0 4} {0 2} {1 1} {1 3} {1 5}}
}
# the gap between the tiers, and the row level with it, where no track crosses the heads
set r2_gap 0.9
set r2_row 3

# capacitor unit side in um, and nets of the top and bottom plate
set capacitors {
    C1P 28.72 {sum1p o1p}
    C1N 28.72 {sum1n o1n}
    C2P 28.72 {sum2p o2p}
    C2N 28.72 {sum2n o2n}
}
# rows from the top, each the mirror of its partner about the array centre; C1 fills the middle
# rows, so its summing nodes need the middle channel alone
set cap_rows {
    {C2P C2N C2P C2N C2P C2N}
    {C1P C1N C1P C1N C1P C1N}
    {C1N C1P C1N C1P C1N C1P}
    {C2N C2P C2N C2P C2N C2P}
}
# rows and channels from the top; a row under its channel is turned by 180 degrees
set cap_plan {channel A row 0 gap - row 1 channel M row 2 gap - row 3 channel B}
# magic counts metal4 over the plate as coupling to the bottom plate, so the top contact is
# the narrowest the gencell draws and is cut back to a short piece at the end of the strap
set cap_contact 1
set contact_length 2.0

# channel tracks from the top; - leaves a slot empty. Where the stubs of a channel come from one
# side, each pair's two tracks lie next to each other, so that the stubs of both halves cross the
# same other nets. Two pairs side by side couple one half of each more than the other, so the
# inputs lie between the o2 tracks, each next to one of them; o2 and o1 cannot nest that way,
# because the stubs of both come from opposite sides and some line up. The sum1 halves swap
# slots between their two channels, so that each lies next to a row once
set res_channels {
    {- inn inp -}
    {sum1p - - - sum1n}
    {o2n inn inp o2p}
    {sum1n - - - sum1p}
    {o2n o2p - - - - - o1p o1n}
    {sum2p - - - sum2n}
    {o1p sum1p - sum1n o1n}
}
set r2_channel {o1p o1n}
set cap_channels {
    A {sum2p o2p o2n sum2n}
    M {sum1p o1p o1n sum1n}
    B {sum2p o2p o2n sum2n}
}

# edge spines from the outside in, - for a vss shield, and pins from the top; the shields and the
# outputs keep the two summing nodes of a side apart
set spines(left) {- sum1p o1p o1n sum1n -}
set spines(right) {- sum2p o2p o2n sum2n -}
set pins(left) {sum1p sum1n o1p o1n}
set pins(right) {sum2p o2p o2n sum2n}
set partner {inp inn sum1p sum1n sum2p sum2n o1p o1n o2p o2n}

# pitches and clearances in um
set strip_pitch 1.17
set r2_pitch 6.21
set res_pitch 0.8
set cap_pitch 1.2
set spine_pitch 1.6
set cap_gap 1.2
set channel_clear 0.6
set cap_clear 1.2
set ring_gap 1.0
set ring_clear 0.8
set plate_clear 1.5
# channel A's first track, sum2p, has the ring and the last resistor channel on one side and
# sum2n has not, so the pins and channel A keep this far under the ring
set pin_clear 5.0

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout rcnet]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag ../rcnet.gds] {file delete $old}

drc off
units internal
snap internal
load rcnet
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

proc via1 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    square m2 $x $y 0.4
}
proc via2 {x y} {
    square m2 $x $y 0.4
    square via2 $x $y 0.28
    square m3 $x $y 0.4
}
proc via3 {x y} {
    square m3 $x $y 0.4
    square via3 $x $y 0.32
    square m4 $x $y 0.48
}

# extent of some layers inside a box, relative to its centre
proc extent {box layers} {
    box values {*}$box
    select area $layers
    set found [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    lassign $box x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 400.0}]
    set yc [expr {($y0 + $y1) / 400.0}]
    lassign $found ex0 ey0 ex1 ey1
    return [list [expr {$ex0 - $xc}] [expr {$ey0 - $yc}] [expr {$ex1 - $xc}] [expr {$ey1 - $yc}]]
}

# the contact shortened inside the generated unit; erasing it takes the plate under it
# too, so the plate is painted back
proc trim_contact {def} {
    load $def
    box values -100000 -100000 100000 100000
    select area mimcapcontact
    lassign [select bbox] x0 y0 x1 y1
    select clear
    box values [expr {$x0 - 20}] [expr {$y0 + [u $::contact_length]}] [expr {$x1 + 20}] [expr {$y1 + 20}]
    erase mimcc
    erase m4
    paint mimcap
    load rcnet
}

# one gencell made aside and measured, then every instance a copy of it
set spot 0
proc make {device args} {
    set x [u [expr {[incr ::spot] * 300.0}]]
    box values $x [u -3000] $x [u -3000]
    set inst proto_$::spot
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    select cell $inst
    set def [instance list celldef $inst]
    set box [box values]
    select clear
    if {[string match cap* $device]} {
        trim_contact $def
        set ::contact($def) [extent $box mimcapcontact]
        set ::strap($def) [extent $box via3]
    }
    select cell $inst
    delete
    select clear
    return $def
}

proc put {def name x y {turn 0}} {
    box values 0 0 0 0
    getcell $def
    identify $name
    select cell $name
    if {$turn} {
        upsidedown
        sideways
    }
    lassign [lmap v [box values] {expr {$v / 200.0}}] x0 y0 x1 y1
    move to [u [expr {$x - ($x1 - $x0) / 2.0}]] [u [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# a tap on a channel track, drawn once every tap is known
proc tap {channel net x} {
    lappend ::taps($channel,$net) $x
    return [slot_y $channel $net $x]
}

proc partner {net} {
    set k [lsearch $::partner $net]
    return [lindex $::partner [expr {$k % 2 ? $k - 1 : $k + 1}]]
}

# a twisted pair's halves swap tracks at x
proc slot_y {channel net x} {
    if {[info exists ::twist($channel,$net)] && $x > $::twist($channel,$net)} {
        return $::track($channel,[partner $net])
    }
    return $::track($channel,$net)
}

foreach {res count side halves} $strings {
    foreach {half nets} $halves {set ends($res$half) $nets}
    set units($res) $count
    set sum_side($res) $side
    if {![info exists def(string$count)]} {
        set def(string$count) [make res_high_po_0p69 {*}$unit nx $count guard 0]
    }
}
set def(dummy) [make res_high_po_0p69 {*}$unit nx 1 guard 0]
set def(r2) [make res_high_po_5p73 {*}$r2 nx 1 guard 0]
foreach {name side nets} $capacitors {
    if {![info exists def(cap$side)]} {set def(cap$side) [make cap_mim_m3_1 w $side l $side ccov $cap_contact]}
    set cap($name) [list $def(cap$side) {*}$nets]
}

# head pads of the unit strip and of the R2 strip, from the strip centre
set head_in 1.705
set head_out 3.81
set r2_head_in [expr {[dict get $r2 l] / 2.0 - 0.025}]
set r2_head_out [expr {[dict get $r2 l] / 2.0 + 2.02}]

# vertical plan from y = 0 down: channel, row, channel, ... then the pin band and the capacitors.
# R2's middle heads lie level with a row, where no track crosses them, and the last channel runs
# under both R2 and the rows
set y 0.0
set last_channel [expr {[llength $res_channels] - 1}]
for {set i 0} {$i <= $last_channel} {incr i} {
    if {$i == $last_channel} {set y [expr {min($y, $r2_bottom)}]}
    set k 0
    foreach net [lindex $res_channels $i] {
        set track($i,$net) [expr {$y - $channel_clear - 0.2 - $k * $res_pitch}]
        incr k
    }
    if {$i == 0} {
        foreach net $r2_channel j {0 1} {set track(r2,$net) [expr {$y - $channel_clear - 0.2 - $j * $res_pitch}]}
    }
    set y [expr {$y - 2 * $channel_clear - 0.4 - ($k - 1) * $res_pitch}]
    if {$i < [llength $rows] / 2} {
        set row_centre($i) [expr {$y - $head_out}]
        if {$i == $r2_row} {
            set r2_centre(0) [expr {$y + $r2_head_in}]
            set r2_centre(1) [expr {$r2_centre(0) - 2 * $r2_head_out - $r2_gap}]
            set r2_bottom [expr {$r2_centre(1) - $r2_head_out}]
            if {$r2_centre(0) + $r2_head_out > $row_centre(0) + $head_out || \
                $r2_centre(1) + $r2_head_in < $y - 2 * $head_out} {error "R2's middle heads leave row $r2_row"}
        }
        set y [expr {$y - 2 * $head_out}]
    }
}
set ring_top 1.0
set ring_bottom [expr {$y - 1.2}]

set cap_width 30.58
set cap_height 29.12
set cols [llength [lindex $cap_rows 0]]
set spines_width [expr {([llength $spines(left)] - 1) * $spine_pitch + 0.6}]
set cap_array_width [expr {$cols * $cap_width + ($cols - 1) * $cap_gap}]
set row_width [expr {$row_strips * $strip_pitch - 0.48}]
set r2_width [expr {[llength [lindex $r2_tiers 0]] * $r2_pitch - 0.48}]
set ring_width [expr {$r2_width + $row_width + 4 * $ring_clear}]
set width [expr {max($cap_array_width + 2 * ($spines_width + $plate_clear), $ring_width + 2 * ($spines_width + $ring_gap))}]
set cap_left [expr {($width - $cap_array_width) / 2.0}]

set pin_top [expr {$ring_bottom - $pin_clear}]
set y [expr {$pin_top + $cap_clear + 0.2}]
foreach {kind name} $cap_plan {
    switch $kind {
        channel {
            set k 0
            foreach net [dict get $cap_channels $name] {
                set track(cap$name,$net) [expr {$y - $cap_clear - 0.2 - $k * $cap_pitch}]
                incr k
            }
            set y [expr {$y - 2 * $cap_clear - 0.4 - ($k - 1) * $cap_pitch}]
        }
        gap {set y [expr {$y - $cap_gap}]}
        row {
            set cap_centre($name) [expr {$y - $cap_height / 2.0}]
            set y [expr {$y - $cap_height}]
        }
    }
}
for {set i 0} {$i < [llength $cap_plan]} {incr i 2} {
    if {[lindex $cap_plan $i] ne "row"} continue
    set turn [expr {[lindex $cap_plan [expr {$i - 2}]] eq "channel"}]
    set name [lindex $cap_plan [expr {$i + 1}]]
    set cap_turn($name) $turn
    set cap_channel_of($name) cap[lindex $cap_plan [expr {$turn ? $i - 1 : $i + 3}]]
}

# horizontal plan: spines, ring, R2, fence, rows, ring, spines, centred over the capacitors
set r2_left [expr {($width - $ring_width) / 2.0 + $ring_clear}]
set fence [expr {$r2_left + $r2_width + $ring_clear}]
set row_left [expr {$fence + $ring_clear}]
set row_right [expr {$row_left + $row_width}]
set ring_left [expr {$r2_left - $ring_clear}]
set ring_right [expr {$row_right + $ring_clear}]
if {$ring_left < $spines_width + $ring_gap - 1e-6} {error "the resistor array is wider than the capacitor array"}
foreach side {left right} {
    set k 0
    foreach net $spines($side) {
        set x [expr {$side eq "left" ? 0.3 + $k * $spine_pitch : $width - 0.3 - $k * $spine_pitch}]
        if {$net eq "-"} {lappend shields($side) $x} else {set spine($net) $x}
        incr k
    }
}

proc strip_x {index} {return [expr {$::row_left + 0.345 + $index * $::strip_pitch}]}

# strips of a row's string ends on one side, 1 for the top and -1 for the bottom
proc row_ends {row side} {
    global rows units sum_side row_strips
    set names [lindex $rows [expr {2 * $row}]]
    set flip [lindex $rows [expr {2 * $row + 1}]]
    set count $units([string range [lindex $names 0] 0 1])
    set pad [expr {($row_strips - 4 * $count) / 2 + $flip}]
    set swap [expr {$flip != ($sum_side([string range [lindex $names 0] 0 1]) eq "left")}]
    set ends {}
    for {set k 0} {$k < 4} {incr k} {
        set first [expr {$pad + $k * $count}]
        set last [expr {$first + $count - 1}]
        lappend ends [expr {($swap == ($side > 0)) ? $last : $first}]
    }
    return $ends
}

# the channels with a row on one side only carry their pairs twisted, so that each half lies
# next to the row for half its length: the inputs at the middle of their taps, o1 at the middle
# of its span and sum1, run on to R2's far edge, under the middle of R2. The points are on a
# 10 nm grid, because a via off it loses its cut
proc on_grid {x} {return [expr {round($x * 100) / 100.0}]}
set strips [row_ends 0 1]
set x [expr {([strip_x [lindex $strips 0]] + [strip_x [lindex $strips end]]) / 2.0}]
foreach net {inn inp} {set twist(0,$net) [on_grid $x]}
set strips [row_ends [expr {[llength $rows] / 2 - 1}] -1]
set x [expr {($spine(o1p) + [strip_x [tcl::mathfunc::max {*}$strips]]) / 2.0}]
foreach net {o1p o1n} {set twist($last_channel,$net) [on_grid $x]}
foreach net {sum1p sum1n} {
    set twist($last_channel,$net) [on_grid [expr {$r2_left + $r2_width / 2.0}]]
    lappend taps($last_channel,$net) [expr {$r2_left + $r2_width}]
}

# dummies with every head on one metal1 bar a side, which runs on to a vss tap at x_vss
proc dummies {prefix first count centre x_vss} {
    global def head_in head_out
    for {set k 0} {$k < $count} {incr k} {
        put $def(dummy) ${prefix}_[expr {$k + 1}] [strip_x [expr {$first + $k}]] $centre
    }
    set x0 [expr {[strip_x $first] - 0.295}]
    set x1 [expr {[strip_x [expr {$first + $count - 1}]] + 0.295}]
    foreach s {1 -1} {
        rect m1 [expr {min($x0, $x_vss)}] [expr {$centre + $s * $head_in}] \
                [expr {max($x1, $x_vss)}] [expr {$centre + $s * ($head_in + 0.6)}]
        rect m1 $x0 [expr {$centre + $s * $head_in}] $x1 [expr {$centre + $s * $head_out}]
    }
}

# resistor rows: each string a series of strips joined on metal1 at the heads in turn, with its
# summing node end on the side the table gives
set row 0
foreach {names flip} $rows {
    set centre $row_centre($row)
    set res [string range [lindex $names 0] 0 1]
    set count $units($res)
    set pad [expr {($row_strips - 4 * $count) / 2 + $flip}]
    set rest [expr {$row_strips - 4 * $count - $pad}]
    set prefix dummy_[string tolower $res]_[expr {$row + 1}]
    dummies ${prefix}l 0 $pad $centre $fence
    dummies ${prefix}r [expr {$row_strips - $rest}] $rest $centre $ring_right
    foreach name $names k {0 1 2 3} {
        set first [expr {$pad + $k * $count}]
        set last [expr {$first + $count - 1}]
        put $def(string$count) [string tolower $name]_1 [expr {([strip_x $first] + [strip_x $last]) / 2.0}] $centre
        set nets $ends([string range $name 0 2])
        if {$flip} {set nets [lreverse $nets]}
        set swap [expr {$flip != ($sum_side($res) eq "left")}]
        for {set j $first} {$j < $last} {incr j} {
            set s [expr {(($j - $first) % 2 ? 1 : -1) * ($swap ? -1 : 1)}]
            rect m1 [expr {[strip_x $j] - 0.295}] [expr {$centre + $s * $head_in}] \
                    [expr {[strip_x [expr {$j + 1}]] + 0.295}] [expr {$centre + $s * ($head_in + 1.0)}]
        }
        set top_end [expr {$swap ? $last : $first}]
        set bottom_end [expr {$swap ? $first : $last}]
        foreach j [list $top_end $bottom_end] net $nets channel [list $row [expr {$row + 1}]] s {1 -1} {
            set x [strip_x $j]
            set y [tap $channel $net $x]
            rect m1 [expr {$x - 0.15}] [expr {$centre + $s * ($head_in + 1.0)}] [expr {$x + 0.15}] $y
            via1 $x $y
        }
    }
    incr row
}

# R2 in two tiers; each half's o1 end rises to its track above R2 and its sum1 end drops into the
# last channel. Joins in a tier run on metal2 across the heads, at two heights where the halves
# overlap, and the join between the tiers runs on metal1 through the gap
set dummy_count 0
foreach tier {0 1} names $r2_tiers {
    set slot 0
    foreach name $names {
        set x [expr {$r2_left + 2.865 + $slot * $r2_pitch}]
        set r2x($slot) $x
        if {$name eq "dummy"} {
            put $def(r2) dummy_r2_[incr dummy_count] $x $r2_centre($tier)
            set x_vss [expr {$slot ? $fence : $ring_left}]
            foreach s {1 -1} {
                rect m1 [expr {min($x - 2.865, $x_vss)}] [expr {$r2_centre($tier) + $s * $r2_head_in}] \
                        [expr {max($x + 2.865, $x_vss)}] [expr {$r2_centre($tier) + $s * $r2_head_out}]
            }
        }
        incr slot
    }
}
# the half with the outer joins, one in each tier
set outer(0) R2P
set outer(1) R2N
foreach {half nets chain} $r2_chains {
    set count 0
    foreach strip $chain {
        lassign $strip tier slot
        put $def(r2) [string tolower $half]_[incr count] $r2x($slot) $r2_centre($tier)
    }
    lassign [lindex $chain 0] tier slot
    set x $r2x($slot)
    set y [tap r2 [lindex $nets 0] $x]
    rect m1 [expr {$x - 0.15}] [expr {$r2_centre($tier) + $r2_head_in}] [expr {$x + 0.15}] $y
    via1 $x $y
    set side 1
    foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
        lassign $from tier slot
        lassign $to next_tier next_slot
        set side [expr {-$side}]
        set x0 $r2x($slot)
        set x1 $r2x($next_slot)
        if {$tier == $next_tier} {
            set dy [expr {$outer($tier) eq $half ? 0.5 : 1.5}]
            set y [expr {$r2_centre($tier) + $side * ($r2_head_out - $dy)}]
            rect m2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.2}]
            via1 $x0 $y
            via1 $x1 $y
        } else {
            set y0 [expr {$r2_centre($tier) - $r2_head_in}]
            set y1 [expr {$r2_centre($next_tier) + $r2_head_in}]
            set middle_y [expr {($r2_centre($tier) + $r2_centre($next_tier)) / 2.0}]
            rect m1 [expr {$x0 - 0.15}] [expr {$middle_y - 0.15}] [expr {$x0 + 0.15}] $y0
            rect m1 [expr {min($x0, $x1) - 0.15}] [expr {$middle_y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$middle_y + 0.15}]
            rect m1 [expr {$x1 - 0.15}] $y1 [expr {$x1 + 0.15}] [expr {$middle_y + 0.15}]
            set side 1
        }
    }
    lassign [lindex $chain end] tier slot
    set x $r2x($slot)
    set y [tap $last_channel [lindex $nets 1] $x]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$r2_centre($tier) - $r2_head_in}]
    via1 $x $y
}

# substrate ring and the fence between R2 and the rows, with metal1 down each side
box values [u $ring_left] [u $ring_bottom] [u $ring_right] [u $ring_top]
sky130::subconn_guard_draw
box values [u [expr {$fence - 0.085}]] [u $ring_bottom] [u [expr {$fence + 0.085}]] [u $ring_top]
sky130::subconn_draw
foreach x [list $ring_left $fence $ring_right] {
    box values [u [expr {$x - 0.085}]] [u [expr {$ring_bottom + 0.5}]] [u [expr {$x + 0.085}]] [u [expr {$ring_top - 0.5}]]
    sky130::mcon_draw
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom + 0.4}] [expr {$x + 0.2}] [expr {$ring_top - 0.4}]
}

# capacitor units; each unit's top contact and bottom plate strap drop into the channel of its row
for {set r 0} {$r < [llength $cap_rows]} {incr r} {
    set turn $cap_turn($r)
    set s [expr {$turn ? 1 : -1}]
    set channel $cap_channel_of($r)
    set c 0
    foreach name [lindex $cap_rows $r] {
        lassign $cap($name) cell top_net bottom_net
        set xc [expr {$cap_left + $cap_width / 2.0 + $c * ($cap_width + $cap_gap)}]
        set yc $cap_centre($r)
        put $cell [string tolower $name]_[incr used($name)] $xc $yc $turn
        foreach feature [list $contact($cell) $strap($cell)] net [list $top_net $bottom_net] {
            lassign $feature x0 y0 x1 y1
            set x [expr {$xc - $s * ($x0 + $x1) / 2.0}]
            set from [expr {$turn ? $yc - $y0 - 0.3 : $yc + $y0 + 0.3}]
            set y [tap $channel $net $x]
            rect m4 [expr {$x - 0.24}] $from [expr {$x + 0.24}] $y
            via3 $x $y
            via2 $x $y
            # the stacked vias' metal3 widened to its minimum area
            rect m3 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 0.2}]
        }
        incr c
    }
}

# inputs rise from their tracks to the top edge on metal3, mirrored about the rows' centre
set middle [expr {($row_left + $row_right) / 2.0}]
set top [expr {$ring_top + 1.0}]
foreach net {inp inn} s {-1 1} {
    set x [expr {$middle + $s * 3.0}]
    set y [tap 2 $net $x]
    tap 0 $net $x
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] $top
    foreach channel {0 2} {via2 $x [slot_y $channel $net $x]}
    box values [u [expr {$x - 0.3}]] [u [expr {$top - 0.4}]] [u [expr {$x + 0.3}]] [u $top]
    label $net n m3
}

# tracks: a pair's two nets span the same length, out to the farther of their spines
foreach key [array names taps] {
    set xs $taps($key)
    set net [lindex [split $key ,] 1]
    if {[info exists spine($net)]} {lappend xs $spine($net)}
    set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach key [array names taps] {
    lassign [split $key ,] channel net
    lassign $span($key) lo hi
    set other $channel,[partner $net]
    if {[info exists span($other)]} {
        set lo [expr {min($lo, [lindex $span($other) 0])}]
        set hi [expr {max($hi, [lindex $span($other) 1])}]
    }
    set y $track($key)
    if {![info exists twist($key)]} {
        rect m2 [expr {$lo - 0.3}] [expr {$y - 0.2}] [expr {$hi + 0.3}] [expr {$y + 0.2}]
    } else {
        # the first of the pair steps across on metal1, the second over it on metal3
        set x $twist($key)
        set y_other $track($other)
        set names [lindex $res_channels $channel]
        if {[lsearch $names $net] < [lsearch $names [partner $net]]} {
            rect m2 [expr {$lo - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect m2 [expr {$x - 0.2}] [expr {$y_other - 0.2}] [expr {$hi + 0.3}] [expr {$y_other + 0.2}]
            rect m1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $y_other
            via1 $x $y
            via1 $x $y_other
        } else {
            set x1 [expr {$x - 0.8}]
            set x2 [expr {$x + 0.8}]
            set y_middle [expr {($y + $y_other) / 2.0}]
            rect m2 [expr {$lo - 0.3}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
            rect m2 [expr {$x2 - 0.2}] [expr {$y_other - 0.2}] [expr {$hi + 0.3}] [expr {$y_other + 0.2}]
            via2 $x1 $y
            via2 $x2 $y_other
            rect m3 [expr {$x1 - 0.2}] [expr {min($y, $y_middle) - 0.15}] [expr {$x1 + 0.2}] [expr {max($y, $y_middle) + 0.15}]
            rect m3 [expr {$x1 - 0.2}] [expr {$y_middle - 0.15}] [expr {$x2 + 0.2}] [expr {$y_middle + 0.15}]
            rect m3 [expr {$x2 - 0.2}] [expr {min($y_other, $y_middle) - 0.15}] [expr {$x2 + 0.2}] [expr {max($y_other, $y_middle) + 0.15}]
        }
    }
    if {[info exists spine($net)]} {
        set y [slot_y $channel $net $spine($net)]
        via2 $spine($net) $y
        lappend reach($net) $y
    }
}

# pins on the side edges, on metal2 from the spine out, level with the tracks of channel A; on
# the right they are those tracks run on to the edge. Every left pin runs on to the innermost
# spine, so that the halves of a pair have the same length. Spines of a pair span the same height
foreach side {left right} {
    set k 0
    foreach net $pins($side) {
        set y [expr {$side eq "left" ? $pin_top - $k * $cap_pitch : $track(capA,$net)}]
        set edge [expr {$side eq "left" ? 0.0 : $width}]
        set inner [expr {$side eq "left" ? [tcl::mathfunc::max {*}[lmap n $pins(left) {set spine($n)}]] + 0.3 : $spine($net)}]
        rect m2 $edge [expr {$y - 0.2}] $inner [expr {$y + 0.2}]
        via2 $spine($net) $y
        lappend reach($net) $y
        set x [expr {$side eq "left" ? 0.0 : $width - 0.4}]
        box values [u $x] [u [expr {$y - 0.2}]] [u [expr {$x + 0.4}]] [u [expr {$y + 0.2}]]
        label $net [expr {$side eq "left" ? "w" : "e"}] m2
        incr k
    }
}
foreach side {left right} {
    set extent {}
    foreach net $spines($side) {
        if {$net eq "-"} continue
        set ys [concat $reach($net) $reach([partner $net])]
        set x $spine($net)
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m3 [expr {$x - 0.3}] $lo [expr {$x + 0.3}] $hi
        lappend extent $lo $hi
    }
    set shield_span($side) [list [tcl::mathfunc::min {*}$extent] [tcl::mathfunc::max {*}$extent]]
}

# vss leaves the ring on metal1 at both side edges, across a row so that it meets no track,
# and takes the shields on the way
set y $row_centre(2)
foreach side {left right} from [list $ring_left $ring_right] edge [list 0.0 $width] dir {w e} {
    rect m1 $edge [expr {$y - 0.5}] $from [expr {$y + 0.5}]
    set x [expr {$dir eq "w" ? 0.0 : $width - 0.4}]
    box values [u $x] [u [expr {$y - 0.5}]] [u [expr {$x + 0.4}]] [u [expr {$y + 0.5}]]
    label vss $dir m1
    lassign $shield_span($side) lo hi
    foreach x $shields($side) {
        rect m3 [expr {$x - 0.3}] $lo [expr {$x + 0.3}] $hi
        via1 $x $y
        via2 $x $y
    }
}

select top cell
save rcnet
writeall force
gds write ../rcnet.gds
quit -noprompt
