# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kitemirror.tcl
# Lengths are in um (the rc file sets units microns). Currents are in mA, each the DC current
# at ff_cold (ff, 1.32 V, -40 C, high range), the corner of most current.

# RULES AND PITCHES
set grid 0.005
set cut 0.2                ;# painted via square, one 0.19 cut
set cut_pitch 0.42         ;# via array pitch, 0.22 between cuts
set array_pitch 0.49       ;# row pitch of an array of more than three rows and columns
set top_cut 0.62           ;# painted TopVia1 square, one 0.42 cut
set top_cut_pitch 0.92
set top_around 0.32        ;# TopMetal1 beyond a TopVia1 array
set top2_cut 1.9           ;# painted TopVia2 square, one 0.9 cut
set top2_cut_pitch 1.96
set enclosure 0.06         ;# metal beyond a via array
set end 0.15               ;# line end beyond its last via centre
set landing 0.4            ;# square on each middle layer of a one-cut stack
set landing_gap 0.15       ;# between the two halves of a track reached from both sides
set line 0.28              ;# signal strap, exit, track and spine width
set line_space 0.26
set m3_space 0.205         ;# Metal3 space 0.21 on the 0.005 grid
set wide_m3 0.235          ;# and 0.24 beside a wide line over more than 1 um
set wide_line 0.39
set pitch [expr {$line + $line_space}]
set wide_space 0.6         ;# beside supply and high-current lines
set rf_space 1.5           ;# RF tracks keep their coupling to neighbours low
set cross_reach 1.0        ;# a crossover's Metal4 end beyond the other net's track end, less a width
set finger_extra 0.38      ;# finger pitch is l plus this
set column_inset 0.07      ;# M1 column end inside the finger
set strap_inset 0.30       ;# lowest strap centre above the column's lower end
set bar_offset 0.22        ;# gate bar centre beyond the finger end
set bar_height 0.29
set gate_exit 0.55         ;# gate exit beyond the outer column
set gate_cuts 3            ;# cuts down an RF gate's stub
set strap_min 0.45         ;# a one-via strap is stretched by this for Metal2's area
set bar_patch 0.3          ;# half width of the patch on a single finger's upper gate bar
set ring_inset 0.38        ;# guard ring M1 inside Magic's cell box
set gap_n 0.0              ;# Magic's box of an NMOS or rppd holds 0.28 of margin
set gap_p 0.0              ;# PMOS wells abut and merge
set gap_cap 2.0            ;# between MIM cells
set rail_height 0.6
set rail_gap 0.3           ;# the rail keeps 0.22 from the gate bars through necks
set neck 0.2
set neck_overlap 0.1
set channel_margin 0.5     ;# rail or row to the nearest track
set spine_gap 1.0          ;# between spines at a block's edge, so that TopMetal1 risers over them keep 1.8
set edge_gap 1.5           ;# innermost spine to the widest row
set block_margin 1.0
set link_margin 0.8        ;# a link to the cells beside it
set pin_length 2.0         ;# spine of a port that no device uses
set supply_min 2.0         ;# a supply spine holds the TopVia2 of its stack to a shield
set res_pad_offset 0.24    ;# rppd contact pad centre beyond l/2
set res_pad_half 0.185     ;# half height of the generator's Metal2 pad
set res_pad_inset 0.07     ;# pad end inside the body's width
set res_exit 0.3           ;# top pad exit beside a narrow body
set res_pad 0.18           ;# half width of the generator's Metal2 pad on a 0.5 um rppd
set res_pad_stretch 0.4    ;# a narrow body's lower pad is stretched up to this for Metal2's area
set res_slot 0.5           ;# exit pitch along a wide pad
set narrow_res 2.0         ;# narrower bodies take one exit at each end
set cap_margin 0.6         ;# Metal5 plate beyond the MIM
set cap_stub 1.2           ;# bottom-plate stub below the plate
set cap_stub_width 3.0      ;# holds seven cuts a level: one cut is 9 ohm, in series with Cc
set cap_via_rise 0.3       ;# via stack above the stub's lower end
set cap_overlap 0.1        ;# stub into the plate
set cap_top_stub 3.6       ;# TopMetal1 stub width, over an island of three TopVia1 cuts
set cap_top_drop 4.4       ;# TopMetal1 stub below the plate
set cap_island 3.0         ;# Metal5 island under TopVia1
set top_enclosure 0.3      ;# TopMetal1 stub beyond the island, for TopVia1's enclosure
set cap_top_overlap 1.0    ;# TopMetal1 stub into the top plate

# CURRENT DENSITY
# The kit's process specification (current density, 11 years at 105 C). TopMetal1 is held
# to the Metal2 to Metal5 figure.
set density 2.0            ;# Metal2 to TopMetal1, mA per um of width
set narrow_current 0.6     ;# a line 0.2 to 0.3 um wide
set cut_current 0.4        ;# Via1 to Via4, a cut
set top_cut_current 1.4    ;# TopVia1, a cut
# Supply, source and bias lines are drawn at a quarter of the density limit, so that 100 um of
# such a line drops 4.4 mV (88 mOhm a square) at its full current.
set drop_density 0.5       ;# mA per um of width
set full_current 1.0       ;# a device above this takes an exit on every column
set tap_width 3.0
set bus_reach 5.0          ;# top of the macro's vss bus in a block's frame
set rf_nets {inp inn int_p int_n g_p g_n outp outn}
# Least widths of each RF pair's tracks and spines (Metal2 and Metal4, 0.11 ohm a square). The
# inputs feed gm1's and gm2's gates from the spines at the blocks' edges over about 300 um,
# and their resistance costs Gm; int's and g's capacitance costs low-range IIP3 and NF.
set rf_track {in 3.0 int 1.0 g 1.0 out 1.0}
set rf_spine {in 6.0 int 3.0 g 3.0 out 3.0}
# Every RF spine but g's carries a TopMetal1 strap (18 against 88 mOhm a square) this much
# narrower than itself, which continues as the riser to the net's route between the blocks.
# g's straps would add 28 fF beside the inputs' and int's, which low-range IIP3 cannot spare.
set riser_inset 0.8        ;# a strap on a 3 um spine is 2.2 um, wide enough for TopVia2
set strap_stack 1.4        ;# least height of a stack from a spine to its strap
set top_inset 0.1          ;# such a stack inside the strap, for TopVia1's 0.42 enclosure

# PRIMITIVES
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc snap_up {value} {
    global grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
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

# Width of a Metal2 to TopMetal1 line for its current, and wide enough that a square of it
# holds the cuts of that current where it crosses another such line. An RF net is held to the
# density limit and to rf_track, so that its capacitance stays small; any other net is drawn
# for its drop.
# Exits a pad, as many as the pad holds, of the resistors that degenerate gm3's pairs: one cut
# is 9 ohm, which R_d's 124 ohm would carry in series at each end
set signal_res {xrdega 5 xrdegb 5}

# Bias gates whose wiring noise reaches the signal, by block: the wiring to gm3's tail gates
# moves each tail on its own
set quiet_gates {gm_out {vbt vbt_b}}
proc quiet {net} {
    return [expr {[dict exists $::quiet_gates $::block] && $net in [dict get $::quiet_gates $::block]}]
}

# The entry of an RF net's pair in a table of least widths
proc rf_least {table net} {
    return [dict get $table [regsub {_?[pn]$} $net ""]]
}

proc width_for {current {net ""}} {
    global line density drop_density narrow_current cut cut_pitch enclosure rf_nets
    set rf [expr {$net in $rf_nets}]
    set least_rf [expr {$rf ? [rf_least $::rf_track $net] : 0}]
    if {$current <= $::cut_current} {return [expr {$rf ? $least_rf : $line}]}
    set side [expr {int(ceil(sqrt([cuts_for $current])))}]
    set square [expr {2 * $enclosure + $cut + ($side - 1) * $cut_pitch}]
    if {$rf} {
        set least [expr {max($least_rf, $current / $density)}]
    } else {
        set least [expr {$current <= $narrow_current ? $line : $current / $drop_density}]
    }
    return [snap_up [expr {max($least, $square)}]]
}

# One row of the current-density table: a path, its DC current, its width and its limit
set density_rows {}
proc density_row {path current width} {
    if {$current <= 0} return
    set limit [expr {$width <= 0.3 ? $::narrow_current : $width * $::density}]
    if {$current > $limit + 1e-9} {error "$path carries $current mA over its $limit mA"}
    lappend ::density_rows [format "%-34s %7.3f %7.2f %7.2f" $path $current $width $limit]
}

proc cuts_for {current {limit 0}} {
    if {$limit == 0} {set limit $::cut_current}
    return [expr {max(1, int(ceil($current / $limit - 1e-9)))}]
}

# k of n positions, symmetric about the middle
proc spread {n k} {
    if {$k > $n} {error "$k exits on $n columns"}
    set picked {}
    for {set j 0} {$j < $k} {incr j} {
        set mirror [expr {$k - 1 - $j}]
        if {$j < $mirror} {
            lappend picked [expr {int(floor(($j + 0.5) * $n / double($k)))}]
        } elseif {$j == $mirror} {
            lappend picked [expr {($n - 1) / 2}]
        } else {
            set i [lindex $picked $mirror]
            lappend picked [expr {$n - 1 - $i}]
        }
    }
    return $picked
}

# A row of cuts across a vertical line, centred on x
proc cut_row {layer x y count} {
    global cut_pitch
    set x1 [expr {$x - ($count - 1) * $cut_pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        cut $layer [expr {$x1 + $i * $cut_pitch}] $y
    }
}

# Width of an exit that holds count cuts side by side
proc exit_width {count} {
    global line cut cut_pitch enclosure
    if {$count == 1} {return $line}
    return [expr {($count - 1) * $cut_pitch + $cut + 2 * $enclosure}]
}

# An array of count cuts of one via layer inside a rectangle; fails if they don't fit. A
# count of 0 fills the rectangle, with at least least cuts. An array of more than three rows
# and columns of Via1 to Via4 keeps a wider space between its rows.
proc cut_array {layer x1 y1 x2 y2 count {size 0} {pitch 0} {least 1} {around -1}} {
    global cut cut_pitch enclosure array_pitch
    if {$size == 0} {set size $cut}
    if {$pitch == 0} {set pitch $cut_pitch}
    if {$around < 0} {set around $enclosure}
    set ex [expr {max(0.0, min($around, ($x2 - $x1 - $size) / 2.0))}]
    set ey [expr {max(0.0, min($around, ($y2 - $y1 - $size) / 2.0))}]
    set columns [expr {int(floor(($x2 - $x1 - 2 * $ex - $size) / $pitch + 1e-6)) + 1}]
    set row_pitch $pitch
    set rows [expr {int(floor(($y2 - $y1 - 2 * $ey - $size) / $row_pitch + 1e-6)) + 1}]
    if {$columns > 3 && $rows > 3 && $size == $cut} {
        set row_pitch $array_pitch
        set rows [expr {int(floor(($y2 - $y1 - 2 * $ey - $size) / $row_pitch + 1e-6)) + 1}]
    }
    if {$count == 0} {set count [expr {max($least, $columns * $rows)}]}
    if {$columns < 1 || $rows < 1 || $columns * $rows < $count} {
        error "$count cuts of $layer don't fit in [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]]"
    }
    set rows [expr {int(ceil($count / double($columns)))}]
    set columns [expr {int(ceil($count / double($rows)))}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set placed 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$placed == $count} break
            cut $layer [expr {$cx + ($c - ($columns - 1) / 2.0) * $pitch}] [expr {$cy + ($r - ($rows - 1) / 2.0) * $row_pitch}] $size
            incr placed
        }
    }
}

