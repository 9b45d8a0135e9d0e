# sizes as in the sb_gm and sb_core schematics: total w, l and fingers, then fingers per placed unit
# res_high_po: w, l and segments in series; cap_mim_m3_1: w and l
# each res_high_po instance has its own head resistance, so in the kit's model a resistor split in two series
# halves is 18 to 27% higher than the schematic's single instance; resistors stay whole until the schematic splits them too
set sizes {
    follower     {nfet 560  0.7   28 7}
    shield       {nfet 200  0.5   10 5}
    sink         {nfet 200  3     10 2}
    compn        {nfet 1600 1     80 20}
    compp        {pfet 1200 0.35  60 6}
    bottom       {nfet 250  0.5   10 2}
    flipped      {nfet 5    0.5   1  1}
    source       {pfet 100  2     5  1}
    copy         {nfet 200  0.5   10 2}
    cascode      {nfet 100  0.5   5  1}
    mirror       {pfet 240  0.35  24 6}
    bottomres    {res  5.73 17.44 1}
    copyres      {res  5.73 10.29 1}
    mirrorres    {res  5.73 13.31 1}
    inputres     {res  2.85 7.5   1}
    compensation {cap  23   23}
}

# devices: size and terminals (d g s b, or the two ends with a cap's top plate first)
set devices {}
proc add {name size nets} { dict set ::devices $name [list $size $nets] }
# the main cell's flipped follower drains into HM, joined to GM at the level above
foreach {cell in g h} {main IN GM HM replica REFS g_replica g_replica} {
    add follower_$cell follower [list d_$cell $in ${cell}_inl ${cell}_inl]
    add shield_$cell shield [list VDD VDDF d_$cell VSS]
    add sink_$cell sink [list ${cell}_inl NB VSS VSS]
    add compn_$cell compn [list VDD VB s_$cell s_$cell]
    add compp_$cell compp [list b_$cell ${cell}_inl s_$cell VDD]
    add bottom_$cell bottom [list b_$cell $g ${cell}_sb VSS]
    add bottomres_${cell}_a bottomres [list ${cell}_sb VSS]
    add bottomres_${cell}_b bottomres [list ${cell}_sb VSS]
    add flipped_$cell flipped [list $h NC b_$cell VSS]
    add source_$cell source [list $g PB VDD VDD]
    add compensation_$cell compensation [list $g VSS]
}
add inputres_replica inputres [list REFS REF]
foreach {side g drain} {lp GM LP pm GM pgm ln g_replica LN pr g_replica pgr} {
    add copy_$side copy [list c_$side $g s_$side VSS]
    add cascode_$side cascode [list $drain NC c_$side VSS]
    add copyres_$side copyres [list s_$side VSS]
}
foreach {name drain gate} {diode_main pgm pgm mirror_ln LN pgm diode_replica pgr pgr mirror_lp LP pgr} {
    add $name mirror [list $drain $gate m_$name VDD]
    add res_$name mirrorres [list VDDM m_$name]
}

# rows from the bottom in two stacks, left and right of the trunk channel; the composite's rows open both stacks
# at equal heights, so that its two levels mirror each other about the channel
# the units of each group are interleaved in mirrored order, with a one-finger dummy at each row end;
# a group ending in part/parts is one of several rows that share its units, every odd part in reversed order
# the shields stand level with the followers across the channel, and the replica's input resistor at the channel end
# of the row above them, its REFS end on the lower tracks, level with the followers' gates, so that D and REFS stay short
set stacks {
    left {
        {{compn_main compn_replica 0/4}}
        {{compn_main compn_replica 1/4}}
        {{compp_main compp_replica 1/2}}
        {{compp_main compp_replica 0/2} {source_main source_replica}}
        {{compensation_main compensation_replica}}
        {{follower_main follower_replica}}
        {{sink_main sink_replica}}
    }
    right {
        {{compn_main compn_replica 2/4}}
        {{compn_main compn_replica 3/4}}
        {{bottom_main bottom_replica}}
        {{flipped_main flipped_replica}}
        {{cascode_lp cascode_pm cascode_ln cascode_pr} {copy_lp copy_pm copy_ln copy_pr}}
        {{diode_main mirror_ln diode_replica mirror_lp}}
        {{shield_main shield_replica}}
        {{inputres_replica} {copyres_lp copyres_pm copyres_ln copyres_pr} {res_diode_main res_mirror_ln res_diode_replica res_mirror_lp}
         {bottomres_main_a bottomres_replica_a bottomres_replica_b bottomres_main_b}}
    }
}
set ports {VDD VSS IN REF VB NB NC PB LP LN GM HM VDDF VDDM}
# inner nets labelled, not made ports, under the names they have in the schematic, so that a bench probes them in both views
set probes {main_sb main_inl replica_sb replica_inl}

