# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kitemirror.tcl
# Every length is in um (the rc file sets units microns).

# RULES AND PITCHES
set grid 0.005
set cut 0.2                ;# painted via square, one 0.19 cut
set end 0.15               ;# line end beyond its last via centre
set landing 0.4            ;# square on each middle layer of a via stack
set line 0.28              ;# signal strap, exit and spine width
set line_space 0.26
set pitch [expr {$line + $line_space}]
set supply_line 0.8        ;# vdd and vss tracks
set supply_space 0.3       ;# wide-line spacing
set finger_extra 0.38      ;# finger pitch is l plus this
set column_inset 0.07      ;# M1 column end inside the finger
set strap_inset 0.30       ;# lowest strap centre above the column's lower end
set bar_offset 0.22        ;# gate bar centre beyond the finger end
set bar_height 0.29
set gate_exit 0.55         ;# gate exit left of the first column
set strap_min 0.45         ;# a one-via strap is stretched by this for Metal2's area
set bar_patch 0.3          ;# half width of the patch on a single finger's upper gate bar
set ring_inset 0.38        ;# guard ring M1 inside Magic's cell box
set ring_width 0.16
set gap_n 0.0              ;# Magic's box of an NMOS or rppd holds 0.28 of margin
set gap_p 0.0              ;# PMOS wells abut and merge
set gap_cap 2.0            ;# between MIM cells
set rail_height 0.6
set rail_gap 0.3           ;# the wide rail keeps 0.22 from the gate bars through necks
set neck 0.2
set channel_margin 0.5     ;# rail or row to the nearest track
set spine_pitch 0.6
set spine_min_x 0.5        ;# a spine keeps inside the block's left edge
set pin_length 2.0         ;# spine of a port that no device uses
set rail_tab 0.3           ;# half height of a rail's stretch to its spine
set neck_overlap 0.1
set rf_nets {inp inn int_p int_n g_p g_n outp outn}
set rf_space 1.5           ;# RF tracks keep their coupling to neighbours low
set pairs {{inp inn} {int_p int_n} {g_p g_n} {outp outn} {sp sn} {sap san} {sbp sbn} {lp ln} {s5p s5n}
    {lap lan} {lbp lbn} {da db}}
set block_margin 1.0
set res_pad_offset 0.24    ;# rppd contact pad centre beyond l/2
set res_exit 0.3           ;# top pad exit right of the body
set res_pad 0.18           ;# half width of the generator's Metal2 pad on a 0.5 um rppd
set res_pad_low 0.185      ;# the lower pad's lower edge below its centre
set res_pad_stretch 0.4    ;# the lower pad is stretched up to this for Metal2's area
set cap_margin 0.6         ;# Metal5 plate beyond the MIM
set cap_stub 1.2           ;# bottom-plate stub below the plate
set cap_stub_width 1.0
set cap_via_rise 0.3       ;# via stack above the stub's lower end
set cap_overlap 0.1        ;# stub into the plate
set cap_top_stub 1.64      ;# TopMetal1 stub width
set cap_top_drop 3.4       ;# TopMetal1 stub below the plate
set cap_island 1.0         ;# Metal5 island under TopVia1
set top_enclosure 0.3      ;# TopMetal1 stub beyond the island, for TopVia1's enclosure
set cap_top_overlap 1.0    ;# TopMetal1 stub into the top plate
set top_pad 0.62           ;# painted TopVia1 square

# PRIMITIVES
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc cut {layer x y {size 0}} {
    global cut
    if {$size == 0} {set size $cut}
    set h [expr {$size / 2.0}]
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hline {layer y x1 x2 {width 0}} {
    global line
    if {$width == 0} {set width $line}
    set h [expr {$width / 2.0}]
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $::end}] [expr {$y - $h}] [expr {$x2 + $::end}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0}} {
    global line
    if {$width == 0} {set width $line}
    set h [expr {$width / 2.0}]
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $::end}] [expr {$x + $h}] [expr {$y2 + $::end}]
}

# Metal2 to Metal3 and Metal3 to Metal4, each cut with its own landing
proc stack {x y from to} {
    if {$from eq "m3" && $to eq "m5"} {lappend ::m4 [list $x $y $y]}
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set i [lsearch $layers $from]
    set j [lsearch $layers $to]
    for {set k $i} {$k < $j} {incr k} {
        cut [lindex $cuts $k] $x $y
        if {$k > $i} {cut [lindex $layers $k] $x $y $::landing}
    }
}