# A stack between two metals over a rectangle, with the cuts for a current at each level and
# as many more as the rectangle holds, so that each level drops under 1 mV
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}
proc stack {x1 y1 x2 y2 from to current} {
    global metals vias landing top_cut top_cut_pitch top_cut_current top2_cut top2_cut_pitch \
        top_around
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    set one [expr {$x2 - $x1 < $landing || $y2 - $y1 < $landing}]
    for {set k $i} {$k < $j} {incr k} {
        set layer [lindex $vias $k]
        if {$layer eq "via6"} {
            cut_array via6 $x1 $y1 $x2 $y2 0 $top2_cut $top2_cut_pitch 1 0.0
        } elseif {$layer eq "via5"} {
            cut_array via5 $x1 $y1 $x2 $y2 0 $top_cut $top_cut_pitch [cuts_for $current $top_cut_current] $top_around
        } elseif {$one} {
            if {$current > $::cut_current} {error "one cut of $layer for $current mA"}
            cut $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        } else {
            cut_array $layer $x1 $y1 $x2 $y2 0 0 0 [cuts_for $current]
        }
        if {$k > $i} {
            if {$one} {
                cut [lindex $metals $k] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $landing
            } else {
                rect [lindex $metals $k] $x1 $y1 $x2 $y2
            }
        }
    }
}

# DEVICES
# A row item is a list: kind name nets cell type finger length fingers current.

# Magic names a generated cell by a 30-bit hash of its parameters. Two devices of the macro
# shared a name, and the second was drawn into the first's cell, so each parameter set gets a
# cell of its own here, numbered in order.
proc device_cell {gencell args} {
    set key [list $gencell {*}$args]
    if {[info exists ::device_cells($key)]} {return $::device_cells($key)}
    set parameters [magic::gencell_defaults $gencell sg13g2 [dict create {*}$args]]
    set name ${gencell}_[incr ::device_count]
    suspendall
    cellname create $name
    pushstack $name
    sg13g2::${gencell}_draw $parameters
    property library sg13g2
    property gencell $gencell
    property parameters $parameters
    popstack
    resumeall
    set ::device_cells($key) $name
    return $name
}