# geometry in um
set track 0.6
set pitch 1.2
set margin 0.8
set unit_gap 0.6
# a mim cap keeps 1.34 um from any other metal3, its neighbour's plate included
set cap_gap 1.6
set pocket_gap 2.4
set dnw_inset 1.8
set lane 1.2
set trunk_width 0.6

proc g {v} { format %.3f [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a via that reaches a row's track of net also sets how far that track runs from the channel
proc reach {net x} {
    if {$net ne "" && (![dict exists $::reach $net] || [dict get $::reach $net] < $x)} { dict set ::reach $net $x }
}
proc via1 {x y h {net ""}} {
    reach $net $x
    rect m1 [expr {$x - 0.13}] [expr {$y - $h / 2 - 0.06}] [expr {$x + 0.13}] [expr {$y + $h / 2 + 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
}
proc via2 {x y h {net ""}} {
    reach $net $x
    rect via2 [expr {$x - 0.3}] [expr {$y - $h / 2}] [expr {$x + 0.3}] [expr {$y + $h / 2}]
}
proc via3 {x y h} {
    rect via3 [expr {$x - 0.3}] [expr {$y - $h / 2}] [expr {$x + 0.3}] [expr {$y + $h / 2}]
}
proc place {cell x y {orientation 0}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell $orientation child 0 0
}

# one generator cell per unit geometry
proc unit {kind a b {u 1}} {
    set name [string map {. p} ${kind}_${a}_${b}_$u]
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    switch $kind {
        nfet { set device sky130_fd_pr__nfet_01v8_lvt; set params [list w $a l $b nf $u guard 0 topc 1 botc 0] }
        pfet { set device sky130_fd_pr__pfet_01v8_lvt; set params [list w $a l $b nf $u guard 0 topc 1 botc 0] }
        res { set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $a]]; set params [list l $b guard 0] }
        cap { set device sky130_fd_pr__cap_mim_m3_1; set params [list w $a l $b] }
    }
    set p [sky130::${device}_defaults]
    foreach {key value} $params { dict set p $key $value }
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw $p
    save $name
    return $name
}

proc interleave {group counts} {
    set order {}
    set forward [lsearch -all $group *]
    set pass 0
    while {[tcl::mathop::+ {*}$counts] > 0} {
        foreach i [expr {$pass % 2 ? [lreverse $forward] : $forward}] {
            if {[lindex $counts $i] > 0} {
                lappend order [lindex $group $i]
                lset counts $i [expr {[lindex $counts $i] - 1}]
            }
        }
        incr pass
    }
    return $order
}

file delete -force build/layout
file mkdir build/layout
dict for {size entry} $sizes {
    lassign $entry kind a b nf u
    if {$kind in {nfet pfet} && $nf % $u} { error "$size: $nf fingers do not split into units of $u" }
}
cd build/layout
snap internal

# one cell per row, its ring at the bottom left and its channel side at x = 0; returns width, height, tracks {net y width} and well class
proc row {name groups} {
    global sizes devices track pitch margin unit_gap cap_gap pocket_gap dnw_inset

    # units in order, a dummy at each end
    set units {}
    foreach group $groups {
        lassign {0 1} part parts
        if {[regexp {^(\d+)/(\d+)$} [lindex $group end] -> part parts]} { set group [lrange $group 0 end-1] }
        if {$part % 2} { set group [lreverse $group] }
        set counts {}
        set seen {}
        foreach device $group {
            lassign [dict get $sizes [lindex [dict get $devices $device] 0]] kind a b nf u
            set count [expr {$kind in {nfet pfet} ? $nf / $u : ($kind eq "res" ? $nf : 1)}]
            if {$count % $parts} { error "$device: $count units do not fold into $parts rows" }
            lappend counts [expr {$count / $parts}]
            dict set seen $device [expr {$part * $count / $parts}]
        }
        foreach device [interleave $group $counts] {
            dict incr seen $device
            lappend units [list $device [expr {[dict get $seen $device] - 1}]]
        }
    }
    set kind [lindex [dict get $sizes [lindex [dict get $devices [lindex $units 0 0]] 0]] 0]
    if {$kind ne "cap"} {
        set units [list [list dummy [lindex $units 0 0]] {*}$units [list dummy [lindex $units end 0]]]
    }

    # terminals of each unit
    set body VSS
    if {$kind eq "pfet"} { set body VDD }
    set shapes {}
    foreach entry $units {
        lassign $entry device segment
        set dummy [expr {$device eq "dummy"}]
        if {$dummy} { lassign [list $segment 0] device segment }
        lassign [dict get $devices $device] size nets
        lassign [dict get $sizes $size] kind a b nf u
        switch $kind {
            nfet - pfet {
                lassign $nets d gate s well
                if {$dummy} { lassign [list $well $well "" 1] d s gate u }
                set columns {}
                for {set k 0} {$k <= $u} {incr k} { lappend columns [expr {$k % 2 ? $s : $d}] }
                set fw [expr {double($a) / $nf}]
                lappend shapes [list $kind [unit $kind $fw $b $u] $fw $b $u $columns $gate $well]
            }
            res {
                set ends [list [lindex $nets 0]]
                for {set k 1} {$k < $nf} {incr k} { lappend ends ${device}_$k }
                lappend ends [lindex $nets 1]
                set low [lindex $ends $segment]
                set high [lindex $ends [expr {$segment + 1}]]
                if {$segment % 2} { lassign [list $high $low] low high }
                if {$dummy} { lassign {VSS VSS} low high }
                lappend shapes [list res [unit res $a [expr {$b / $nf}]] $a [expr {$b / $nf}] 1 {} $high $low]
            }
            cap {
                lappend shapes [list cap [unit cap $a $b] $a $b 1 {} [lindex $nets 0] [lindex $nets 1]]
            }
        }
    }

    # tracks over the diffusion, above the units and below them
    set over {}; set top {}; set below {}
    foreach shape $shapes {
        lassign $shape kind cell a b u columns high low
        switch $kind {
            nfet - pfet {
                foreach net [list {*}$columns $low] { if {$net ni $over} { lappend over $net } }
                if {$high ne "" && $high ni $top} { lappend top $high }
            }
            res {
                if {$high ni $top} { lappend top $high }
                if {$low ni $below} { lappend below $low }
            }
            cap { foreach net [list $low $high] { if {$net ni $below} { lappend below $net } } }
        }
    }
    set wells [lsort -unique [lmap shape $shapes { if {[lindex $shape 0] eq "nfet"} { lindex $shape 7 } else { continue } }]]
    set deep [expr {[llength $wells] > 1 || ($wells ne "" && $wells ne "VSS")}]
    if {$deep && "VDD" ni $over} { lappend over VDD }

    # vertical plan
    set edge [expr {0.4 + ($deep ? $dnw_inset : 0)}]
    set fw [lindex $shapes 0 2]
    set length [tcl::mathfunc::max {*}[lmap shape $shapes { lindex $shape 3 }]]
    switch $kind {
        nfet { set lower [expr {$fw / 2}]; set gate_y [expr {$fw / 2 + 0.275}]; set upper [expr {$gate_y + 0.2}] }
        pfet { set lower [expr {$fw / 2}]; set gate_y [expr {$fw / 2 + 0.32}]; set upper [expr {$gate_y + 0.2}] }
        res { set lower [expr {$length / 2 + 2.1}]; set upper $lower }
        cap { set lower [expr {$length / 2 + 3.2}]; set upper [expr {$length / 2 + 0.2}] }
    }
    set y [expr {$edge + $margin}]
    set tracks {}
    foreach net $below { lappend tracks [list $net [expr {$y + $pitch / 2}] $track]; set y [expr {$y + $pitch}] }
    if {$below ne ""} { set y [expr {$y + 0.6}] }
    set center [expr {$y + $lower}]
    set y [expr {$center + $upper + 0.6}]
    foreach net $top { lappend tracks [list $net [expr {$y + $pitch / 2}] $track]; set y [expr {$y + $pitch}] }
    set ring_top [expr {$y + $margin}]
    set height [expr {$ring_top + $edge}]
    if {$over ne ""} {
        set spacing [expr {($fw - 0.8) / [llength $over]}]
        set width [expr {min($track, 0.55 * $spacing)}]
        set k 0
        foreach net $over {
            lappend tracks [list $net [expr {$center - $fw / 2 + 0.4 + ($k + 0.5) * $spacing}] $width]
            incr k
        }
    }

    # horizontal plan, a pocket of isolated p-well for each run of units on one body
    set x [expr {$edge + $margin}]
    set pockets {}
    set previous ""
    set placed {}
    foreach shape $shapes {
        lassign $shape kind cell a b u
        set well [expr {$kind eq "nfet" && $deep ? [lindex $shape 7] : $body}]
        switch $kind {
            nfet - pfet { set width [expr {$u * ($b + 0.29) + 0.29}] }
            res { set width $a }
            cap { set width [expr {$a + 1.86}] }
        }
        if {$previous ne "" && $well ne [lindex $pockets end 0]} {
            lset pockets end 2 [expr {$previous + $margin}]
            set x [expr {$previous + $margin + $pocket_gap + $margin}]
        } elseif {$previous ne ""} {
            set x [expr {$previous + ($kind eq "cap" ? $cap_gap : $unit_gap)}]
        }
        if {$previous eq "" || $well ne [lindex $pockets end 0]} {
            lappend pockets [list $well [expr {$x - $margin}] 0]
        }
        lappend placed [expr {$x + $width / 2}]
        set previous [expr {$x + $width}]
    }
    lset pockets end 2 [expr {$previous + $margin}]
    set row_width [expr {$previous + $margin + $edge}]

    load $name -silent
    set ::reach {}

    # wells and rings
    set rings {}
    if {$deep} {
        foreach pocket $pockets {
            lassign $pocket well left right
            rect pwell [expr {$left - 0.3}] [expr {$edge - 0.3}] [expr {$right + 0.3}] [expr {$ring_top + 0.3}]
        }
        foreach pocket [lrange $pockets 1 end] previous [lrange $pockets 0 end-1] {
            rect nwell [expr {[lindex $previous 2] + 0.64}] 0.4 [expr {[lindex $pocket 1] - 0.64}] [expr {$height - 0.4}]
        }
        box values 0.4um 0.4um [g [expr {$row_width - 0.4}]]um [g [expr {$height - 0.4}]]um
        sky130::deep_nwell_draw
        lappend rings [list VDD 0.37 0.37 [expr {$height - 0.37}]]
    }
    if {$kind ne "cap"} {
        foreach pocket $pockets {
            lassign $pocket well left right
            box values [g $left]um [g $edge]um [g $right]um [g $ring_top]um
            if {$kind eq "pfet"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
            lappend rings [list $well $left $edge $ring_top]
        }
    }
    foreach ring $rings {
        lassign $ring net x y1 y2
        box values [g [expr {$x - 0.085}]]um [g [expr {$y1 + 0.3}]]um [g [expr {$x + 0.085}]]um [g [expr {$y2 - 0.3}]]um
        sky130::mcon_draw vert
        foreach t $tracks { lassign $t tnet ty tw; if {$tnet eq $net} { via1 $x $ty [expr {$tw - 0.1}] $net } }
    }

    # units and their wires
    foreach shape $shapes cx $placed {
        lassign $shape kind cell a b u columns high low
        place $cell $cx $center
        switch $kind {
            nfet - pfet {
                set width [expr {$u * ($b + 0.29) + 0.29}]
                set left [expr {$cx - $width / 2}]
                foreach net $columns k [lsearch -all $columns *] {
                    set col [expr {$left + 0.145 + $k * ($b + 0.29)}]
                    foreach t $tracks { lassign $t tnet ty tw; if {$tnet eq $net && $ty < $center + $fw / 2} { via1 $col $ty [expr {$tw - 0.1}] $net } }
                }
                set gy [expr {$center + $gate_y}]
                rect m1 [expr {$left + 0.31}] [expr {$gy - 0.115}] [expr {$left + $width - 0.31}] [expr {$gy + 0.115}]
                if {$high eq ""} {
                    rect m1 [expr {$left + 0.03}] [expr {$center + $fw / 2 - 0.5}] [expr {$left + $width - 0.03}] [expr {$gy + 0.115}]
                } else {
                    foreach t $tracks { lassign $t tnet ty tw; if {$tnet eq $high && $ty > $gy} {
                        rect m1 [expr {$cx - 0.15}] $gy [expr {$cx + 0.15}] [expr {$ty + $tw / 2}]
                        via1 $cx $ty [expr {$tw - 0.1}] $high
                    } }
                }
            }
            res {
                set pad [expr {$b / 2 + 1.0}]
                foreach t $tracks { lassign $t tnet ty tw
                    if {$tnet eq $high && $ty > $center} {
                        rect m1 [expr {$cx - 0.25}] [expr {$center + $pad}] [expr {$cx + 0.25}] [expr {$ty + $tw / 2}]
                        via1 $cx $ty [expr {$tw - 0.1}] $high
                    }
                    if {$tnet eq $low && $ty < $center} {
                        rect m1 [expr {$cx - 0.25}] [expr {$ty - $tw / 2}] [expr {$cx + 0.25}] [expr {$center - $pad}]
                        via1 $cx $ty [expr {$tw - 0.1}] $low
                    }
                }
            }
            cap {
                # both plates leave on metal4 and drop to metal3 clear of the cap, top plate at the middle, bottom plate at its via column
                set foot [expr {$center - $b / 2}]
                foreach net [list $high $low] x [list [expr {$cx - 0.73}] [expr {$cx + $a / 2 + 0.67}]] {
                    rect m4 [expr {$x - 0.5}] [expr {$foot - 3}] [expr {$x + 0.5}] [expr {$foot + 1}]
                    rect m3 [expr {$x - 0.5}] [expr {$foot - 3}] [expr {$x + 0.5}] [expr {$foot - 2}]
                    rect via3 [expr {$x - 0.4}] [expr {$foot - 2.9}] [expr {$x + 0.4}] [expr {$foot - 2.2}]
                    foreach t $tracks { lassign $t tnet ty tw
                        if {$tnet eq $net} {
                            rect m3 [expr {$x - 0.5}] [expr {$ty - $tw / 2}] [expr {$x + 0.5}] [expr {$foot - 2}]
                            via2 $x $ty [expr {$tw - 0.1}] $net
                        }
                    }
                }
            }
        }
    }
    # each track runs from the channel side, x = 0, to its last via
    foreach t $tracks { lassign $t net y w; rect m2 0 [expr {$y - $w / 2}] [expr {[dict get $::reach $net] + 0.5}] [expr {$y + $w / 2}] }
    save $name
    return [list $row_width $height $tracks [expr {$deep ? "deep" : ($kind eq "pfet" ? "nwell" : "plain")}]]
}

# each stack from the bottom, with the deep n-well and n-well spacings
set placed {}
set width {left 0 right 0}
foreach side {left right} {
    set y 0
    set last ""
    foreach groups [dict get $stacks $side] {
        set name row[llength $placed]
        lassign [row $name $groups] row_width height tracks class
        if {$last ne ""} {
            set pair [lsort [list $last $class]]
            set y [expr {$y + ($pair eq {deep deep} ? 5.6 : ("deep" in $pair ? 4.2 : 1.0))}]
        }
        lappend placed [list $name $side $y $tracks]
        dict set width $side [expr {max($row_width, [dict get $width $side])}]
        set y [expr {$y + $height}]
        set last $class
    }
}

# a vertical metal3 trunk for each net on more than one track, in lanes shared by trunks with disjoint spans;
# a trunk of the left stack only takes the leftmost free lane, one of the right stack only the rightmost, any other the middle
set stubs {}
foreach entry $placed {
    lassign $entry name side y0 tracks
    foreach t $tracks { dict lappend stubs [lindex $t 0] [list $side [expr {$y0 + [lindex $t 1]}]] }
}
set trunks {}
foreach net [dict keys $stubs] {
    set ys [lsort -real [lmap stub [dict get $stubs $net] { lindex $stub 1 }]]
    set sides [lsort -unique [lmap stub [dict get $stubs $net] { lindex $stub 0 }]]
    if {[llength $sides] > 1} { set sides both }
    if {[llength $ys] > 1 || $net in $ports} { lappend trunks [list $net [lindex $ys 0] [lindex $ys end] $sides] }
}
set lanes {}
set keys {}
foreach trunk [lsort -real -index 1 $trunks] {
    lassign $trunk net low high side
    set free [lsort -real [dict keys [dict filter $lanes script {key top} { expr {$top < $low - 3} }]]]
    set all [concat 0 [dict keys $lanes]]
    switch $side {
        left { set key [expr {$free eq "" ? [tcl::mathfunc::min {*}$all] - 1 : [lindex $free 0]}] }
        right { set key [expr {$free eq "" ? [tcl::mathfunc::max {*}$all] + 1 : [lindex $free end]}] }
        both { set key [expr {$free eq "" ? [llength $lanes] * 0.001 : [lindex [lsort -real -index 0 [lmap k $free { list [expr {abs($k)}] $k }]] 0 1]}] }
    }
    dict set lanes $key $high
    dict set keys $net $key
}
set order [lsort -real [dict keys $lanes]]
set lane_of {}
dict for {net key} $keys { dict set lane_of $net [expr {[dict get $width left] + 1.0 + [lsearch -real $order $key] * $lane}] }
set count [llength $order]
# left rows are mirrored, so that every row has its track ends at the channel
set channel_left [dict get $width left]
set channel_right [expr {$channel_left + 1.0 + ($count - 1) * $lane + 3.0}]

# left stubs on metal2; right stubs step up to metal4 at the channel's edge and cross the channel over the trunks
load sb_core -silent
foreach entry $placed {
    lassign $entry name side y0 tracks
    if {$side eq "left"} { place $name $channel_left $y0 h } else { place $name $channel_right $y0 }
    foreach t $tracks {
        lassign $t net y w
        if {![dict exists $lane_of $net]} { continue }
        set x [dict get $lane_of $net]
        set y [expr {$y0 + $y}]
        set y1 [expr {$y - $w / 2}]
        set y2 [expr {$y + $w / 2}]
        if {$side eq "left"} {
            rect m2 [expr {$channel_left - 0.1}] $y1 [expr {$x + $trunk_width / 2}] $y2
            via2 $x $y [expr {$w - 0.1}]
        } else {
            rect m2 [expr {$channel_right - 0.9}] $y1 [expr {$channel_right + 0.1}] $y2
            via2 [expr {$channel_right - 0.6}] $y [expr {$w - 0.1}]
            rect m3 [expr {$channel_right - 1.9}] $y1 [expr {$channel_right - 0.3}] $y2
            via3 [expr {$channel_right - 1.6}] $y [expr {$w - 0.1}]
            rect m4 [expr {$x - $trunk_width / 2}] $y1 [expr {$channel_right - 1.3}] $y2
            via3 $x $y [expr {$w - 0.1}]
        }
    }
}
foreach trunk $trunks {
    lassign $trunk net low high
    set x [dict get $lane_of $net]
    rect m3 [expr {$x - $trunk_width / 2}] [expr {$low - 0.5}] [expr {$x + $trunk_width / 2}] [expr {max($high + 0.5, $low + 2)}]
}

# ports on their trunks
foreach net $ports {
    set x [dict get $lane_of $net]
    set low [lindex [lsearch -inline -index 0 $trunks $net] 1]
    box values [g [expr {$x - $trunk_width / 2}]]um [g [expr {$low - 0.5}]]um [g [expr {$x + $trunk_width / 2}]]um [g [expr {$low + 0.3}]]um
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}
foreach net $probes {
    set x [dict get $lane_of $net]
    set low [lindex [lsearch -inline -index 0 $trunks $net] 1]
    box values [g [expr {$x - $trunk_width / 2}]]um [g [expr {$low - 0.5}]]um [g [expr {$x + $trunk_width / 2}]]um [g [expr {$low + 0.3}]]um
    label $net c metal3
}
save sb_core
gds write sb_core.gds
quit -noprompt