# DEVICES
# Each placed item is a list: kind name nets x y and its geometry, kept in ::items.

proc cell_size {cell} {
    if {![info exists ::sizes($cell)]} {
        getcell $cell child 0 0 parent 0 0
        set bb [box values]
        delete
        set ::sizes($cell) [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    }
    return $::sizes($cell)
}

proc mos {name type width length fingers drain gate source} {
    set finger [snap [expr {$width / double($fingers)}]]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger l $length nf $fingers \
        conn_gates 1 guard 1 viasrc 0 viadrn 0 doports 0]
    lappend ::row [list mos $name [list $drain $gate $source] $cell $type $finger $length $fingers]
}

proc dummy {type finger length fingers} {
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    mos dummy $type [expr {$finger * $fingers}] $length $fingers $rail $rail $rail
}

proc res {name width length a b} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 doports 0]
    lappend ::row [list res $name [list $a $b] $cell nmos $width $length 1]
}

proc cmim {name width length top bottom} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
    lappend ::row [list cap $name [list $top $bottom] $cell cap $width $length 1]
}

proc space {width} {
    lappend ::row [list space $width]
}

# ROWS
# A row is filled by the device commands between begin_row and end_row. Rows are stacked
# upwards, each over its own channel of Metal2 tracks, which its exits reach on Metal3.
proc begin_row {} {
    set ::row {}
}

proc end_row {} {
    lappend ::rows $::row
}