proc cell_size {cell} {
    if {![info exists ::sizes($cell)]} {
        getcell $cell child 0 0 parent 0 0
        set bb [box values]
        delete
        set ::sizes($cell) [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    }
    return $::sizes($cell)
}

proc mos {name type width length fingers drain gate source {current 0}} {
    set finger [snap [expr {$width / double($fingers)}]]
    set cell [device_cell sg13_lv_$type w $finger l $length nf $fingers \
        conn_gates 1 guard 1 viasrc 0 viadrn 0 doports 0]
    lappend ::row [list mos $name [list $drain $gate $source] $cell $type $finger $length $fingers $current]
}

proc dummy {type finger length fingers} {
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    mos dummy $type [expr {$finger * $fingers}] $length $fingers $rail $rail $rail
}

# A strapped resistor joins each pad over its width to a track: its upper pad's net must lie
# in the channel above the row and its lower pad's in the channel below.
proc res {name width length a b {current 0} {strap 0}} {
    set cell [device_cell rppd w $width l $length bar 0 doports 0]
    lappend ::row [list res $name [list $a $b] $cell nmos $width $length 1 $current $strap]
}

proc cmim {name width length top bottom} {
    set cell [device_cell cap_cmim w $width l $length doports 0]
    lappend ::row [list cap $name [list $top $bottom] $cell cap $width $length 1 0]
}

proc space {width} {
    lappend ::row [list space $width]
}

# A vertical Metal4 link through a gap in the row, joining a net's tracks below and above it
proc link {net {current 0}} {
    set width [width_for $current $net]
    lappend ::row [list link $net [expr {$width + 2 * $::link_margin}] $current $width]
}

# Units of two devices in the order given (a or b), between one dummy unit at each end
proc centroid {type finger length fingers order a b {current 0} {gap 0}} {
    dummy $type $finger $length 2
    set i 0
    foreach unit [split $order ""] {
        # a gap at the axis; the order is symmetric, so its two inner units are one of each
        if {$gap > 0 && $i == [string length $order] / 2} {space $gap}
        lassign [set $unit] name drain gate source
        mos $name $type [expr {$finger * $fingers}] $length $fingers $drain $gate $source $current
        incr i
    }
    dummy $type $finger $length 2
}

# Place one item with its lower left at (x, base); return its width and record its pins as
# {net x y cuts}. An item right of the block's axis is drawn mirrored.
proc place {item x base axis} {
    global ring_inset finger_extra column_inset strap_inset bar_offset bar_height gate_exit \
        pitch line res_pad_offset res_exit cap_margin cap_stub cap_top_stub cap_top_drop \
        cap_island top_pad end strap_min bar_patch res_pad res_pad_half res_pad_inset \
        res_pad_stretch res_slot narrow_res cap_stub_width cap_via_rise cap_overlap cut \
        cut_pitch enclosure \
        top_enclosure cap_top_overlap top_cut top_cut_pitch
    lassign $item kind name nets cell type finger length fingers current strap
    if {$kind eq "space"} {return [lindex $item 1]}
    if {$kind eq "link"} {
        lappend ::row_links [list $name [snap [expr {$x + $nets / 2.0}]] $type $cell]
        return $nets
    }
    lassign [cell_size $cell] width height
    set cx [snap [expr {$x + $width / 2.0}]]
    set cy [snap [expr {$base + $height / 2.0}]]
    set side [expr {$cx > $axis + 0.01 ? -1 : 1}]
    getcell $cell child 0 0 parent $cx $cy
    lappend ::necks $cx
    set pins {}

    if {$kind eq "mos"} {
        lassign $nets drain gate source
        set p [expr {$length + $finger_extra}]
        set x0 [expr {$cx - $fingers * $p / 2.0}]
        set xn [expr {$cx + $fingers * $p / 2.0}]
        set ys [expr {$cy - $finger / 2.0 + $column_inset + $strap_inset}]
        set yd [expr {$fingers == 1 ? $ys : max($ys + $pitch, $cy)}]
        set ybar [expr {$cy - $finger / 2.0 - $bar_offset}]

        # columns counted from the outer side, sources on the even ones
        set xs {}
        set xd {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set xc [expr {$side > 0 ? $x0 + $i * $p : $xn - $i * $p}]
            if {$i % 2 == 0} {
                cut via1 $xc $ys
                lappend xs $xc
            } else {
                cut via1 $xc $yd
                lappend xd $xc
            }
        }
        set xs [lsort -real $xs]
        set xd [lsort -real $xd]
        set s_lo [lindex $xs 0]
        set s_hi [lindex $xs end]
        set d_lo [lindex $xd 0]
        set d_hi [lindex $xd end]
        if {[llength $xs] == 1} {
            if {$side > 0} {set s_lo [expr {$s_hi - $strap_min}]} else {set s_hi [expr {$s_lo + $strap_min}]}
        }
        if {[llength $xd] == 1} {
            if {$side > 0} {set d_hi [expr {$d_lo + $strap_min}]} else {set d_lo [expr {$d_hi - $strap_min}]}
        }
        hline m2 $ys $s_lo $s_hi
        hline m2 $yd $d_lo $d_hi
        # a device of more than a cut's current takes an exit on every other column of each
        # terminal that is not an RF net, and on every column above full_current, so that its source, and the source of the device
        # that it feeds, see little of the wiring's resistance; more exits on an RF drain
        # cost more in capacitance than they save in resistance
        set count [cuts_for $current]
        foreach {net columns y} [list $source $xs $ys $drain $xd $yd] {
            set n [llength $columns]
            set k [expr {min($count, $n)}]
            if {$net ni $::rf_nets && $current > $::cut_current} {set k [expr {max($k, ($n + 1) / 2)}]}
            if {$net ni $::rf_nets && $current > $::full_current} {set k $n}
            foreach i [spread $n $k] {
                if {$side < 0} {set i [expr {$n - 1 - $i}]}
                set xc [lindex $columns $i]
                cut via2 $xc $y
                lappend pins [list $net $xc $y 1]
            }
            if {$current > [llength $columns] * $::cut_current} {
                error "$name: $current mA on [llength $columns] columns"
            }
        }

        # gate, from the lower bar through a stub beyond the outer column
        if {$side > 0} {
            set xg [expr {$x0 - $gate_exit}]
            rect m2 [expr {$xg - $end}] [expr {$ybar - $bar_height / 2.0}] [expr {$x0 + $p / 2.0}] [expr {$ybar + $bar_height / 2.0}]
        } else {
            set xg [expr {$xn + $gate_exit}]
            rect m2 [expr {$xn - $p / 2.0}] [expr {$ybar - $bar_height / 2.0}] [expr {$xg + $end}] [expr {$ybar + $bar_height / 2.0}]
        }
        cut via2 $xg $ybar
        lappend pins [list $gate $xg $ybar 1]

        # an RF or quiet gate takes a column of cuts down the stub, since one cut is 9 ohm in
        # series with the input, g or a tail gate
        if {$gate in $::rf_nets || [quiet $gate]} {
            set ylow [expr {$ybar - ($::gate_cuts - 1) * $cut_pitch}]
            rect m2 [expr {$xg - $line / 2.0}] [expr {$ylow - $end}] [expr {$xg + $line / 2.0}] $ybar
            rect m3 [expr {$xg - $line / 2.0}] [expr {$ylow - $end}] [expr {$xg + $line / 2.0}] [expr {$ybar + $end}]
            for {set i 1} {$i < $::gate_cuts} {incr i} {cut via2 $xg [expr {$ybar - $i * $cut_pitch}]}
        }

        # the upper bar of a single finger is too small alone
        if {$fingers == 1} {
            set ytop [expr {$cy + $finger / 2.0 + $bar_offset}]
            rect m2 [expr {$cx - $bar_patch}] [expr {$ytop - $bar_height / 2.0}] [expr {$cx + $bar_patch}] [expr {$ytop + $bar_height / 2.0}]
        }
    } elseif {$kind eq "res"} {
        lassign $nets a b
        set ypad [expr {$length / 2.0 + $res_pad_offset}]
        set count [cuts_for $current]
        if {[dict exists $::signal_res $name]} {
            set fit [expr {int(floor(($finger - 2 * $res_pad_inset) / (2 * $res_slot)))}]
            set count [expr {max($count, min([dict get $::signal_res $name], $fit))}]
        }
        if {$finger < $narrow_res} {
            # top exit beside the body, bottom exit under its centre
            if {$count > 1} {error "$name: $current mA through a narrow body"}
            set xt [expr {$cx + $side * ($finger / 2.0 + $res_exit)}]
            rect m2 [expr {min($cx, $xt - $end)}] [expr {$cy + $ypad - $end}] \
                [expr {max($cx, $xt + $end)}] [expr {$cy + $ypad + $end}]
            cut via2 $xt [expr {$cy + $ypad}]
            cut via2 $cx [expr {$cy - $ypad}]
            rect m2 [expr {$cx - $res_pad}] [expr {$cy - $ypad - $res_pad_half}] [expr {$cx + $res_pad}] [expr {$cy - $ypad + $res_pad_stretch}]
            lappend pins [list $a $xt [expr {$cy + $ypad}] 1]
            lappend pins [list $b $cx [expr {$cy - $ypad}] 1]
        } elseif {$strap ne "" && $strap} {
            # one exit from each pad, as wide as the pad
            set span [expr {$finger - 2 * $res_pad_inset}]
            set cuts [expr {int(floor(($span - $cut - 2 * $enclosure) / $cut_pitch + 1e-6)) + 1}]
            if {$cuts < $count} {error "$name: $current mA on a $finger um pad"}
            foreach net [list $a $b] y [list [expr {$cy + $ypad}] [expr {$cy - $ypad}]] {
                cut_row via2 $cx $y $cuts
                lappend pins [list $net $cx $y $cuts]
            }
        } else {
            # exits alternate between the two pads along the width, so that those of one
            # pad cross the other between its cuts
            set span [expr {$finger - 2 * $res_pad_inset}]
            set x1 [expr {$cx - $span / 2.0}]
            set slots [expr {2 * $count}]
            set cuts 1
            if {$span / $slots < $res_slot} {
                set slots 2
                set cuts $count
                if {$span / 2.0 < [exit_width $cuts] + $::line_space} {error "$name: $current mA on a $finger um pad"}
            }
            for {set i 0} {$i < $slots} {incr i} {
                set xc [expr {$x1 + ($i + 0.5) * $span / $slots}]
                set top [expr {($i % 2 == 0) == ($side < 0)}]
                set y [expr {$top ? $cy + $ypad : $cy - $ypad}]
                cut_row via2 $xc $y $cuts
                lappend pins [list [expr {$top ? $a : $b}] $xc $y $cuts]
            }
        }
    } else {
        # bottom plate: Metal5 stub below the plate, down to Metal3
        lassign $nets top bottom
        set left [expr {$cx - $width / 2.0}]
        set right [expr {$cx + $width / 2.0}]
        set xb [expr {$side > 0 ? $left + $cap_stub_width / 2.0 : $right - $cap_stub_width / 2.0}]
        set yb [expr {$base - $cap_stub + $cap_via_rise}]
        rect m5 [expr {$xb - $cap_stub_width / 2.0}] [expr {$base - $cap_stub}] [expr {$xb + $cap_stub_width / 2.0}] [expr {$base + $cap_overlap}]
        set cuts [expr {int(floor(($cap_stub_width - $cut - 2 * $enclosure) / $cut_pitch + 1e-6)) + 1}]
        set h [expr {[exit_width $cuts] / 2.0}]
        stack [expr {$xb - $h}] [expr {$yb - 0.2}] [expr {$xb + $h}] [expr {$yb + 0.2}] m3 m5 0
        rect m3 [expr {$xb - $h}] [expr {$yb - 0.2}] [expr {$xb + $h}] [expr {$yb + 0.2}]
        lappend pins [list $bottom $xb $yb $cuts]

        # top plate: TopMetal1 stub past the lower plate edge, TopVia1 to a Metal5 island
        set xt [expr {$side > 0 ? $right - $cap_margin - $cap_top_stub / 2.0 : $left + $cap_margin + $cap_top_stub / 2.0}]
        set yt [expr {$base - $cap_top_drop + $cap_island / 2.0}]
        rect m6 [expr {$xt - $cap_top_stub / 2.0}] [expr {$yt - $cap_island / 2.0 - $top_enclosure}] \
            [expr {$xt + $cap_top_stub / 2.0}] [expr {$base + $cap_margin + $cap_top_overlap}]
        rect m5 [expr {$xt - $cap_island / 2.0}] [expr {$yt - $cap_island / 2.0}] \
            [expr {$xt + $cap_island / 2.0}] [expr {$yt + $cap_island / 2.0}]
        cut_array via5 [expr {$xt - $cap_island / 2.0}] [expr {$yt - $cap_island / 2.0}] \
            [expr {$xt + $cap_island / 2.0}] [expr {$yt + $cap_island / 2.0}] 0 $top_cut $top_cut_pitch 1 0.0
        set cuts [expr {int(floor(($cap_island - $cut - 2 * $enclosure) / $cut_pitch + 1e-6)) + 1}]
        set h [expr {[exit_width $cuts] / 2.0}]
        stack [expr {$xt - $h}] [expr {$yt - 0.2}] [expr {$xt + $h}] [expr {$yt + 0.2}] m3 m5 0
        rect m3 [expr {$xt - $h}] [expr {$yt - 0.2}] [expr {$xt + $h}] [expr {$yt + 0.2}]
        lappend pins [list $top $xt $yt $cuts]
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

proc row_width {row} {
    set width 0.0
    set rail [rail_of $row]
    set gap [expr {$rail eq "" ? $::gap_cap : ([lindex $rail 1] eq "pmos" ? $::gap_p : $::gap_n)}]
    foreach item $row {
        set kind [lindex $item 0]
        if {$kind eq "space"} {
            set width [expr {$width + [lindex $item 1]}]
        } elseif {$kind eq "link"} {
            set width [expr {$width + [lindex $item 2]}]
        } else {
            set width [expr {$width + [lindex [cell_size [lindex $item 3]] 0]}]
        }
        set width [expr {$width + $gap}]
    }
    return [list [expr {$width - $gap}] $gap]
}

proc row_height {row} {
    set height 0.0
    foreach item $row {
        if {[lindex $item 0] in {space link}} continue
        set height [expr {max($height, [lindex [cell_size [lindex $item 3]] 1])}]
    }
    return $height
}

# BLOCK
# A block is drawn from the rows that begin_row and end_row collect, each over a channel of
# Metal2 tracks in the order given (bottom to top, each NET or {NET current}). A track
# {A|B current} holds A left of the block's axis and B right of it; the next one up is
# {B|A current}, and the two nets cross over at the axis, so that each half of a pair has
# both tracks' neighbours, one on each side of the axis. A track {A/B current} holds A on
# the left and B on the right, each joined only to its own side's exits and spines. Every exit
# drops on Metal3 from a pin to its net's track in the channel under its row. Links through a
# row and spines on Metal4 at the block's edges (outer first) join a net's channels; spines
# also carry ports, supplies and shields. vss spines reach the block's lower edge and the
# others its upper edge. A row is centred on the block's axis, so that mirrored halves face
# each other.
proc begin_row {tracks} {
    set ::row {}
    set ::channel {}
    foreach track $tracks {
        lassign $track net current
        if {$current eq ""} {set current 0}
        set cross [expr {[string first / $net] < 0}]
        set halves [split $net [expr {$cross ? "|" : "/"}]]
        lappend ::channel [list [lindex $halves 0] $current [lindex $halves end] $cross]
    }
}

proc end_row {} {
    lappend ::rows [list $::channel $::row]
}

# Spines at the block's left and right edges, outer first, and the current each carries
proc spines {left right currents} {
    set ::left $left
    set ::right $right
    set ::spine_current $currents
    set ::taps {}
}

# Taps from the vss track of the lowest channel down to the macro's vss bus, at these offsets
# from the block's axis, each tap_width wide
proc taps {offsets} {
    set ::taps $offsets
}

proc track_space {net current} {
    global line_space wide_space rf_space
    if {$net in $::rf_nets} {return $rf_space}
    if {$net in {vdd vss} || $current > $::narrow_current} {return $wide_space}
    return $line_space
}

proc track_width_at {channels c ty} {
    foreach track [lindex $channels $c] {
        if {abs([lindex $track 1] - $ty) < 0.001} {return [lindex $track 2]}
    }
    error "no track at $ty in channel $c"
}

# A spine's entry is its current, or its current and a wider width that holds its drop down
proc spine_width {net} {
    if {$net in $::rf_nets} {return [expr {max([rf_least $::rf_spine $net], [width_for [spine_amps $net] $net])}]}
    if {![dict exists $::spine_current $net]} {return [width_for 0 $net]}
    lassign [dict get $::spine_current $net] current width
    set least [width_for $current $net]
    if {$net in {vdd vss}} {set least [expr {max($least, $::supply_min)}]}
    if {$width eq ""} {return $least}
    if {$width < $least} {error "spine $net narrower than its current needs"}
    return $width
}

proc spine_amps {net} {
    if {![dict exists $::spine_current $net]} {return 0}
    return [lindex [dict get $::spine_current $net] 0]
}

# The net of a track at x: a pair's track holds one net on each side of the axis
proc net_at {track x axis} {
    return [lindex $track [expr {$x > $axis ? 4 : 0}]]
}

# One net's part of a track between lo and hi, from its exits, links and spines (those of
# the sides given) and any ends in extra; stacks that overlap are drawn as one
proc draw_track {c net ty w current sides lo hi extra} {
    upvar reach reach spine_ys spine_ys
    set xs $extra
    set spans {}
    if {[dict exists $reach "$c $net $ty"]} {lappend xs {*}[dict get $reach "$c $net $ty"]}
    foreach entry $::links {
        lassign $entry lnet lx lw lcurrent lrow
        if {$lnet eq $net && ($lrow == $c || $lrow + 1 == $c) && $lx > $lo && $lx < $hi} {
            lappend spans [list [expr {$lx - $lw / 2.0}] [expr {$lx + $lw / 2.0}] $lcurrent]
        }
    }
    foreach side $sides {
        if {[dict exists $side $net]} {
            set sx [dict get $side $net]
            set sw [spine_width $net]
            set into [expr {min($current, [spine_amps $net])}]
            lappend spans [list [expr {$sx - $sw / 2.0}] [expr {$sx + $sw / 2.0}] $into]
            dict lappend spine_ys $net [expr {$ty - $w / 2.0}] [expr {$ty + $w / 2.0}]
            if {$net in $::rf_nets} {lappend ::rf_junctions [list $net $sx $ty $w]}
        }
    }
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b amps
        if {[llength $merged] > 0 && $a <= [lindex $merged end 1] + 0.21} {
            lassign [lindex $merged end] ma mb mamps
            lset merged end [list $ma [expr {max($mb, $b)}] [expr {$mamps + $amps}]]
        } else {
            lappend merged $span
        }
    }
    set h [expr {$w / 2.0}]
    foreach span $merged {
        lassign $span a b amps
        lappend xs $a $b
        stack $a [expr {$ty - $h}] $b [expr {$ty + $h}] m2 m4 $amps
    }
    if {[llength $xs] < 2} {error "track $net in channel $c has one end"}
    set xs [lsort -real $xs]
    hline m2 $ty [lindex $xs 0] [lindex $xs end] $w
    density_row "$::block track $net" $current $w
}

# Whether x lies where the net that passes over at a crossover has no track: within d less
# half a width of the axis, on the upper track's left and the lower track's right
proc short_of {cross_at c ty w x axis} {
    if {![dict exists $cross_at "$c $ty"]} {return 0}
    lassign [dict get $cross_at "$c $ty"] lower d
    set reach [expr {$d - $w / 2.0}]
    return [expr {($x < $axis && !$lower && $x > $axis - $reach) || ($x > $axis && $lower && $x < $axis + $reach)}]
}

proc draw_block {ports} {
    global block_margin spine_gap edge_gap channel_margin rail_height rail_gap ring_inset \
        neck neck_overlap cap_top_drop end
    set ::pins_all {}
    set ::links {}
    set ::rf_junctions {}
    set link_rects {}
    set exits {}
    set sides [dict create]

    # spine positions from the left edge; the right ones mirror them
    set x $block_margin
    set left_x [dict create]
    foreach net $::left {
        set w [spine_width $net]
        dict set left_x $net [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $spine_gap}]
    }
    set inner [expr {$x - $spine_gap + $edge_gap}]
    set widest 0.0
    foreach entry $::rows {
        set widest [expr {max($widest, [lindex [row_width [lindex $entry 1]] 0])}]
    }
    set right_inner 0.0
    foreach net $::right {set right_inner [expr {$right_inner + [spine_width $net] + $spine_gap}]}
    set right_inner [expr {$right_inner - $spine_gap + $edge_gap + $block_margin}]
    set inner [expr {max($inner, $right_inner)}]
    set axis [snap [expr {$inner + $widest / 2.0}]]
    set block_width [expr {2 * $axis}]
    set right_x [dict create]
    set x [expr {$block_width - $block_margin}]
    foreach net $::right {
        set w [spine_width $net]
        dict set right_x $net [expr {$x - $w / 2.0}]
        set x [expr {$x - $w - $spine_gap}]
    }

    # channels and rows, bottom up
    set y $block_margin
    set channels {}
    set rails {}
    set index 0
    foreach entry $::rows {
        lassign $entry channel row
        set ::pins {}
        set ::row_links {}
        set ::necks {}
        set rail [rail_of $row]
        set tracks {}
        set height $channel_margin
        set last {}
        foreach track $channel {
            lassign $track net current rnet cross
            set w [width_for $current $net]
            if {$last ne ""} {
                set height [expr {$height + max([track_space {*}$last], [track_space $net $current])}]
            }
            set height [expr {$height + $w / 2.0}]
            lappend tracks [list $net [snap [expr {$y + $height}]] $w $current $rnet $cross]
            set height [expr {$height + $w / 2.0}]
            set last [list $net $current]
        }
        set height [expr {$height + $channel_margin}]
        if {$rail eq ""} {
            set height [expr {$height + $cap_top_drop}]
        } else {
            set height [expr {$height + $rail_height + $rail_gap}]
        }
        set base [snap [expr {$y + $height}]]
        lassign [row_width $row] row_w gap
        set x [snap [expr {$axis - $row_w / 2.0}]]
        foreach item $row {
            set x [expr {$x + [place $item $x $base $axis] + $gap}]
        }
        foreach pin $::pins {lappend ::pins_all [linsert $pin 0 $index]}
        foreach entry $::row_links {lappend ::links [concat $entry $index]}

        # supply rail under the row, with a neck up to every guard ring
        if {$rail ne ""} {
            set ring [expr {$base + $ring_inset}]
            set top [expr {$ring - $rail_gap}]
            set rail_y [snap [expr {$top - $rail_height / 2.0}]]
            set net [lindex $rail 0]
            set x1 [expr {$axis - $row_w / 2.0}]
            set x2 [expr {$axis + $row_w / 2.0}]
            if {[dict exists $left_x $net]} {set x1 [expr {min($x1, [dict get $left_x $net])}]}
            if {[dict exists $right_x $net]} {set x2 [expr {max($x2, [dict get $right_x $net])}]}
            rect m1 [expr {$x1 - $end}] [expr {$top - $rail_height}] [expr {$x2 + $end}] $top
            foreach neck_x $::necks {
                rect m1 [expr {$neck_x - $neck / 2.0}] [expr {$top - $neck_overlap}] [expr {$neck_x + $neck / 2.0}] [expr {$ring + $neck_overlap}]
            }
            lappend rails [list $net $rail_y]
        }
        lappend channels $tracks
        set y [expr {$base + [row_height $row]}]
        incr index
    }
    set top [snap [expr {$y + $block_margin}]]

    # The pairs of tracks that cross over at the axis: {A|B} under {B|A}, of one width. B's
    # Metal4 ends lie cross_reach beyond the axis, past A's Metal2 ends.
    set crossings {}
    set cross_at [dict create]
    set segments [dict create]
    for {set c 0} {$c < [llength $channels]} {incr c} {
        set list [lindex $channels $c]
        for {set i 0} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i] a yl w current b cross
            if {$a eq $b || !$cross} continue
            lassign [lindex $list [expr {$i + 1}]] ua yu uw ucurrent ub
            if {$ua ne $b || $ub ne $a || abs($uw - $w) > 0.001} {
                error "track $a|$b in channel $c is not under a track $b|$a of its width"
            }
            set d [snap [expr {$w + $::cross_reach}]]
            lappend crossings [list $c $a $b $yl $yu $w $current $d]
            dict set cross_at "$c $yl" [list 1 $d]
            dict set cross_at "$c $yu" [list 0 $d]
            set h [expr {$w / 2.0}]
            set e $::end
            dict lappend segments $c [list $a [expr {$axis - $h}] [expr {$yl - $h - $e}] [expr {$axis + $h}] [expr {$yu + $h + $e}]]
            dict lappend segments $c [list $b [expr {$axis - $d - $h}] [expr {$yu - $h - $e}] [expr {$axis - $d + $h}] [expr {$yu + $h + $e}]]
            dict lappend segments $c [list $b [expr {$axis + $d - $h}] [expr {$yl - $h - $e}] [expr {$axis + $d + $h}] [expr {$yl + $h + $e}]]
            incr i
        }
    }

    # An exit drops to the widest track of its net under its row, the nearest of equal ones,
    # and not to a crossover's end; a pin whose net has no track there rises to the channel
    # above. No exit may cross another net's exit or landing.
    set reach [dict create]
    foreach pin $::pins_all {
        lassign $pin index net px py cuts
        set ty ""
        set tw 0
        foreach track [lindex $channels $index] {
            lassign $track tnet y w
            set tnet [net_at $track $px $axis]
            if {[short_of $cross_at $index $y $w $px $axis]} continue
            if {$tnet eq $net && ($w > $tw + 0.001 || (abs($w - $tw) <= 0.001 && abs($py - $y) < abs($py - $ty)))} {
                set ty $y
                set tw $w
            }
        }
        set c $index
        if {$ty eq ""} {
            set c [expr {$index + 1}]
            foreach track [lindex $channels $c] {
                if {[net_at $track $px $axis] eq $net && ($ty eq "" || [lindex $track 1] < $ty)} {set ty [lindex $track 1]}
            }
        }
        if {$ty eq ""} {error "no track of $net beside row $index"}
        if {[short_of $cross_at $c $ty [track_width_at $channels $c $ty] $px $axis]} {
            error "an exit of $net lands on its crossover in channel $c, [format %.2f [expr {$px - $axis}]] from the axis"
        }
        lappend exits [list $c $net $px $py $ty $cuts]
        dict set sides "$c $ty" [expr {$py > $ty ? "above" : "below"}] 1
        if {$cuts > 1} {
            # the track runs on under every cut of a wide exit
            set h [expr {[exit_width $cuts] / 2.0}]
            dict lappend reach "$c $net $ty" [expr {$px - $h}] [expr {$px + $h}]
        } else {
            dict lappend reach "$c $net $ty" $px
        }
    }

    # on a track reached from both sides, exits from below land on its lower half and those
    # from above on its upper half, so that their cuts keep apart
    set landed {}
    foreach exit $exits {
        lassign $exit c net px py ty cuts
        set w [track_width_at $channels $c $ty]
        set lh [expr {$w / 2.0}]
        if {[dict size [dict get $sides "$c $ty"]] == 2} {
            if {$w < 1.0} {error "track $net in channel $c is reached from both sides and too narrow"}
            set ty [expr {$py > $ty ? $ty + $w / 4.0 : $ty - $w / 4.0}]
            set lh [expr {$w / 4.0 - $::landing_gap}]
        }
        set h [expr {[exit_width $cuts] / 2.0}]
        dict lappend segments $c [list $net [expr {$px - $h}] [expr {min($ty - $lh, $py) - $end}] [expr {$px + $h}] [expr {max($ty + $lh, $py) + $end}]]
        lappend landed [list $net $px $py $ty $cuts $c $lh]
    }
    foreach entry $::links {
        lassign $entry net lx lw current lrow
        foreach c [list $lrow [expr {$lrow + 1}]] {
            foreach track [lindex $channels $c] {
                lassign $track tnet ty tw
                if {[net_at $track $lx $axis] ne $net} continue
                set hx [expr {max($lw, $::landing) / 2.0}]
                set hy [expr {max($tw, $::landing) / 2.0}]
                dict lappend segments $c [list $net [expr {$lx - $hx}] [expr {$ty - $hy}] [expr {$lx + $hx}] [expr {$ty + $hy}]]
            }
        }
    }
    dict for {c list} $segments {
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] net1 ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] net2 bx1 by1 bx2 by2
                if {$net1 eq $net2} continue
                set m [expr {max($ax2 - $ax1, $bx2 - $bx1) > $::wide_line ? $::wide_m3 : $::m3_space}]
                if {$ax1 < $bx2 + $m && $bx1 < $ax2 + $m && $ay1 < $by2 + $m && $by1 < $ay2 + $m} {
                    error "exits of $net1 and $net2 meet in channel $c near ([format %.2f $ax1], [format %.2f $ay1]), axis [format %.2f $axis]: $ax1 $ay1 $ax2 $ay2 / $bx1 $by1 $bx2 $by2"
                }
            }
        }
    }
    # An exit that lands on or within a space of a link's stack of its own net joins the
    # stack's Metal3 instead of taking cuts of its own.
    foreach exit $landed {
        lassign $exit net px py ty cuts c lh
        set he [expr {[exit_width $cuts] / 2.0}]
        vline m3 $px $ty $py [expr {2 * $he}]
        set joined 0
        foreach entry $::links {
            lassign $entry lnet lx lw lcurrent lrow
            if {$lnet ne $net || ($c != $lrow && $c != $lrow + 1)} continue
            set hx [expr {max($lw, $::landing) / 2.0}]
            if {abs($px - $lx) < $hx + $he + $::m3_space} {
                set joined 1
                set half [expr {$::landing / 2.0}]
                rect m3 [expr {min($px - $he, $lx - $hx)}] [expr {$ty - $half}] [expr {max($px + $he, $lx + $hx)}] [expr {$ty + $half}]
            }
        }
        # the exit lands over the track's width with as many cuts as fit
        if {!$joined} {
            set ly1 [expr {$ty - max($lh, $::cut / 2.0)}]
            set ly2 [expr {$ty + max($lh, $::cut / 2.0)}]
            rect m3 [expr {$px - $he}] $ly1 [expr {$px + $he}] $ly2
            cut_array via2 [expr {$px - $he}] $ly1 [expr {$px + $he}] $ly2 0 0 0 $cuts
        }
    }

    # tracks, with their spines and links; a pair's tracks stop at the axis and at their
    # crossover's ends
    set spine_ys [dict create]
    for {set c 0} {$c < [llength $channels]} {incr c} {
        foreach track [lindex $channels $c] {
            lassign $track net ty w current rnet
            if {$net eq $rnet} {
                draw_track $c $net $ty $w $current [list $left_x $right_x] -1e9 1e9 {}
                continue
            }
            if {![dict exists $cross_at "$c $ty"]} {
                draw_track $c $net $ty $w $current [list $left_x] -1e9 $axis {}
                draw_track $c $rnet $ty $w $current [list $right_x] $axis 1e9 {}
                continue
            }
            lassign [dict get $cross_at "$c $ty"] lower d
            if {$lower} {
                draw_track $c $net $ty $w $current [list $left_x] -1e9 $axis $axis
                draw_track $c $rnet $ty $w $current [list $right_x] $axis 1e9 [expr {$axis + $d}]
            } else {
                draw_track $c $net $ty $w $current [list $left_x] -1e9 $axis [expr {$axis - $d}]
                draw_track $c $rnet $ty $w $current [list $right_x] $axis 1e9 $axis
            }
        }
    }
    foreach crossing $crossings {
        lassign $crossing c a b yl yu w current d
        set h [expr {$w / 2.0}]
        # each stack's Metal2 runs on past it along the track and its riser past it across
        # the track, so that every cut has a line end on one side
        foreach {x y} [list $axis $yl $axis $yu [expr {$axis - $d}] $yu [expr {$axis + $d}] $yl] {
            rect m2 [expr {$x - $h - $end}] [expr {$y - $h}] [expr {$x + $h + $end}] [expr {$y + $h}]
        }
        # A, left on the lower track, rises to the upper one on Metal3 at the axis
        stack [expr {$axis - $h}] [expr {$yl - $h}] [expr {$axis + $h}] [expr {$yl + $h}] m2 m3 $current
        stack [expr {$axis - $h}] [expr {$yu - $h}] [expr {$axis + $h}] [expr {$yu + $h}] m2 m3 $current
        rect m3 [expr {$axis - $h}] [expr {$yl - $h - $end}] [expr {$axis + $h}] [expr {$yu + $h + $end}]
        # B, left on the upper track, passes over A on Metal4 to the lower one
        set xb1 [expr {$axis - $d}]
        set xb2 [expr {$axis + $d}]
        stack [expr {$xb1 - $h}] [expr {$yu - $h}] [expr {$xb1 + $h}] [expr {$yu + $h}] m2 m4 $current
        stack [expr {$xb2 - $h}] [expr {$yl - $h}] [expr {$xb2 + $h}] [expr {$yl + $h}] m2 m4 $current
        foreach {xb y} [list $xb1 $yu $xb2 $yl] {
            rect m3 [expr {$xb - $h}] [expr {$y - $h - $end}] [expr {$xb + $h}] [expr {$y + $h + $end}]
        }
        rect m4 [expr {$xb1 - $h}] [expr {$yl - $h - $end}] [expr {$xb1 + $h}] [expr {$yu + $h + $end}]
        rect m4 [expr {$xb1 - $h - $end}] [expr {$yl - $h}] [expr {$xb2 + $h + $end}] [expr {$yl + $h}]
        lappend link_rects [list $b [expr {$xb1 - $h}] [expr {$yl - $h - $end}] [expr {$xb1 + $h}] [expr {$yu + $h + $end}]]
        lappend link_rects [list $b [expr {$xb1 - $h - $end}] [expr {$yl - $h}] [expr {$xb2 + $h + $end}] [expr {$yl + $h}]]
    }
    foreach entry $::links {
        lassign $entry net lx lw current lrow
        set ys {}
        set sides_found 0
        foreach c [list $lrow [expr {$lrow + 1}]] {
            set found 0
            foreach track [lindex $channels $c] {
                if {[net_at $track $lx $axis] eq $net} {
                    lappend ys [expr {[lindex $track 1] - [lindex $track 2] / 2.0}] [expr {[lindex $track 1] + [lindex $track 2] / 2.0}]
                    set found 1
                }
            }
            incr sides_found $found
        }
        if {$sides_found != 2} {error "link of $net in row $lrow needs a track on each side"}
        set ys [lsort -real $ys]
        vline m4 $lx [lindex $ys 0] [lindex $ys end] $lw
        density_row "$::block link $net" $current $lw
        lappend link_rects [list $net [expr {$lx - $lw / 2.0}] [lindex $ys 0] [expr {$lx + $lw / 2.0}] [lindex $ys end]]
    }

    # taps from the lowest channel's vss track to the vss bus under the block; no exit may
    # come near one
    foreach track [lindex $channels 0] {
        lassign $track net ty w
        if {$net ne "vss"} continue
        set y1 [expr {$ty - $w / 2.0}]
        set y2 [expr {min($ty + $w / 2.0, $::bus_reach)}]
        foreach offset $::taps {
            set tx [expr {$axis + $offset}]
            set x1 [expr {$tx - $::tap_width / 2.0}]
            set x2 [expr {$tx + $::tap_width / 2.0}]
            if {$y2 - $y1 < 1.0} {error "the vss track of the lowest channel misses the bus"}
            foreach segment [expr {[dict exists $segments 0] ? [dict get $segments 0] : {}}] {
                lassign $segment snet ax1 ay1 ax2 ay2
                if {$snet ne "vss" && $ax1 < $x2 + 0.3 && $x1 < $ax2 + 0.3 && $ay1 < $y2 + 0.3 && $y1 < $ay2 + 0.3} {
                    error "a tap at $offset meets an exit of $snet"
                }
            }
            stack $x1 $y1 $x2 $y2 m2 m6 0
        }
    }

    # links of different nets in rows next to each other must not meet on Metal4
    for {set i 0} {$i < [llength $link_rects]} {incr i} {
        lassign [lindex $link_rects $i] net1 ax1 ay1 ax2 ay2
        foreach other [lrange $link_rects [expr {$i + 1}] end] {
            lassign $other net2 bx1 by1 bx2 by2
            if {$net1 ne $net2 && $ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                error "links of $net1 and $net2 meet near ([format %.2f $ax1], [format %.2f $ay1]): $ax1 $ay1 $ax2 $ay2 / $bx1 $by1 $bx2 $by2"
            }
        }
    }

    # rails to their supply spines
    foreach rail $rails {
        lassign $rail net ry
        foreach sides [list $left_x $right_x] {
            if {![dict exists $sides $net]} {error "no $net spine for a rail"}
            set sx [dict get $sides $net]
            stack [expr {$sx - 0.1}] [expr {$ry - 0.1}] [expr {$sx + 0.1}] [expr {$ry + 0.1}] m1 m4 0
            dict lappend spine_ys $net $ry
        }
    }

    # spines: vss down to the lower edge, the others up to the upper edge
    set pins [dict create]
    foreach sides [list $left_x $right_x] {
        dict for {net sx} $sides {
            if {![dict exists $spine_ys $net]} {
                if {$net ni $ports} {error "spine $net joins nothing"}
                dict set spine_ys $net [expr {$top - $::pin_length}]
            }
            set ys [lsort -real [dict get $spine_ys $net]]
            set sw [spine_width $net]
            if {$net eq "vss"} {
                set y1 0.0
                set y2 [lindex $ys end]
            } elseif {$net in $ports} {
                set y1 [lindex $ys 0]
                set y2 $top
            } else {
                set y1 [lindex $ys 0]
                set y2 [lindex $ys end]
            }
            vline m4 $sx $y1 $y2 $sw
            density_row "$::block spine $net" [spine_amps $net] $sw

            # RF strap, joined at each of the spine's tracks
            if {$net in $::rf_nets && $net ni {g_p g_n}} {
                set h [expr {($sw - $::riser_inset) / 2.0}]
                rect m6 [expr {$sx - $h}] $y1 [expr {$sx + $h}] $y2
                foreach junction $::rf_junctions {
                    lassign $junction jnet jx jy jw
                    if {$jnet ne $net || abs($jx - $sx) > 0.01} continue
                    set jh [expr {max($jw, $::strap_stack) / 2.0}]
                    set e $::top_inset
                    stack [expr {$sx - $h + $e}] [expr {max($y1 + $e, $jy - $jh)}] [expr {$sx + $h - $e}] [expr {min($y2 - $e, $jy + $jh)}] m4 m6 0
                }
            }
            if {$net in $ports} {dict lappend pins $net $sx}
        }
    }
    foreach net $ports {
        if {![dict exists $pins $net]} {error "port $net has no spine"}
        set sx [lindex [dict get $pins $net] 0]
        set ly [expr {$net eq "vss" ? 0.1 : $top - 0.1}]
        box values [expr {$sx - 0.1}] [expr {$ly - 0.1}] [expr {$sx + 0.1}] [expr {$ly + 0.1}]
        label $net c m4
        port make
    }
    set ::rows {}
    set widths [dict create]
    dict for {net entry} $::spine_current {dict set widths $net [list [spine_amps $net] [spine_width $net]]}
    return [list $block_width $top $pins $widths]
}

# GM_IN
# xm1n's side (inn, int_p) is on the left, its mirror on the right: int_p's spines are at the
# left edges of gm_in and gm_fb and int_n's at their right edges, so that each int route
# spans about one block's width.
proc gm_in {} {
    spines {vss vdd en vbi int_p inn} {vss vdd en vbi int_n inp} {vss 4.93 vdd 4.93}

    # footswitch, 9.86 mA in all; its drains rise to the source resistor's channel and its
    # sources drop to a track tapped to the vss bus beside the row
    taps {-42 -58 -74 -90 42 58 74 90}
    begin_row {{vss 4.93} en}
    mos xmfoot nmos 150 0.13 60 sf en vss 4.93
    mos xmfoot nmos 150 0.13 60 sf en vss 4.93
    end_row

    # gm1's common source resistor under the pair, drawn as eight 5 um parts, each strapped
    # over its width to gm1's channel above and to sf below: the extraction takes each part's
    # current at one point of its pad, so narrow parts keep that spread short
    begin_row {{sf 4.93}}
    foreach part {1 2 3 4 5 6 7 8} {res xrs1 5 1.33 s1 sf 1.232 1}
    end_row

    # gm1 between its loads. gm1's drains, R_int, R_cm and R_s5's upper pads rise to int's and
    # s5's tracks in M5's channel, so that no int exit runs beside s1's; the inputs' tracks
    # cross over at the axis
    begin_row {{s1 4.93} vss {vdd 4.93} vbi vdd {inn|inp} {inp|inn} cm_int vss}
    res xrbn 1 11.2 vbi inn
    res xrcmp 1 19 cm_int int_p
    res xrs5p 10 1.65 s5p vdd 2.19
    link cm_int
    res xrintp 10 7.5 vdd int_p 2.74
    dummy nmos 5 0.13 2
    mos xm1n nmos 150 0.13 30 int_p inn s1 1.23
    mos xm1p nmos 150 0.13 30 int_n inp s1 1.23
    mos xm1p nmos 150 0.13 30 int_n inp s1 1.23
    mos xm1n nmos 150 0.13 30 int_p inn s1 1.23
    space 5.5                      ;# keeps gm1's exits clear of the inputs' crossover under R_sh
    res xrsh 0.5 15 cm_int vss
    space 5.5
    mos xm1p nmos 150 0.13 30 int_n inp s1 1.23
    mos xm1n nmos 150 0.13 30 int_p inn s1 1.23
    mos xm1n nmos 150 0.13 30 int_p inn s1 1.23
    mos xm1p nmos 150 0.13 30 int_n inp s1 1.23
    dummy nmos 5 0.13 2
    res xrintn 10 7.5 vdd int_n 2.74
    link cm_int
    res xrs5n 10 1.65 s5n vdd 2.19
    res xrcmn 1 19 cm_int int_n
    res xrbp 1 11.2 vbi inp
    end_row

    begin_row {vdd cm_int vdd {int_p|int_n 4.93} {int_n|int_p 4.93} vdd {s5p|s5n 2.19} {s5n|s5p 2.19}}
    dummy pmos 5 0.13 2
    mos xm5p pmos 40 0.13 8 int_p cm_int s5p 0.55
    mos xm5n pmos 40 0.13 8 int_n cm_int s5n 0.55
    mos xm5n pmos 40 0.13 8 int_n cm_int s5n 0.55
    mos xm5p pmos 40 0.13 8 int_p cm_int s5p 0.55
    space 16.5                     ;# keeps M5's exits clear of the int and s5 crossovers below
    mos xm5n pmos 40 0.13 8 int_n cm_int s5n 0.55
    mos xm5p pmos 40 0.13 8 int_p cm_int s5p 0.55
    mos xm5p pmos 40 0.13 8 int_p cm_int s5p 0.55
    mos xm5n pmos 40 0.13 8 int_n cm_int s5n 0.55
    dummy pmos 5 0.13 2
    end_row

    begin_row {vss vbi}
    cmim xcbi 22.6 22.6 vbi vss
    end_row
}