# Place one item with its lower left at (x, base); return its width and record its pins.
proc place {item x base} {
    global ring_inset ring_width finger_extra column_inset strap_inset \
        bar_offset bar_height gate_exit pitch line res_pad_offset res_exit cap_margin \
        cap_stub cap_top_stub cap_top_drop cap_island top_pad end strap_min bar_patch res_pad \
        res_pad_low res_pad_stretch cap_stub_width cap_via_rise cap_overlap top_enclosure \
        cap_top_overlap
    lassign $item kind name nets cell type finger length fingers
    if {$kind eq "space"} {return [lindex $item 1]}
    lassign [cell_size $cell] width height
    set cx [snap [expr {$x + $width / 2.0}]]
    set cy [snap [expr {$base + $height / 2.0}]]
    getcell $cell child 0 0 parent $cx $cy
    lappend ::necks $cx
    set pins {}

    if {$kind eq "mos"} {
        lassign $nets drain gate source
        set p [expr {$length + $finger_extra}]
        set x0 [expr {$cx - $fingers * $p / 2.0}]
        set ys [expr {$cy - $finger / 2.0 + $column_inset + $strap_inset}]
        set yd [expr {$fingers == 1 ? $ys : max($ys + $pitch, $cy)}]
        set ybar [expr {$cy - $finger / 2.0 - $bar_offset}]

        # source and drain straps
        set xs {}
        set xd {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set xc [expr {$x0 + $i * $p}]
            if {$i % 2 == 0} {
                cut via1 $xc $ys
                lappend xs $xc
            } else {
                cut via1 $xc $yd
                lappend xd $xc
            }
        }
        hline m2 $ys [expr {min([lindex $xs 0], [lindex $xs end] - $strap_min)}] [lindex $xs end]
        hline m2 $yd [lindex $xd 0] [expr {max([lindex $xd end], [lindex $xd 0] + $strap_min)}]
        cut via2 [lindex $xs 0] $ys
        cut via2 [lindex $xd 0] $yd
        lappend pins [list $source [lindex $xs 0] $ys]
        lappend pins [list $drain [lindex $xd 0] $yd]

        # gate, from the lower bar through a stub left of the first column
        set xg [expr {$x0 - $gate_exit}]
        rect m2 [expr {$xg - $end}] [expr {$ybar - $bar_height / 2.0}] [expr {$x0 + $p / 2.0}] [expr {$ybar + $bar_height / 2.0}]
        cut via2 $xg $ybar
        lappend pins [list $gate $xg $ybar]

        # the upper bar of a single finger is too small alone
        if {$fingers == 1} {
            set ytop [expr {$cy + $finger / 2.0 + $bar_offset}]
            rect m2 [expr {$cx - $bar_patch}] [expr {$ytop - $bar_height / 2.0}] [expr {$cx + $bar_patch}] [expr {$ytop + $bar_height / 2.0}]
        }
    } elseif {$kind eq "res"} {
        lassign $nets a b
        set ypad [expr {$length / 2.0 + $res_pad_offset}]
        set xt [expr {$cx + $finger / 2.0 + $res_exit}]
        rect m2 $cx [expr {$cy + $ypad - $end}] [expr {$xt + $end}] [expr {$cy + $ypad + $end}]
        cut via2 $xt [expr {$cy + $ypad}]
        cut via2 $cx [expr {$cy - $ypad}]
        rect m2 [expr {$cx - $res_pad}] [expr {$cy - $ypad - $res_pad_low}] [expr {$cx + $res_pad}] [expr {$cy - $ypad + $res_pad_stretch}]
        lappend pins [list $a $xt [expr {$cy + $ypad}]]
        lappend pins [list $b $cx [expr {$cy - $ypad}]]
    } else {
        # bottom plate: Metal5 stub below the plate, down to Metal3
        lassign $nets top bottom
        set left [expr {$cx - $width / 2.0}]
        set right [expr {$cx + $width / 2.0}]
        set xb [expr {$left + $cap_stub_width / 2.0}]
        set yb [expr {$base - $cap_stub + $cap_via_rise}]
        rect m5 $left [expr {$base - $cap_stub}] [expr {$left + $cap_stub_width}] [expr {$base + $cap_overlap}]
        stack $xb $yb m3 m5
        lappend pins [list $bottom $xb $yb]

        # top plate: TopMetal1 stub past the lower plate edge, TopVia1 to a Metal5 island
        set xt [expr {$right - $cap_margin - $cap_top_stub / 2.0}]
        set yt [expr {$base - $cap_top_drop + $cap_island / 2.0}]
        rect m6 [expr {$xt - $cap_top_stub / 2.0}] [expr {$yt - $cap_island / 2.0 - $top_enclosure}] \
            [expr {$xt + $cap_top_stub / 2.0}] [expr {$base + $cap_margin + $cap_top_overlap}]
        rect m5 [expr {$xt - $cap_island / 2.0}] [expr {$yt - $cap_island / 2.0}] \
            [expr {$xt + $cap_island / 2.0}] [expr {$yt + $cap_island / 2.0}]
        cut via5 $xt $yt $top_pad
        stack $xt $yt m3 m5
        lappend pins [list $top $xt $yt]
    }
    lappend ::pins {*}$pins
    return $width
}

proc rail_of {row} {
    foreach item $row {
        lassign $item kind name nets cell type
        if {$kind eq "mos" || $kind eq "res"} {
            return [list [expr {$type eq "pmos" ? "vdd" : "vss"}] $type]
        }
    }
    return {}
}

proc track_width {net} {
    global line supply_line
    return [expr {$net in {vdd vss} ? $supply_line : $line}]
}

# Space on either side of a track: wide for supplies, wider still beside an RF net
proc track_space {net} {
    global line_space supply_space rf_nets rf_space
    if {$net in $rf_nets} {return $rf_space}
    if {$net in {vdd vss}} {return $supply_space}
    return $line_space
}

# Occupancy of Metal3 and Metal4 as vertical segments {x y1 y2}, so that a spine and its
# landings keep clear of exits, cap stacks and other spines
proc clear_of {segments x y1 y2 distance} {
    foreach segment $segments {
        lassign $segment sx sy1 sy2
        if {abs($sx - $x) < $distance && $sy1 < $y2 + $distance && $sy2 > $y1 - $distance} {
            return 0
        }
    }
    return 1
}