# GM_FB
# xm2p's side (inp, g_p, int_p) is on the left, its mirror on the right. Currents are a side:
# 0.533 mA through each tail and gm2 half, 0.175 in xmc and R_s, 0.358 in R_L, which is
# drawn as two halves because a 2 um pad holds only one exit.
proc gm_fb {} {
    set unit 0.133                 ;# a tail or gm2 unit of four
    set load 0.035                 ;# an xmc unit of five
    spines {vss vdd vbt2 vbt vbi vg23 vsrv vsrv_ld int_p g_p inp} \
        {vss vdd vbt2 vbp vb1 vg23 vsrv vsrv_ld int_n g_n inn} \
        {vss 1.13 vdd 1.13 inp 0.533 inn 0.533}

    # TAILS
    begin_row {vbt vss {sp 0.533} vbt2 {sn 0.533} {vss 1.13}}
    link sp 0.533
    dummy nmos 5 0.5 2
    foreach side {p n n p} {mos xmt$side nmos 30 0.5 6 s$side vbt2 vss $unit}
    res xrbt2 0.5 5.7 vbt vbt2
    foreach side {n p p n} {mos xmt$side nmos 30 0.5 6 s$side vbt2 vss $unit}
    dummy nmos 5 0.5 2
    link sn 0.533
    end_row

    # GM2; its drains rise to the inputs' tracks in R_L's channel. g's tracks cross over under
    # R_deg, below sp's and sn's, so that R_deg's exits do not pass them.
    begin_row {vss vg23 {g_p|g_n} {g_n|g_p} vss {sp 0.533} {sn 0.533}}
    res xrgp 0.5 1.1 vg23 g_p
    dummy nmos 1.875 0.13 2
    foreach side {p n n p} {mos xm2$side nmos 3.75 0.13 2 in$side g_$side s$side $unit}
    space 4.5                      ;# gm2's gate exits clear of g's crossover
    res xrdeg 2 2.0 sn sp
    space 4.5
    foreach side {n p p n} {mos xm2$side nmos 3.75 0.13 2 in$side g_$side s$side $unit}
    dummy nmos 1.875 0.13 2
    res xrgn 0.5 1.1 vg23 g_n
    end_row

    # R_L, R_S, TAIL GATE CAP AND SERVO PAIR
    # the lower pair of input tracks takes gm2's drains from below, the split one above R_L's;
    # the servo's exits at the axis stop above the crossovers
    begin_row {{inp|inn 0.533} {inn|inp 0.533} {inp/inn 0.533} {lp/ln 0.175} {vdd 1.13} vbi dsa vbt2 stail vss vsrv vb1}
    res xrsp 5.51 4.5 lp vdd 0.175
    link lp 0.175
    res xrlp 1 17.13 inp vdd 0.179
    res xrlp 1 17.13 inp vdd 0.179
    mos xcbt2 nmos 20 24 2 vss vbt2 vss
    link dsa
    space 1.2                      ;# dsa's link clear of the inputs' crossover above
    mos xmsa nmos 8 1 1 dsa vbi stail
    mos xmst nmos 5 0.5 1 stail vbt2 vss
    mos xmsb nmos 8 1 1 vsrv vb1 stail
    link vsrv
    mos xcbt2 nmos 20 24 2 vss vbt2 vss
    res xrln 1 17.13 inn vdd 0.179
    res xrln 1 17.13 inn vdd 0.179
    link ln 0.175
    res xrsn 5.51 4.5 ln vdd 0.175
    end_row

    # LOADS, SERVO MIRROR AND SERVO CAP
    # the inputs' and loads' tracks cross over below those of the servo mirror at the axis
    begin_row {{inp|inn 0.533} {inn|inp 0.533} vdd {lp|ln 0.175} {ln|lp 0.175} vsrv_ld dsa vsrv vdd}
    mos xcsv pmos 15 29 1 vdd vsrv vdd
    dummy pmos 4.5 0.35 2
    foreach side {p n n p n} {mos xmc$side pmos 45 0.35 10 in$side vsrv_ld l$side $load}
    mos xmsda pmos 5 1 1 dsa dsa vdd
    mos xmsdb pmos 5 1 1 vsrv dsa vdd
    foreach side {p n p p n} {mos xmc$side pmos 45 0.35 10 in$side vsrv_ld l$side $load}
    dummy pmos 4.5 0.35 2
    mos xcsv pmos 15 29 1 vdd vsrv vdd
    end_row

    # COUPLING CAPS
    # each half's tracks join only its own cap and spines
    begin_row {{g_p/g_n} vss {int_p/int_n}}
    cmim xccp 28 28 int_p g_p
    cmim xccn 28 28 int_n g_n
    end_row
}

# GM_OUT
# Branch A is drawn below branch B and xmap's side (g_p, outn) is on the left. Currents are
# a side and a branch: 2.134 mA through each tail, gm3 half and R_L, 1.713 in xml, 0.421 in xmc.
proc gm_out {} {
    set tail 0.534                 ;# a unit of four
    set half 1.067                 ;# an R_L half
    set side 2.134
    set row_vss [expr {4 * $tail}] ;# half a tail row, to each spine
    # every row but the range decode's has this gap at the axis, so that the crossovers of
    # g's, the outputs' and the loads' tracks keep clear of exits and the rows' exits keep
    # their places relative to one another
    set gap 12.0
    spines {vss vdd vbt vbp vcmfb vbt_b vbp_b vcm_b range_hi g_p outn} \
        {vss vdd vbt vbp vcmfb vbt_b vbp_b vcm_b range_hi g_n outp} \
        [list vss [expr {2 * $side}] vdd [expr {2 * $side}]]

    # TAILS
    begin_row [list vbt [list vss $row_vss]]
    centroid nmos 5 0.5 24 abbabaab {xmtap sap vbt vss} {xmtan san vbt vss} $tail $gap
    end_row

    begin_row [list [list sap $side] [list san $side] vbt_b [list vss $row_vss]]
    link sap $side
    centroid nmos 5 0.5 24 abbabaab {xmtbp sbp vbt_b vss} {xmtbn sbn vbt_b vss} $tail $gap
    link san $side
    end_row

    # GM3
    set out [expr {2 * $side}]
    # gm3's drains rise to the outputs' tracks in the loads' channel; g's tracks cross over
    # above the sources' tracks, which the tails' drains reach from below
    begin_row [list [list sbp $side] [list sbn $side] [list sap $side] [list san $side] vss g_p|g_n g_n|g_p]
    res xrdega 6 2.6 sap san
    centroid nmos 2.5 0.13 6 abbabaab {xmap outn g_p sap} {xman outp g_n san} $tail
    space $gap
    centroid nmos 2.5 0.13 6 abbabaab {xmbp outn g_p sbp} {xmbn outp g_n sbn} $tail
    res xrdegb 6 2.6 sbn sbp
    end_row

    # LOADS
    # xml halves and xmc units alternate, so each side's vbp and vcmfb parts share its gradient
    # the lower pair of output tracks takes gm3's drains from below, the upper pair the loads'
    begin_row [list [list outn|outp $out] [list outp|outn $out] [list outp|outn $out] [list outn|outp $out] vdd vbp vcmfb vbp vdd]
    link outn $side
    dummy pmos 5.7 0.25 2
    mos xmlap pmos 131.1 0.25 23 outn vbp lap 0.857
    mos xmlan pmos 131.1 0.25 23 outp vbp lan 0.857
    mos xmcap pmos 131.1 0.25 23 outn vcmfb lap 0.421
    space $gap
    mos xmcan pmos 131.1 0.25 23 outp vcmfb lan 0.421
    mos xmlap pmos 131.1 0.25 23 outn vbp lap 0.857
    mos xmlan pmos 131.1 0.25 23 outp vbp lan 0.857
    dummy pmos 5.7 0.25 2
    link outp $side
    end_row

    begin_row [list vdd [list lap|lan $side] [list lan|lap $side] vbp_b vcm_b vbp_b vdd [list outn|outp $side] [list outp|outn $side]]
    # outside the outn and outp links of the row below, and outside R_L's row above
    link lap $side
    space 28
    dummy pmos 5.7 0.25 2
    mos xmlbp pmos 131.1 0.25 23 outn vbp_b lbp 0.857
    mos xmlbn pmos 131.1 0.25 23 outp vbp_b lbn 0.857
    mos xmcbp pmos 131.1 0.25 23 outn vcm_b lbp 0.421
    space $gap
    mos xmcbn pmos 131.1 0.25 23 outp vcm_b lbn 0.421
    mos xmlbp pmos 131.1 0.25 23 outn vbp_b lbp 0.857
    mos xmlbn pmos 131.1 0.25 23 outp vbp_b lbn 0.857
    dummy pmos 5.7 0.25 2
    space 28
    link lan $side
    end_row

    # R_L
    # each R_L in two halves, the branches interleaved
    begin_row [list [list lbp $side] [list lap $side] [list lan $side] [list lbn $side]]
    foreach net {lap lan lbp lbn - lbp lbn lap lan} {
        if {$net eq "-"} {space $gap; continue}
        res xrl$net 19.5 6.69 vdd $net $half
    }
    end_row

    # RANGE DECODE
    begin_row [list [list vdd [expr {2 * $side}]] vss range_lo range_hi vbt vbt_b vbp vbp_b vcmfb vcm_b]
    link range_lo
    mos xinvn nmos 1 0.13 1 range_lo range_hi vss
    mos xtgtn nmos 2 0.13 1 vbt range_hi vbt_b
    mos xoffn nmos 2 0.13 1 vbt_b range_lo vss
    mos xtgpn nmos 2 0.13 1 vbp range_hi vbp_b
    mos xtgcn nmos 2 0.13 1 vcmfb range_hi vcm_b
    end_row

    begin_row {range_hi range_lo vbt vbt_b vbp vbp_b vcmfb vcm_b vdd}
    mos xinvp pmos 2 0.13 1 range_lo range_hi vdd
    mos xtgtp pmos 2 0.13 1 vbt range_lo vbt_b
    mos xtgpp pmos 2 0.13 1 vbp range_lo vbp_b
    mos xoffp pmos 2 0.13 1 vbp_b range_hi vdd
    mos xtgcp pmos 2 0.13 1 vcmfb range_lo vcm_b
    mos xoffc pmos 2 0.13 1 vcm_b range_hi vdd
    end_row
}