proc spine_x {want y1 y2 landings} {
    global spine_pitch
    for {set i 0} {$i < 2000} {incr i} {
        set step [expr {($i + 1) / 2 * ($i % 2 ? 1 : -1)}]
        set x [snap [expr {$want + $step * $spine_pitch / 2.0}]]
        if {$x < $::spine_min_x} continue
        if {![clear_of $::m4 $x $y1 $y2 $spine_pitch]} continue
        set free 1
        foreach y $landings {
            if {![clear_of $::m3 $x $y $y $spine_pitch]} {set free 0; break}
        }
        if {$free} {return $x}
    }
    error "no room for a spine near $want"
}

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# BLOCK
# Draws the rows of ::rows in the current cell with their channels, joins each net's tracks
# through a Metal4 spine near its pins, and labels the ports on their spines at the top edge.
proc draw_block {ports} {
    global gap_n gap_p gap_cap rail_height channel_margin line block_margin ring_inset \
        ring_width rail_gap neck cap_top_drop
    set ::m3 {}
    set ::m4 {}
    set y 0.0
    set right 0.0
    set tracks {}
    set rails {}
    set pins_of [dict create]
    foreach row $::rows {
        set ::pins {}
        set ::necks {}
        set rail [rail_of $row]

        # place the row a channel's height up, once its nets are known
        set gap [expr {$rail eq "" ? $gap_cap : ([lindex $rail 1] eq "pmos" ? $gap_p : $gap_n)}]
        set nets {}
        foreach item $row {
            foreach net [lindex $item 2] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
        set height $channel_margin
        set offsets {}
        set last ""
        foreach net [lsort $nets] {
            set width [track_width $net]
            if {$last ne ""} {
                set height [expr {$height + max([track_space $last], [track_space $net])}]
            }
            set height [expr {$height + $width / 2.0}]
            lappend offsets $net $height
            set height [expr {$height + $width / 2.0}]
            set last $net
        }
        set height [expr {$height + $channel_margin}]
        if {$rail eq ""} {
            set height [expr {$height + $cap_top_drop}]
        } else {
            set height [expr {$height + $rail_height + $rail_gap}]
        }
        set base [snap [expr {$y + $height}]]

        set x $block_margin
        foreach item $row {
            set x [expr {$x + [place $item $x $base] + $gap}]
        }
        set row_right [expr {$x - $gap}]
        if {$row_right > $right} {set right $row_right}

        # supply rail under the row, with a neck up to every guard ring
        if {$rail ne ""} {
            set ring [expr {$base + $ring_inset}]
            set top [expr {$ring - $rail_gap}]
            set rail_y [snap [expr {$top - $rail_height / 2.0}]]
            rect m1 $block_margin [expr {$top - $rail_height}] $row_right $top
            foreach neck_x $::necks {
                rect m1 [expr {$neck_x - $neck / 2.0}] [expr {$top - $::neck_overlap}] [expr {$neck_x + $neck / 2.0}] [expr {$ring + $::neck_overlap}]
            }
            lappend rails [list [lindex $rail 0] $rail_y $block_margin $row_right]
            dict lappend pins_of [lindex $rail 0] [expr {($block_margin + $row_right) / 2.0}]
        }

        # tracks and exits
        foreach {net offset} $offsets {
            set ty [snap [expr {$y + $offset}]]
            set xs {}
            foreach pin $::pins {
                lassign $pin pnet px py
                if {$pnet ne $net} continue
                vline m3 $px $ty $py
                cut via2 $px $ty
                lappend ::m3 [list $px [expr {min($ty, $py)}] [expr {max($ty, $py)}]]
                lappend xs $px
                dict lappend pins_of $net $px
            }
            lappend tracks [list $net $ty [lindex [lsort -real $xs] 0] [lindex [lsort -real $xs] end]]
        }

        # the two tracks of a matched pair span the same length
        foreach pair $::pairs {
            set ends {}
            foreach track [lrange $tracks end-[expr {[llength $offsets] / 2 - 1}] end] {
                if {[lindex $track 0] in $pair} {lappend ends [lindex $track 2] [lindex $track 3]}
            }
            if {[llength $ends] < 4} continue
            set ends [lsort -real $ends]
            set first [expr {[llength $tracks] - [llength $offsets] / 2}]
            for {set i $first} {$i < [llength $tracks]} {incr i} {
                set track [lindex $tracks $i]
                if {[lindex $track 0] in $pair} {
                    lset tracks $i [list [lindex $track 0] [lindex $track 1] [lindex $ends 0] [lindex $ends end]]
                }
            }
        }

        # the next row starts above this one
        set top_of_row 0
        foreach item $row {
            if {[lindex $item 0] eq "space"} continue
            set h [lindex [cell_size [lindex $item 3]] 1]
            if {$h > $top_of_row} {set top_of_row $h}
        }
        set y [expr {$base + $top_of_row}]
    }
    set top [snap [expr {$y + $block_margin}]]

    # spines for ports, rails and nets of several channels, placed by their pins' median
    set count [dict create]
    foreach track $tracks {dict incr count [lindex $track 0]}
    foreach rail $rails {dict incr count [lindex $rail 0] 2}
    set spines {}
    foreach net [lsort [dict keys $count]] {
        if {$net in $ports || [dict get $count $net] > 1} {lappend spines $net}
    }
    set spine_of [dict create]
    foreach net $spines {
        set landings {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {lappend landings [lindex $track 1]}
        }
        foreach rail $rails {
            if {[lindex $rail 0] eq $net} {lappend landings [lindex $rail 1]}
        }
        set y1 [lindex [lsort -real $landings] 0]
        set y2 [expr {$net in $ports ? $top : [lindex [lsort -real $landings] end]}]
        set sx [spine_x [median [dict get $pins_of $net]] $y1 $y2 $landings]
        dict set spine_of $net [list $sx $y1 $y2]
        lappend ::m4 [list $sx $y1 $y2]
        foreach landing $landings {lappend ::m3 [list $sx $landing $landing]}
        if {$sx > $right} {set right $sx}
    }

    # a port that no device uses still gets its pin
    foreach net $ports {
        if {$net ni $spines} {
            set y1 [expr {$top - $::pin_length}]
            set sx [spine_x [expr {$right + $::spine_pitch}] $y1 $top {}]
            dict set spine_of $net [list $sx $y1 $top]
            lappend ::m4 [list $sx $y1 $top]
            lappend spines $net
        }
    }

    foreach track $tracks {
        lassign $track net ty xmin xmax
        set width [track_width $net]
        if {[dict exists $spine_of $net]} {
            set sx [lindex [dict get $spine_of $net] 0]
            hline m2 $ty [expr {min($xmin, $sx)}] [expr {max($xmax, $sx)}] $width
            stack $sx $ty m2 m4
        } else {
            hline m2 $ty $xmin $xmax $width
        }
    }
    foreach rail $rails {
        lassign $rail net ry x1 x2
        set sx [lindex [dict get $spine_of $net] 0]
        set tab $::rail_tab
        if {$sx > $x2 - $tab} {
            rect m1 $x2 [expr {$ry - $tab}] [expr {$sx + $tab}] [expr {$ry + $tab}]
        }
        if {$sx < $x1 + $tab} {
            rect m1 [expr {$sx - $tab}] [expr {$ry - $tab}] $x1 [expr {$ry + $tab}]
        }
        stack $sx $ry m1 m4
    }
    foreach net $spines {
        lassign [dict get $spine_of $net] sx y1 y2
        vline m4 $sx $y1 $y2
        if {$net in $ports} {
            box values [expr {$sx - 0.1}] [expr {$top - 0.1}] [expr {$sx + 0.1}] $top
            label $net c m4
            port make
        }
    }
    set ::rows {}
    set pins [dict create]
    foreach net $ports {dict set pins $net [lindex [dict get $spine_of $net] 0]}
    return [list [snap [expr {$right + $block_margin}]] $top $pins]
}

# COMMON-CENTROID ROW
# Units of two devices in the order given (a or b), between one dummy unit at each end.
proc centroid {type finger length fingers order a b} {
    dummy $type $finger $length 2
    foreach unit [split $order ""] {
        lassign [set $unit] name drain gate source
        mos $name $type [expr {$finger * $fingers}] $length $fingers $drain $gate $source
    }
    dummy $type $finger $length 2
}

# GM_IN
proc gm_in {} {
    begin_row
    centroid nmos 5 0.13 30 abbaabba {xm1p int_n inp s1} {xm1n int_p inn s1}
    end_row

    begin_row
    mos xmfoot nmos 150 0.13 60 sf en vss
    mos xmfoot nmos 150 0.13 60 sf en vss
    end_row

    begin_row
    res xrs1 40 1.33 s1 sf
    res xrintp 10 7.5 vdd int_p
    res xrintn 10 7.5 vdd int_n
    res xrcmp 1 19 int_p cm_int
    res xrcmn 1 19 int_n cm_int
    res xrsh 0.5 15 cm_int vss
    res xrs5p 10 1.65 vdd s5p
    res xrs5n 10 1.65 vdd s5n
    res xrbp 1 5.6 inp vbi
    res xrbn 1 5.6 inn vbi
    end_row

    begin_row
    mos xm5p pmos 80 0.13 16 int_p cm_int s5p
    mos xm5n pmos 80 0.13 16 int_n cm_int s5n
    mos xm5n pmos 80 0.13 16 int_n cm_int s5n
    mos xm5p pmos 80 0.13 16 int_p cm_int s5p
    end_row

    begin_row
    cmim xcbi 32 32 vbi vss
    end_row
}

# GM_FB
proc gm_fb {} {
    begin_row
    centroid nmos 2.5 0.13 2 abbabaab {xm2p inp g_p sp} {xm2n inn g_n sn}
    mos xmst nmos 5 0.5 1 stail vbt2 vss
    mos xmsa nmos 8 1 1 dsa vbi stail
    mos xmsb nmos 8 1 1 vsrv vb1 stail
    end_row

    begin_row
    mos xmtp nmos 80 0.5 16 sp vbt2 vss
    mos xmtn nmos 80 0.5 16 sn vbt2 vss
    mos xmtn nmos 80 0.5 16 sn vbt2 vss
    mos xmtp nmos 80 0.5 16 sp vbt2 vss
    end_row

    begin_row
    mos xcbt2 nmos 20 24 2 vss vbt2 vss
    mos xcbt2 nmos 20 24 2 vss vbt2 vss
    end_row

    begin_row
    res xrdeg 2 1.94 sp sn
    res xrgp 0.5 1.1 g_p vg23
    res xrgn 0.5 1.1 g_n vg23
    res xrbt2 0.5 5.7 vbt vbt2
    res xrlp 2 12.85 vdd inp
    res xrln 2 12.85 vdd inn
    res xrsp 7.35 4.5 vdd lp
    res xrsn 7.35 4.5 vdd ln
    end_row

    begin_row
    mos xmcp pmos 150 0.35 25 inp vsrv_ld lp
    mos xmcn pmos 150 0.35 25 inn vsrv_ld ln
    mos xmcn pmos 150 0.35 25 inn vsrv_ld ln
    mos xmcp pmos 150 0.35 25 inp vsrv_ld lp
    mos xmsda pmos 5 1 1 dsa dsa vdd
    mos xmsdb pmos 5 1 1 vsrv dsa vdd
    mos xcsv pmos 30 29 2 vdd vsrv vdd
    end_row

    begin_row
    cmim xccp 28 28 int_p g_p
    cmim xccn 28 28 int_n g_n
    end_row
}

# GM_OUT
proc gm_out_branch {side tail load gate_b gate_c source_p source_n load_p load_n} {
    begin_row
    mos xmt${side}p nmos 240 0.5 48 $source_p $tail vss
    mos xmt${side}n nmos 240 0.5 48 $source_n $tail vss
    mos xmt${side}n nmos 240 0.5 48 $source_n $tail vss
    mos xmt${side}p nmos 240 0.5 48 $source_p $tail vss
    end_row

    begin_row
    mos xml${side}p pmos 131.1 0.25 23 outn $gate_b $load_p
    mos xmc${side}p pmos 131.1 0.25 23 outn $gate_c $load_p
    mos xml${side}p pmos 131.1 0.25 23 outn $gate_b $load_p
    mos xml${side}n pmos 131.1 0.25 23 outp $gate_b $load_n
    mos xmc${side}n pmos 131.1 0.25 23 outp $gate_c $load_n
    mos xml${side}n pmos 131.1 0.25 23 outp $gate_b $load_n
    end_row
}

proc gm_out {} {
    begin_row
    mos xinvn nmos 1 0.13 1 range_lo range_hi vss
    mos xtgtn nmos 2 0.13 1 vbt range_hi vbt_b
    mos xoffn nmos 2 0.13 1 vbt_b range_lo vss
    mos xtgpn nmos 2 0.13 1 vbp range_hi vbp_b
    mos xtgcn nmos 2 0.13 1 vcmfb range_hi vcm_b
    res xrdega 6 1.95 sap san
    res xrdegb 6 1.95 sbp sbn
    end_row

    begin_row
    mos xinvp pmos 2 0.13 1 range_lo range_hi vdd
    mos xtgtp pmos 2 0.13 1 vbt range_lo vbt_b
    mos xtgpp pmos 2 0.13 1 vbp range_lo vbp_b
    mos xoffp pmos 2 0.13 1 vbp_b range_hi vdd
    mos xtgcp pmos 2 0.13 1 vcmfb range_lo vcm_b
    mos xoffc pmos 2 0.13 1 vcm_b range_hi vdd
    end_row

    begin_row
    centroid nmos 2.5 0.13 6 abbabaab {xmap outn g_p sap} {xman outp g_n san}
    centroid nmos 2.5 0.13 6 abbabaab {xmbp outn g_p sbp} {xmbn outp g_n sbn}
    end_row

    gm_out_branch a vbt vbp vbp vcmfb sap san lap lan
    gm_out_branch b vbt_b vbp_b vbp_b vcm_b sbp sbn lbp lbn

    begin_row
    res xrlap 39 6.69 vdd lap
    res xrlan 39 6.69 vdd lan
    res xrlbp 39 6.69 vdd lbp
    res xrlbn 39 6.69 vdd lbn
    end_row
}

# CMFB
proc cmfb {} {
    begin_row
    mos xmet nmos 4 0.5 1 tail vbt vss
    mos xmea nmos 4 1 1 da cm tail
    mos xmeb nmos 4 1 1 db vb1 tail
    mos xmsn nmos 2 0.25 1 dn dn vss
    mos xmso nmos 18 0.25 9 vcmfb dn vss
    res xrsp 0.5 19 outp cm
    res xrsn 0.5 19 outn cm
    res xrz 0.5 5 db zc
    res xrdr 4.7 9.82 vdd sd
    end_row

    begin_row
    mos xmma pmos 6 0.35 2 da da vdd
    mos xmmb pmos 6 0.35 2 db da vdd
    mos xmsp pmos 12 0.35 4 dn db vdd
    mos xmdr pmos 31 0.25 10 vcmfb vcmfb sd
    end_row

    begin_row
    cmim xcsp 10 10 outp cm
    cmim xcsn 10 10 outn cm
    cmim xcz 60 60 vdd zc
    end_row
}

# BIAS
proc bias {} {
    begin_row
    mos xmref nmos 20 0.5 4 iref iref vss
    mos xmsink nmos 20 0.5 4 ssink vbt vss
    mos xmsc nmos 2.5 0.13 1 dbp vg23 ssink
    mos xmfs nmos 20 0.5 4 fr vbt vss
    mos xmfs1 nmos 20 0.5 4 fc vbt vss
    mos xmfc nmos 20 0.5 4 fv vg23 fc
    mos xm1r nmos 10 0.13 2 d1r vb1 s1r
    mos xmr23 nmos 3 0.13 1 vg23 vg23 srep
    mos xmrt nmos 10 2 1 srt fr vss
    mos xmfootr nmos 2.5 0.13 1 sfr en vss
    mos xmdet nmos 2 0.5 1 idle vbt vss
    mos xmhys nmos 1 0.5 1 hys vbt vss
    mos xmhyss nmos 1 0.13 1 idle en hys
    mos xmi1n nmos 1 0.13 1 en1 idle vss
    mos xmi2n nmos 3 0.13 1 en2 en1 vss
    mos xmi3n nmos 9 0.13 1 en en2 vss
    res xrbt 0.5 3.8 iref vbt
    res xrbp 0.5 3.8 dbp vbp
    res xrpb 2.35 9.82 vdd sbp
    res xrd1r 0.5 4.29 vb1 d1r
    res xrs1r 1 4.14 s1r sfr
    res xrt 0.5 2.5 srep srt
    end_row

    begin_row
    mos xcg23 nmos 19 38 2 vss vg23 vss
    end_row
    begin_row
    mos xcg23 nmos 19 38 2 vss vg23 vss
    end_row

    begin_row
    mos xmpb pmos 13.5 0.25 5 dbp dbp sbp
    mos xmfr pmos 240 0.3 24 fr fr vdd
    mos xmfv pmos 80 1 8 fv fv vdd
    mos xmpv1 pmos 51.6 1 12 vb1 fv vdd
    mos xmpv2 pmos 220 0.3 22 vg23 fr vdd
    mos xmpull pmos 1 12 1 idle vss vdd
    mos xmi1p pmos 2 0.13 1 en1 idle vdd
    mos xmi2p pmos 6 0.13 1 en2 en1 vdd
    mos xmi3p pmos 18 0.13 1 en en2 vdd
    end_row

    begin_row
    cmim xcbt 20 20 vbt vss
    cmim xcbp 20 20 vdd vbp
    cmim xcfr 20 20 vdd fr
    cmim xcb1 40 40 vb1 vss
    cmim xcidle 20 20 vdd idle
    end_row
}

# BUILD
# Magic keeps going after a Tcl error, so any error ends the run with a non-zero status.
if {[catch {
    set out build/layout
    file mkdir $out
    set blocks {
        gm_in {inp inn int_p int_n vbi en vdd vss}
        gm_fb {int_p int_n g_p g_n inp inn vbi vb1 vg23 vbt vbp vsrv vsrv_ld vdd vss}
        gm_out {g_p g_n outp outn range_hi vbt vbp vcmfb vdd vss}
        cmfb {outp outn vb1 vcmfb vbt vdd vss}
        bias {iref vb1 vg23 vbt vbp en vdd vss}
    }
    foreach {block ports} $blocks {
        load $block
        box values 0 0 0 0
        $block
        set drawn($block) [draw_block $ports]
    }

    # MACRO
    # The blocks sit side by side, gm_fb between its two neighbours on int and g. Their pins
    # rise on Metal4 into a channel of Metal5 tracks above them, which also carries the
    # macro's pins to its edges: the outputs and iref to the right, beside cmfb and bias.
    set macro_pins {inp inn outp outn range_hi iref vdd vss}
    set right_pins {outp outn iref}
    set block_gap 4.0
    set macro_channel 2.0
    set aliases {vsrv_ld vsrv}
    load kitemirror
    box values 0 0 0 0
    set x $block_gap
    set height 0
    set points [dict create]
    foreach {block ports} $blocks {
        lassign $drawn($block) width top pins
        getcell $block child 0 0 parent $x 0
        dict for {net px} $pins {
            if {[dict exists $aliases $net]} {set net [dict get $aliases $net]}
            dict lappend points $net [list [expr {$x + $px}] $top]
        }
        set x [expr {$x + $width + $block_gap}]
        if {$top > $height} {set height $top}
    }
    set macro_width $x
    set y [expr {$height + $macro_channel}]
    set last ""
    set routes [open $out/routes.txt w]
    puts $routes "# net  drawn length between the blocks, um (Metal4 risers and Metal5 track)"
    foreach net [lsort [dict keys $points]] {
        if {[llength [dict get $points $net]] < 2 && $net ni $macro_pins} continue
        if {$last ne ""} {set y [expr {$y + max([track_space $last], [track_space $net])}]}
        set width [track_width $net]
        set ty [snap [expr {$y + $width / 2.0}]]
        set xs {}
        set length 0.0
        foreach point [dict get $points $net] {
            lassign $point px top
            vline m4 $px $top $ty
            cut via4 $px $ty
            lappend xs $px
            set length [expr {$length + $ty - $top}]
        }
        foreach pair $pairs {
            if {$net ni $pair} continue
            foreach other $pair {
                foreach point [dict get $points $other] {lappend xs [lindex $point 0]}
            }
        }
        set xs [lsort -real $xs]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net in $macro_pins} {
            if {$net in $right_pins} {set x2 [expr {$macro_width - 0.15}]} else {set x1 0.15}
        }
        hline m5 $ty $x1 $x2 $width
        puts $routes [format "%-10s %7.1f" $net [expr {$length + $x2 - $x1}]]
        if {$net in $macro_pins} {
            set edge [expr {$net in $right_pins ? $macro_width - 0.2 : 0}]
            box values $edge [expr {$ty - 0.1}] [expr {$edge + 0.2}] [expr {$ty + 0.1}]
            label $net c m5
            port make
        }
        set y [expr {$y + $width}]
        set last $net
    }
    close $routes
    gds write $out/kitemirror.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