# CMFB
# The outp side of the sense network and xmea are on the left, their mirrors on the right.
proc cmfb {} {
    spines {vss vdd vbt vb1 vcmfb outp} {vss vdd vbt vb1 vcmfb outn} {vss 0.5 vdd 0.5}

    # PAIR, SECOND STAGE AND RESISTORS
    # cm, zc, outp and outn have no track here, so their exits rise to the mirror's channel.
    begin_row {vss vbt vdd sd vcmfb dn da tail db vb1}
    res xrsp 0.5 19 outp cm
    space 0.9                  ;# puts xrsp and xrsn at the same distance from the axis
    res xrz 0.5 5 zc db
    link sd
    res xrdr 4.7 9.82 vdd sd
    link da
    mos xmea nmos 4 1 1 da cm tail
    mos xmet nmos 4 0.5 1 tail vbt vss
    mos xmeb nmos 4 1 1 db vb1 tail
    mos xmsn nmos 2 0.25 1 dn dn vss
    link db
    link dn
    mos xmso nmos 18 0.25 9 vcmfb dn vss
    res xrsn 0.5 19 outn cm
    end_row

    # MIRROR, SECOND STAGE LOAD AND REPLICA
    begin_row {vdd outp cm outn vdd zc sd vcmfb dn db da vdd}
    link zc
    mos xmdr pmos 31 0.25 10 vcmfb vcmfb sd
    mos xmma pmos 6 0.35 2 da da vdd
    link cm
    mos xmmb pmos 6 0.35 2 db da vdd
    mos xmsp pmos 12 0.35 4 dn db vdd
    space 5.26                 ;# keeps the cm link on the axis
    end_row

    # SENSE AND LAG CAPACITORS
    begin_row {zc vdd outp cm outn vdd}
    cmim xcsp 10 10 outp cm
    cmim xcz 60 60 vdd zc
    cmim xcsn 10 10 outn cm
    end_row
}

# BIAS
# xcg23 is drawn as two units of two fingers, one in each NMOS row, so that no row outgrows
# the capacitor row.
proc bias {} {
    # about 0.7 mA of supply current
    spines {vss vdd vg23 vbt fr vb1 vbp} {vss idle vdd iref en en1 en2} {vss 0.8 vdd 0.8}

    # PAIR GATE VOLTAGE, DETECTOR, ENABLE DRIVER
    begin_row {vss vg23 fr srt srep vbt hys idle vss en1 en2 en}
    mos xcg23 nmos 19 38 2 vss vg23 vss
    mos xmr23 nmos 3 0.13 1 vg23 vg23 srep
    res xrt 0.5 2.5 srep srt
    mos xmrt nmos 10 2 1 srt fr vss
    mos xmdet nmos 2 0.5 1 idle vbt vss
    mos xmhys nmos 1 0.5 1 hys vbt vss
    mos xmhyss nmos 1 0.13 1 idle en hys
    mos xmi1n nmos 1 0.13 1 en1 idle vss
    mos xmi2n nmos 3 0.13 1 en2 en1 vss
    mos xmi3n nmos 9 0.13 1 en en2 vss
    end_row

    # REFERENCE, LOAD GATE, REPLICA FEED, INPUT GATE VOLTAGE
    # the quad's and the footswitch's sources, 0.5 mA
    begin_row {{vss 0.5} vg23 iref vbt ssink vbp dbp vdd sbp fr fc fv vb1 d1r s1r sfr en}
    mos xcg23 nmos 19 38 2 vss vg23 vss
    res xrbt 0.5 3.8 iref vbt
    mos xmref nmos 20 0.5 4 iref iref vss
    mos xmsink nmos 20 0.5 4 ssink vbt vss
    mos xmfs nmos 20 0.5 4 fr vbt vss
    mos xmfs1 nmos 20 0.5 4 fc vbt vss
    mos xmsc nmos 2.5 0.13 1 dbp vg23 ssink
    res xrbp 0.5 3.8 dbp vbp
    link dbp
    res xrpb 2.35 9.82 vdd sbp
    link sbp
    mos xmfc nmos 20 0.5 4 fv vg23 fc
    link fv
    res xrd1r 0.5 4.29 vb1 d1r
    mos xm1r nmos 10 0.13 2 d1r vb1 s1r
    res xrs1r 1 4.14 s1r sfr
    mos xmfootr nmos 2.5 0.13 1 sfr en vss
    end_row

    # PMOS LOADS, FEEDS AND INVERTERS
    # the four feeds' sources, 0.45 mA
    begin_row {{vdd 0.45} dbp sbp fr vg23 fv vb1 vss idle vdd en1 en2 en}
    mos xmpb pmos 13.5 0.25 5 dbp dbp sbp
    mos xmfr pmos 240 0.3 24 fr fr vdd
    mos xmpv2 pmos 220 0.3 22 vg23 fr vdd
    mos xmfv pmos 80 1 8 fv fv vdd
    mos xmpv1 pmos 54.5 1 12 vb1 fv vdd
    mos xmpull pmos 1 12 1 idle vss vdd
    mos xmi1p pmos 2 0.13 1 en1 idle vdd
    mos xmi2p pmos 6 0.13 1 en2 en1 vdd
    mos xmi3p pmos 18 0.13 1 en en2 vdd
    end_row

    # FILTER CAPACITORS
    begin_row {vss vbt vdd vbp fr idle vb1}
    cmim xcbt 20 20 vbt vss
    cmim xcbp 20 20 vdd vbp
    cmim xcfr 20 20 vdd fr
    cmim xcidle 20 20 vdd idle
    cmim xcb1 40 40 vb1 vss
    end_row
}

# MACRO
# The blocks sit side by side on the TopMetal1 vss bus, which runs under their lower rows and
# takes every vss spine at the blocks' lower edge. Above the blocks, a channel of Metal5
# tracks joins their ports, with each pair side by side between vdd shields, and above it
# runs the TopMetal1 vdd bus, which the vdd spines reach on Metal4 through the channel. A
# substrate ring with its own ties to the vss bus surrounds the input section (gm_in, gm_fb)
# and another the output section.
set macro_current 20.3     ;# the macro's supply current
set bus_width 28.0         ;# TopMetal1 wider than 30 um needs slits; from the middle pin
                           ;# to an end, 17 squares at 18 mOhm carry half the current
if {$bus_width < [width_for $macro_current] / 2.0} {error "supply bus too narrow"}
set rf_route 6.0           ;# TopMetal2 RF track between the blocks: 100 um is 0.18 ohm
set riser_foot 3.0         ;# the riser's stack down to the spine's upper end
set top2_width 2.0         ;# least TopMetal2 width and space
set top2_space 5.0           ;# beside a TopMetal2 line wider than 2.5 um over more than 50 um
set junction 4.0           ;# height of a vss spine's stack to the bus
set block_gap 4.0
set section_gap 8.0        ;# two rings between the input and output sections
set ring_clear 2.5         ;# ring to the blocks
set ring_diff 0.5
set ring_contact 0.16
set ring_metal 0.3
set ring_tie_pitch 20.0
set tie 1.0                ;# ring tie stack from Metal2 up
set tie_width 0.3          ;# and its one Via1 on the ring's Metal1
set channel_clear 2.0      ;# upper ring side to the lowest track
set bus_clear 2.0          ;# highest track to the vdd bus
set track_gap 0.6
set edge_inset 0.15        ;# a macro pin's track ends this far inside the edge

proc ring {x1 y1 x2 y2} {
    global ring_diff ring_contact ring_metal
    foreach {layer width} [list psd $ring_diff psc $ring_contact m1 $ring_metal] {
        set h [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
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
    set sections {{gm_in gm_fb} {gm_out cmfb bias}}
    foreach {block ports} $blocks {
        load $block
        box values 0 0 0 0
        set ::block $block
        $block
        set drawn($block) [draw_block $ports]
    }

    # blocks
    load kitemirror
    box values 0 0 0 0
    set x [expr {$ring_clear + $block_gap}]
    set height 0
    set points [dict create]
    set supplies {}
    set aliases {vsrv_ld vsrv}
    foreach {block ports} $blocks {
        lassign $drawn($block) width top pins widths
        if {$block eq [lindex $sections 1 0]} {set x [expr {$x - $block_gap + $section_gap}]}
        getcell $block child 0 0 parent $x 0
        set place($block) [list $x [expr {$x + $width}] $top]
        dict for {net xs} $pins {
            if {[dict exists $aliases $net]} {set net [dict get $aliases $net]}
            foreach px $xs {
                if {$net in {vdd vss}} {
                    lappend supplies [list $net [expr {$x + $px}] $top [dict get $widths $net]]
                } else {
                    dict lappend points $net [list [expr {$x + $px}] $top]
                }
            }
        }
        set x [expr {$x + $width + $block_gap}]
        if {$top > $height} {set height $top}
    }
    set macro_width [expr {$x - $block_gap + $ring_clear + $block_gap}]

    # channel, bottom up: the RF pairs on TopMetal2 between vdd shields, then the other nets on
    # Metal5
    set order {vdd inp inn vdd int_n int_p vdd g_p g_n vdd outp outn vdd vbi en vb1 vg23 vbt vbp vcmfb vsrv range_hi iref}
    set left_pins {inp inn range_hi}
    set right_pins {outp outn iref}
    # the routes of a pair span the same length, but for g and int: g_p's and g_n's own spans
    # differ by under 70 um, and int_p's and int_n's by about the gap between gm_fb's and
    # gm_in's widths; a common span would add 20 to 30 fF to each of these nodes, so the
    # shorter half runs on past its right end to the longer one's length instead
    set pairs {{inp inn} {outp outn}}
    set y [expr {$height + $ring_clear + $channel_clear}]
    set last ""
    set tracks {}
    set rf_band 1
    foreach net $order {
        if {$net ni $rf_nets && $net ne "vdd"} {set rf_band 0}
        set top [expr {$rf_band}]
        set w [expr {$net in $rf_nets ? $rf_route : ($top ? $top2_width : $line)}]
        if {$last ne ""} {
            set y [expr {$y + ($top || [lindex $last 1] ? $top2_space : $track_gap)}]
        }
        set ty [snap [expr {$y + $w / 2.0}]]
        lappend tracks [list $net $ty $w $top]
        set y [expr {$y + $w}]
        set last [list $net $top]
    }
    set bus_y [expr {$y + $bus_clear}]

    set spans [dict create]
    foreach track $tracks {
        lassign $track net ty
        if {$net eq "vdd"} continue
        set xs {}
        foreach point [dict get $points $net] {lappend xs [lindex $point 0]}
        if {$net in $left_pins} {lappend xs $edge_inset}
        if {$net in $right_pins} {lappend xs [expr {$macro_width - $edge_inset}]}
        dict set spans $net [lsort -real $xs]
    }
    foreach pair $pairs {
        set xs [concat [dict get $spans [lindex $pair 0]] [dict get $spans [lindex $pair 1]]]
        set xs [lsort -real $xs]
        foreach net $pair {dict set spans $net [list [lindex $xs 0] [lindex $xs end]]}
    }
    foreach pair {{g_p g_n} {int_p int_n}} {
        set lengths {}
        foreach net $pair {
            set xs [dict get $spans $net]
            set length [expr {[lindex $xs end] - [lindex $xs 0]}]
            set ty [lindex [lsearch -inline -index 0 $tracks $net] 1]
            foreach point [dict get $points $net] {set length [expr {$length + $ty - [lindex $point 1]}]}
            lappend lengths $length
        }
        lassign $lengths la lb
        set short [lindex $pair [expr {$la < $lb ? 0 : 1}]]
        set xs [dict get $spans $short]
        dict set spans $short [list [lindex $xs 0] [expr {[lindex $xs end] + abs($la - $lb)}]]
    }

    set routes [open $out/routes.txt w]
    puts $routes "# net  drawn length between the blocks, um (TopMetal1 risers and TopMetal2 track)"
    puts $routes "# generated by layout/kitemirror.tcl"
    foreach track $tracks {
        lassign $track net ty w top
        set layer [expr {$top ? "m7" : "m5"}]
        if {$net eq "vdd"} {
            hline $layer $ty $edge_inset [expr {$macro_width - $edge_inset}] $w
            continue
        }
        set length 0.0
        set xs [dict get $spans $net]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        foreach point [dict get $points $net] {
            lassign $point px ptop
            if {$top} {
                set h [expr {([rf_least $rf_spine $net] - $riser_inset) / 2.0}]
                stack [expr {$px - $h + $top_inset}] [expr {$ptop - $riser_foot}] [expr {$px + $h - $top_inset}] $ptop m4 m6 0
                rect m6 [expr {$px - $h}] [expr {$ptop - $riser_foot}] [expr {$px + $h}] [expr {$ty + $w / 2.0}]
                stack [expr {$px - $h}] [expr {$ty - $w / 2.0}] [expr {$px + $h}] [expr {$ty + $w / 2.0}] m6 m7 0
                set x1 [expr {min($x1, $px - $h)}]
                set x2 [expr {max($x2, $px + $h)}]
            } else {
                vline m4 $px $ptop $ty
                cut via4 $px $ty
            }
            set length [expr {$length + $ty - $ptop}]
        }
        hline $layer $ty $x1 $x2 $w
        if {$net in $rf_nets} {puts $routes [format "%-10s %7.1f" $net [expr {$length + $x2 - $x1}]]}
        if {$net in $left_pins || $net in $right_pins} {
            set pw [expr {$top ? $w : 0.2}]
            set edge [expr {$net in $right_pins ? $macro_width - $pw : 0}]
            box values $edge [expr {$ty - $pw / 2.0}] [expr {$edge + $pw}] [expr {$ty + $pw / 2.0}]
            label $net c $layer
            port make
        }
    }
    close $routes

    # supply buses, with their pins at the middle of the macro; every vdd spine rises through
    # the channel, tied to each shield on its way
    set vss_top [expr {$junction + 1.0}]
    set vss_bottom [expr {$vss_top - $bus_width}]
    density_row "macro bus vdd, from the pin" [expr {$macro_current / 2.0}] $bus_width
    density_row "macro bus vss, from the pin" [expr {$macro_current / 2.0}] $bus_width
    rect m6 0 $vss_bottom $macro_width $vss_top
    rect m6 0 $bus_y $macro_width [expr {$bus_y + $bus_width}]
    foreach supply $supplies {
        lassign $supply net sx top entry
        lassign $entry current sw
        set x1 [expr {$sx - $sw / 2.0}]
        set x2 [expr {$sx + $sw / 2.0}]
        if {$net eq "vss"} {
            stack $x1 0.2 $x2 $junction m4 m6 $current
        } else {
            rect m4 $x1 $top $x2 [expr {$bus_y + $bus_width}]
            foreach track $tracks {
                lassign $track tnet ty w ttop
                if {$tnet ne "vdd"} continue
                if {$ttop} {
                    stack $x1 [expr {$ty - $w / 2.0}] $x2 [expr {$ty + $w / 2.0}] m4 m7 0
                } else {
                    cut via4 $sx $ty
                }
            }
            stack $x1 $bus_y $x2 [expr {$bus_y + $bus_width}] m4 m6 $current
        }
    }
    set middle [expr {$macro_width / 2.0}]
    box values [expr {$middle - 0.5}] $vss_bottom [expr {$middle + 0.5}] [expr {$vss_bottom + 1.0}]
    label vss c m6
    port make
    box values [expr {$middle - 0.5}] $bus_y [expr {$middle + 0.5}] [expr {$bus_y + 1.0}]
    label vdd c m6
    port make

    # substrate rings around the two sections, tied to the vss bus along their lower sides
    foreach section $sections {
        set x1 [expr {[lindex $place([lindex $section 0]) 0] - $ring_clear}]
        set x2 [expr {[lindex $place([lindex $section end]) 1] + $ring_clear}]
        set ring_top 0
        foreach block $section {set ring_top [expr {max($ring_top, [lindex $place($block) 2])}]}
        set y1 [expr {-$ring_clear}]
        set y2 [expr {$ring_top + $ring_clear}]
        ring $x1 $y1 $x2 $y2
        for {set tx [expr {$x1 + $ring_tie_pitch / 2.0}]} {$tx < $x2} {set tx [expr {$tx + $ring_tie_pitch}]} {
            stack [expr {$tx - $tie / 2.0}] [expr {$y1 - $tie_width / 2.0}] [expr {$tx + $tie / 2.0}] [expr {$y1 + $tie_width / 2.0}] m1 m2 0
            rect m2 [expr {$tx - $tie / 2.0}] [expr {$y1 - $tie / 2.0}] [expr {$tx + $tie / 2.0}] [expr {$y1 + $tie / 2.0}]
            stack [expr {$tx - $tie / 2.0}] [expr {$y1 - $tie / 2.0}] [expr {$tx + $tie / 2.0}] [expr {$y1 + $tie / 2.0}] m2 m6 0
        }
    }
    gds write $out/kitemirror.gds
    set table [open $out/density.txt w]
    puts $table "# path  DC current at ff_cold (mA), width (um), limit (mA) at the kit's density"
    puts $table "# generated by layout/kitemirror.tcl"
    foreach row $density_rows {puts $table $row}
    close $table
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
