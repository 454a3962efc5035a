# ------------------------------------------------------------------------------
# sar_input_switch.tcl    bottom-plate input gates, one slice a bit
# ------------------------------------------------------------------------------

set top_cell sar_input_switch
cellname create $top_cell
load $top_cell
drc off

# ------------------------------------------------------------------------------
# Slice drawing
# ------------------------------------------------------------------------------

# Lengths are internal units of 5 nm. Devices are kit generator cells without
# guard rings, placed in rows. Gate contacts leave upwards and source and drain
# stripes downwards on met2 stubs, which land by via1 on met1 tracks in the
# channel between two rows. Nets that meet in more than one channel, or leave
# the slice, run on met2 spine tracks at the slice's left and right sides,
# which reach the met3 straps by via2. Tap rails on li1 and met1 run along the
# whole row and keep every device well inside the kit's 15 um tap distance.
snap internal

set VIA1        52
set VIA2        56
set CH_PITCH    80
set CH_STAGGER  92
set CH_MARGIN   40
set CH_FLOOR    28
set STUB_GAP    80
set SPINE       52
set SPINE_PITCH 82
set SPINE_GAP   36
set MARGIN      20
set SLICE       1860
set RAIL_GAP    54
set DIFF_GAP    54
set VT_GAP      130

array set geometry {}
array set generated {}

proc paint_rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc via1_at {x y} {
    paint_rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# device cell, made once for each size
proc device_cell {model w l nf} {
    global generated
    set key "$model $w $l $nf"
    if {![info exists generated($key)]} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 \
                      guard 0 topc 1 botc 0]
        load $cell
        save $cell
        set generated($key) $cell
        read_geometry $cell
    }
    return $generated($key)
}

# Geometry relative to the lower left corner of the diffusion: width, height,
# gate via {x y}, a via {x y} at the foot of each stripe, the vias' extent,
# the cell box and the point that getcell places.
proc read_geometry {cell} {
    global geometry
    select top cell
    set bbox [box values]
    set rects [dict create]
    set fixed [lrange $bbox 0 1]
    set diff {100000 100000 -100000 -100000}
    set layer ""
    set file [open $cell.mag r]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+)} $line -> fx fy]} {
            set fixed [list $fx $fy]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
            if {[regexp {^(ndiff|pdiff|ndiffc|pdiffc|[np]mos.*)$} $layer]} {
                lassign $diff d0 d1 d2 d3
                set diff [list [expr {min($d0, $x0)}] [expr {min($d1, $y0)}] \
                              [expr {max($d2, $x1)}] [expr {max($d3, $y1)}]]
            }
        }
    }
    close $file
    lassign $diff dx0 dy0 dx1 dy1

    # gate contacts sit above the source and drain contacts
    set top -100000
    foreach r [dict get $rects viali] {
        set top [expr {max($top, [lindex $r 1])}]
    }
    set gates {}
    set stripes {}
    foreach r [dict get $rects viali] {
        lassign $r x0 y0 x1 y1
        if {$y0 == $top} {
            lappend gates [list $x0 $y0 $x1 $y1]
        } else {
            lappend stripes [list [expr {($x0 + $x1) / 2 - $dx0}] [expr {$y0 - 6 + 26 - $dy0}]]
        }
    }
    set gates [lsort -integer -index 0 $gates]
    set stripes [lsort -integer -index 0 $stripes]
    set middle [lindex $gates [expr {([llength $gates] - 1) / 2}]]
    set gate [list [expr {([lindex $middle 0] + [lindex $middle 2]) / 2 - $dx0}] \
                  [expr {([lindex $middle 1] + [lindex $middle 3]) / 2 - $dy0}]]
    set pads {}
    foreach r $gates {
        lappend pads [list [expr {[lindex $r 0] - 12 - $dx0}] [expr {[lindex $r 1] - 6 - $dy0}] \
                          [expr {[lindex $r 2] + 12 - $dx0}] [expr {[lindex $r 3] + 6 - $dy0}]]
    }
    set low 100000
    foreach s $stripes {
        set low [expr {min($low, [lindex $s 1] - 26)}]
    }
    set high [expr {[lindex $gate 1] + 26}]
    lassign $bbox bx0 by0 bx1 by1
    set box [list [expr {$bx0 - $dx0}] [expr {$by0 - $dy0}] [expr {$bx1 - $dx0}] [expr {$by1 - $dy0}]]
    set geometry($cell) [dict create width [expr {$dx1 - $dx0}] height [expr {$dy1 - $dy0}] \
        gate $gate pads $pads stripes $stripes low $low high $high box $box \
        origin [list $dx0 $dy0] fixed $fixed]
}

proc geo {spec key} {
    global geometry
    lassign $spec name model w l nf
    return [dict get $geometry([device_cell $model $w $l $nf]) $key]
}

# Stripe nets from the left. right is the net of the rightmost stripe and of
# every second one from it, other that of the rest.
proc stripe_nets {spec} {
    lassign $spec name model w l nf gate right other
    set count [llength [geo $spec stripes]]
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend nets [expr {($count - 1 - $k) % 2 == 0 ? $right : $other}]
    }
    return $nets
}

# Pack devices into rows no wider than width. Returns rows of {spec x}.
proc pack_rows {specs width} {
    global DIFF_GAP VT_GAP
    set rows {}
    set row {}
    set x 0
    set last ""
    foreach spec $specs {
        set w [geo $spec width]
        set model [lindex $spec 1]
        set gap [expr {$last eq "" ? 0 : ($last eq $model ? $DIFF_GAP : $VT_GAP)}]
        if {$row ne "" && $x + $gap + $w > $width} {
            lappend rows $row
            set row {}
            set x 0
            set gap 0
        }
        set x [expr {$x + $gap}]
        lappend row [list $spec $x]
        set x [expr {$x + $w}]
        set last $model
    }
    if {$row ne ""} {
        lappend rows $row
    }
    return $rows
}

proc row_extent {row key} {
    set value [expr {$key eq "low" ? 100000 : -100000}]
    foreach item $row {
        set v [geo [lindex $item 0] $key]
        set value [expr {$key eq "low" ? min($value, $v) : max($value, $v)}]
    }
    return $value
}

# Channel terminals {net x direction}: up for gates of the row below, down
# for stripes of the row above.
proc row_terminals {row direction} {
    set terms {}
    foreach item $row {
        lassign $item spec x
        if {$direction eq "up"} {
            lappend terms [list [lindex $spec 5] [expr {$x + [lindex [geo $spec gate] 0]}] up]
        } else {
            foreach s [geo $spec stripes] net [stripe_nets $spec] {
                lappend terms [list $net [expr {$x + [lindex $s 0]}] down]
            }
        }
    }
    return $terms
}

# Tracks by the left-edge rule, bottom up. A gate stub from below must land
# on a lower track than any other net's stripe stub from above within
# STUB_GAP of it. Spine nets run on to their side of the slice. Returns
# {net track ...} and the track count.
proc assign_channel {terms side} {
    global STUB_GAP
    array set lo {}
    array set hi {}
    foreach t $terms {
        lassign $t net x
        if {![info exists lo($net)]} {
            set lo($net) $x
            set hi($net) $x
        }
        set lo($net) [expr {min($lo($net), $x - 32)}]
        set hi($net) [expr {max($hi($net), $x + 32)}]
    }
    foreach net [array names lo] {
        if {[dict exists $side $net]} {
            if {[dict get $side $net] eq "left"} {
                set lo($net) -1000000000
            } else {
                set hi($net) 1000000000
            }
        }
    }
    array set below {}
    foreach net [array names lo] {
        set below($net) {}
    }
    foreach a $terms {
        lassign $a net_a xa dir_a
        if {$dir_a ne "up"} continue
        foreach b $terms {
            lassign $b net_b xb dir_b
            if {$dir_b ne "down" || $net_a eq $net_b} continue
            if {abs($xa - $xb) < $STUB_GAP} {
                lappend below($net_b) $net_a
            }
        }
    }
    set remaining {}
    foreach net [array names lo] {
        lappend remaining [list $net $lo($net) $hi($net)]
    }
    set remaining [lsort -integer -index 1 [lsort -integer -index 2 $remaining]]
    set placed {}
    set track 0
    while {[llength $remaining] > 0} {
        set end -2000000000
        set now {}
        set left {}
        foreach item $remaining {
            set net [lindex $item 0]
            set ready [expr {$lo($net) >= $end + 28}]
            foreach p $below($net) {
                if {![dict exists $placed $p]} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend now $net $track
                set end $hi($net)
            } else {
                lappend left $item
            }
        }
        if {[llength $now] == 0} {
            error "channel constraints form a cycle: $remaining"
        }
        set placed [dict merge $placed $now]
        set remaining $left
        incr track
    }
    return [list $placed $track]
}

# Track offsets in a channel. Adjacent tracks are spaced wider where a gate
# stub ends on the lower one close to another net's stripe stub ending on
# the upper one, so that their met2 ends keep their spacing.
proc track_offsets {terms tracks ntracks} {
    global CH_PITCH CH_STAGGER STUB_GAP
    set offsets [list 0]
    for {set k 1} {$k < $ntracks} {incr k} {
        set pitch $CH_PITCH
        foreach a $terms {
            lassign $a net_a xa dir_a
            if {$dir_a ne "up" || [dict get $tracks $net_a] != $k - 1} continue
            foreach b $terms {
                lassign $b net_b xb dir_b
                if {$dir_b ne "down" || [dict get $tracks $net_b] != $k || $net_a eq $net_b} continue
                if {abs($xa - $xb) < $STUB_GAP} {
                    set pitch $CH_STAGGER
                }
            }
        }
        lappend offsets [expr {[lindex $offsets end] + $pitch}]
    }
    if {$ntracks == 0} {
        set offsets [list -52]
    }
    return $offsets
}

# Terminals on channel k, between row k - 1 below and row k above
proc channel_terms {rows k} {
    set terms {}
    if {$k > 0} {
        set terms [row_terminals [lindex $rows [expr {$k - 1}]] up]
    }
    if {$k < [llength $rows]} {
        set terms [concat $terms [row_terminals [lindex $rows $k] down]]
    }
    return $terms
}

# Stack the rows of a region from its first track at y 0. Returns the row
# bases, the channels {base tracks terminals offsets}, the region top, and
# the extents of diffusion and cell boxes. A channel starts CH_FLOOR above
# the gate vias below it, which only met1 spacing needs since the track
# order keeps other nets' stubs clear of them, and ends CH_MARGIN below the
# stripe vias above it, which also leaves room for the met2 stub ends.
proc stack_region {rows side} {
    global CH_PITCH CH_MARGIN CH_FLOOR
    set bases {}
    set channels {}
    set base 0
    set count [llength $rows]
    for {set k 0} {$k <= $count} {incr k} {
        set terms [channel_terms $rows $k]
        lassign [assign_channel $terms $side] tracks ntracks
        set offsets [track_offsets $terms $tracks $ntracks]
        lappend channels [list $base $tracks $terms $offsets]
        set top [expr {$base + [lindex $offsets end] + 52}]
        if {$k < $count} {
            set row [lindex $rows $k]
            set y [expr {$top + $CH_MARGIN - [row_extent $row low]}]
            lappend bases $y
            set base [expr {$y + [row_extent $row high] + $CH_FLOOR}]
        }
    }
    set diff_top -100000
    set box_low 100000
    set box_high -100000
    foreach row $rows y $bases {
        foreach item $row {
            set spec [lindex $item 0]
            set diff_top [expr {max($diff_top, $y + [geo $spec height])}]
            set box_low [expr {min($box_low, $y + [lindex [geo $spec box] 1])}]
            set box_high [expr {max($box_high, $y + [lindex [geo $spec box] 3])}]
        }
    }
    return [dict create bases $bases channels $channels top $top \
                diff_top $diff_top box_low $box_low box_high $box_high]
}

# Nets that need the spine: those in more than one channel, and global ones.
proc spine_nets {rows globals} {
    set seen [dict create]
    set count [llength $rows]
    for {set k 0} {$k <= $count} {incr k} {
        set terms [channel_terms $rows $k]
        foreach t $terms {
            dict set seen [lindex $t 0] $k 1
        }
    }
    set spine {}
    dict for {net channels} $seen {
        if {[dict size $channels] > 1 || [lsearch $globals $net] >= 0} {
            lappend spine $net
        }
    }
    return $spine
}

# Draw a region's devices, stubs and channel tracks at x0 y0. Tracks of
# spine nets run on to their spine columns.
proc draw_region {rows layout x0 y0 side columns} {
    global STUB_GAP
    foreach row $rows base [dict get $layout bases] {
        set y [expr {$y0 + $base}]
        foreach item $row {
            lassign $item spec x
            set x [expr {$x0 + $x}]
            set name [lindex $spec 0]
            set cell [device_cell [lindex $spec 1] [lindex $spec 2] [lindex $spec 3] [lindex $spec 4]]
            lassign [geo $spec origin] ox oy
            lassign [geo $spec fixed] fx fy
            set dx [expr {$x - $ox}]
            set dy [expr {$y - $oy}]
            load $::top_cell
            box [expr {$fx + $dx}] [expr {$fy + $dy}] [expr {$fx + $dx}] [expr {$fy + $dy}]
            getcell $cell
            identify $name

            # gate pads joined on met1, one via1 up
            set pads [geo $spec pads]
            set p0 [lindex $pads 0]
            set p1 [lindex $pads end]
            paint_rect metal1 [expr {$x + [lindex $p0 0]}] [expr {$y + [lindex $p0 1]}] \
                [expr {$x + [lindex $p1 2]}] [expr {$y + [lindex $p1 3]}]
            lassign [geo $spec gate] gx gy
            via1_at [expr {$x + $gx}] [expr {$y + $gy}]

            # a via1 at the foot of every stripe
            foreach s [geo $spec stripes] {
                set sx [expr {$x + [lindex $s 0]}]
                set sy [expr {$y + [lindex $s 1]}]
                paint_rect metal1 [expr {$sx - 26}] [expr {$sy - 32}] [expr {$sx + 26}] [expr {$sy + 32}]
                paint_rect via1 [expr {$sx - 26}] [expr {$sy - 26}] [expr {$sx + 26}] [expr {$sy + 26}]
            }
        }
    }

    # stubs and tracks, channel by channel
    set bases [dict get $layout bases]
    set k 0
    foreach channel [dict get $layout channels] {
        lassign $channel cbase tracks terms offsets
        array set lo {}
        array set hi {}
        foreach t $terms {
            lassign $t net tx dir
            set ax [expr {$x0 + $tx}]
            set ty [expr {$y0 + $cbase + [lindex $offsets [dict get $tracks $net]] + 26}]
            if {$dir eq "up"} {
                set row [lindex $rows [expr {$k - 1}]]
                set fy [expr {$y0 + [lindex $bases [expr {$k - 1}]] + [stub_foot $row $tx up]}]
                paint_rect metal2 [expr {$ax - 26}] [expr {$fy - 32}] [expr {$ax + 26}] [expr {$ty + 32}]
            } else {
                set row [lindex $rows $k]
                set fy [expr {$y0 + [lindex $bases $k] + [stub_foot $row $tx down]}]
                paint_rect metal2 [expr {$ax - 26}] [expr {$ty - 32}] [expr {$ax + 26}] [expr {$fy + 32}]
            }
            via1_at $ax $ty
            if {![info exists lo($net)]} {
                set lo($net) $ax
                set hi($net) $ax
            }
            set lo($net) [expr {min($lo($net), $ax)}]
            set hi($net) [expr {max($hi($net), $ax)}]
        }
        foreach net [array names lo] {
            set ty [expr {$y0 + $cbase + [lindex $offsets [dict get $tracks $net]] + 26}]
            if {[dict exists $side $net]} {
                set sx [dict get $columns $net]
                set lo($net) [expr {min($lo($net), $sx)}]
                set hi($net) [expr {max($hi($net), $sx)}]
            }
            paint_rect metal1 [expr {$lo($net) - 32}] [expr {$ty - 26}] [expr {$hi($net) + 32}] [expr {$ty + 26}]
        }

        # same-net stubs from both sides, side by side, are bridged on met2
        foreach net [array names lo] {
            set ty [expr {$y0 + $cbase + [lindex $offsets [dict get $tracks $net]] + 26}]
            set xs {}
            foreach t $terms {
                if {[lindex $t 0] eq $net} {
                    lappend xs [expr {$x0 + [lindex $t 1]}]
                }
            }
            set xs [lsort -integer $xs]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < $STUB_GAP} {
                    paint_rect metal2 [expr {$a - 26}] [expr {$ty - 32}] [expr {$b + 26}] [expr {$ty + 32}]
                }
            }
        }
        array unset lo
        array unset hi
        incr k
    }
}

# y of a terminal's via, relative to the row base
proc stub_foot {row tx direction} {
    foreach item $row {
        lassign $item spec x
        if {$direction eq "up"} {
            lassign [geo $spec gate] gx gy
            if {$x + $gx == $tx} {
                return $gy
            }
        } else {
            foreach s [geo $spec stripes] {
                if {$x + [lindex $s 0] == $tx} {
                    return [lindex $s 1]
                }
            }
        }
    }
    error "no terminal at $tx"
}

# Spine tracks of one side by the left-edge rule on their y extent. points
# {net y kind}: track, via2 for a strap, via1 for a rail, pin for a block
# edge. Returns {net column ...} and the column count.
proc spine_columns {points nets} {
    array set lo {}
    array set hi {}
    foreach p $points {
        lassign $p net y kind
        if {[lsearch $nets $net] < 0} continue
        set pad [dict get {pin 0 track 32 via1 32 via2 44} $kind]
        if {![info exists lo($net)]} {
            set lo($net) [expr {$y - $pad}]
            set hi($net) [expr {$y + $pad}]
        }
        set lo($net) [expr {min($lo($net), $y - $pad)}]
        set hi($net) [expr {max($hi($net), $y + $pad)}]
    }
    set order {}
    foreach net [array names lo] {
        lappend order [list $net $lo($net)]
    }
    set order [lsort -integer -index 1 $order]
    set ends {}
    set columns {}
    foreach item $order {
        set net [lindex $item 0]
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 40 > $lo($net)} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $hi($net)
        } else {
            lset ends $k $hi($net)
        }
        dict set columns $net $k
    }
    return [list $columns [llength $ends] [array get lo] [array get hi]]
}

proc draw_spine {points xs extents} {
    global SPINE VIA2
    lassign $extents lo hi
    dict for {net tx} $xs {
        paint_rect metal2 [expr {$tx - $SPINE / 2}] [dict get $lo $net] [expr {$tx + $SPINE / 2}] [dict get $hi $net]
    }
    foreach p $points {
        lassign $p net y kind
        if {![dict exists $xs $net]} continue
        set tx [dict get $xs $net]
        if {$kind eq "via2"} {
            paint_rect metal2 [expr {$tx - $VIA2 / 2}] [expr {$y - $VIA2 / 2 - 9}] [expr {$tx + $VIA2 / 2}] [expr {$y + $VIA2 / 2 + 9}]
            paint_rect via2 [expr {$tx - $VIA2 / 2}] [expr {$y - $VIA2 / 2}] [expr {$tx + $VIA2 / 2}] [expr {$y + $VIA2 / 2}]
        } elseif {$kind eq "track" || $kind eq "via1"} {
            via1_at $tx $y
        }
    }
}

# spine points of a region's channels
proc region_points {layout y0 side} {
    global CH_PITCH
    set points {}
    foreach channel [dict get $layout channels] {
        lassign $channel cbase tracks terms offsets
        dict for {net track} $tracks {
            if {[dict exists $side $net]} {
                lappend points [list $net [expr {$y0 + $cbase + [lindex $offsets $track] + 26}] track]
            }
        }
    }
    return $points
}

# Side of the spine for each spine net, from the mean x of its terminals
proc spine_sides {rows_list spine width power} {
    array set sum {}
    array set count {}
    foreach rows $rows_list {
        foreach row $rows {
            foreach t [concat [row_terminals $row up] [row_terminals $row down]] {
                lassign $t net x
                if {![info exists sum($net)]} {
                    set sum($net) 0
                    set count($net) 0
                }
                incr sum($net) $x
                incr count($net)
            }
        }
    }
    set order {}
    foreach net $spine {
        if {[lsearch $power $net] >= 0} {
            lappend order [list $net -1.0]
        } elseif {[info exists sum($net)]} {
            lappend order [list $net [expr {double($sum($net)) / $count($net)}]]
        } else {
            lappend order [list $net 0.0]
        }
    }
    set order [lsort -real -index 1 $order]
    set half [expr {([llength $order] + 1) / 2}]
    set side {}
    foreach item $order {
        dict set side [lindex $item 0] [expr {[dict size $side] < $half ? "left" : "right"}]
    }
    return $side
}

proc rows_width {rows} {
    set width 0
    foreach row $rows {
        lassign [lindex $row end] spec x
        set width [expr {max($width, $x + [geo $spec width])}]
    }
    return $width
}

# Tap rail along the row: tap diffusion, li1 and met1
proc tap_rail {kind y x0 x1} {
    if {$kind eq "p"} {
        paint_rect psubdiff [expr {$x0 - 24}] [expr {$y - 17}] [expr {$x1 + 24}] [expr {$y + 17}]
        paint_rect psubdiffcont $x0 [expr {$y - 17}] $x1 [expr {$y + 17}]
    } else {
        paint_rect nsubdiff [expr {$x0 - 24}] [expr {$y - 17}] [expr {$x1 + 24}] [expr {$y + 17}]
        paint_rect nsubdiffcont $x0 [expr {$y - 17}] $x1 [expr {$y + 17}]
    }
    paint_rect locali [expr {$x0 - 24}] [expr {$y - 17}] [expr {$x1 + 24}] [expr {$y + 17}]
    paint_rect viali [expr {$x0 + 12}] [expr {$y - 17}] [expr {$x1 - 12}] [expr {$y + 17}]
    paint_rect metal1 [expr {$x0 - 24}] [expr {$y - 23}] [expr {$x1 + 24}] [expr {$y + 23}]
}

proc pin {name layer x y} {
    box [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    port make
}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Slices run bt, b0 ... b7 from the left, as the array's pins. Each device is
# {name model w l nf gate right other}. The PMOS take m as fingers of up to
# four with the plate on the inner stripes, and the NMOS at L 0.15 are
# separate devices, since the generator alternates their gate contacts
# between top and bottom.
set NLVT sky130_fd_pr__nfet_01v8_lvt
set PLVT sky130_fd_pr__pfet_01v8_lvt
set NSVT sky130_fd_pr__nfet_01v8
set PHVT sky130_fd_pr__pfet_01v8_hvt

set fingers {bt 1 b0 1 b1 1 b2 1 b3 1 b4 2 b5 4 b6 8 b7 16}
set slices {}
foreach {bit m} $fingers {
    set nmos {}
    set pmos {}
    for {set k 0} {$k < $m} {incr k} {
        if {$k % 2 == 0} {
            lappend nmos [list xnt${bit}_$k $NLVT 0.42 0.15 1 smpn $bit vin]
        } else {
            lappend nmos [list xnt${bit}_$k $NLVT 0.42 0.15 1 smpn vin $bit]
        }
    }
    for {set k 0} {$k < $m} {incr k 4} {
        lappend pmos [list xpt${bit}_$k $PLVT 0.42 0.35 [expr {min($m - $k, 4)}] smpb vin $bit]
    }
    if {$bit eq "bt"} {
        lappend nmos [list xmd2n $NSVT 0.42 0.15 1 smpb smpn vss]
        lappend nmos [list xmd1n $NSVT 0.42 2.0  1 smp  vss  smpb]
        lappend pmos [list xmd2p $PHVT 0.84 0.15 1 smpb smpn vdda]
        lappend pmos [list xmd1p $PHVT 0.84 0.15 1 smp  vdda smpb]
    }
    lappend slices $bit [list n $nmos p $pmos]
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

set WIDTH [expr {9 * $SLICE}]
set globals {vss vdda vin smpn smpb}

proc pinned_nets {bit} {
    if {$bit eq "bt"} {
        return [list bt smp]
    }
    return [list $bit]
}

# rows and channels of a slice, relative to each region's first track
proc plan_slice {bit groups width} {
    global globals
    set rows {}
    foreach group {n p} {
        dict set rows $group [pack_rows [dict get $groups $group] $width]
    }
    set spine {}
    foreach group {n p} {
        set spine [concat $spine [spine_nets [dict get $rows $group] [concat $globals [pinned_nets $bit]]]]
    }

    # a net in several regions needs the spine as well
    set counts [dict create]
    foreach group {n p} {
        set here {}
        foreach row [dict get $rows $group] {
            foreach item $row {
                set spec [lindex $item 0]
                foreach net [concat [lindex $spec 5] [stripe_nets $spec]] {
                    if {[lsearch $here $net] < 0} {
                        lappend here $net
                        dict incr counts $net
                    }
                }
            }
        }
    }
    dict for {net count} $counts {
        if {$count > 1} {
            lappend spine $net
        }
    }
    set spine [lsort -unique $spine]
    set used 0
    foreach group {n p} {
        set used [expr {max($used, [rows_width [dict get $rows $group]])}]
    }
    set side [spine_sides [dict values $rows] $spine $used [list $bit vss vdda]]
    set layout [dict create rows $rows spine $spine side $side width $used]
    foreach group {n p} {
        dict set layout $group [stack_region [dict get $rows $group] $side]
    }
    return $layout
}

proc region_max {layouts group key} {
    set value -100000
    foreach {bit layout} $layouts {
        if {[llength [dict get $layout rows $group]] > 0} {
            set value [expr {max($value, [dict get $layout $group $key])}]
        }
    }
    return $value
}

proc region_min {layouts group key} {
    set value 100000
    foreach {bit layout} $layouts {
        if {[llength [dict get $layout rows $group]] > 0} {
            set value [expr {min($value, [dict get $layout $group $key])}]
        }
    }
    return $value
}

# Vertical plan: a vss rail below the NMOS and a vdda rail above the PMOS,
# whose n-well keeps 0.34 um from the NMOS diffusion.
proc plan_rows {layouts} {
    global CH_MARGIN RAIL_GAP
    set v [dict create]
    dict set v vss_rail  60
    dict set v nbase     [expr {[dict get $v vss_rail] + $RAIL_GAP}]
    set ndiff [expr {[dict get $v nbase] + [region_max $layouts n diff_top]}]
    dict set v pbase     [expr {max([dict get $v nbase] + [region_max $layouts n top] + $CH_MARGIN, \
                                    $ndiff + 70 - [region_min $layouts p box_low])}]
    dict set v well_low  [expr {[dict get $v pbase] + [region_min $layouts p box_low]}]
    dict set v vdda_rail [expr {[dict get $v pbase] + [region_max $layouts p top] + $RAIL_GAP}]
    dict set v height    [expr {[dict get $v vdda_rail] + 17 + 36 + 20}]

    # met3 straps {net y width}
    set ntop [expr {[dict get $v nbase] + [region_max $layouts n top]}]
    dict set v straps    [list \
        [list vss  100                                                   200] \
        [list smpn [expr {max(260, ([dict get $v nbase] + $ntop) / 2)}] 80] \
        [list vin  [expr {([dict get $v well_low] + $ntop) / 2}]         120] \
        [list smpb [expr {([dict get $v pbase] + [dict get $v vdda_rail]) / 2}] 80] \
        [list vdda [expr {[dict get $v height] - 100}]                   200]]
    dict set v rails     [list vss [dict get $v vss_rail] vdda [dict get $v vdda_rail]]
    return $v
}

# spine points and columns of a slice
proc plan_spine {bit layout v start} {
    global MARGIN SPINE SPINE_PITCH SPINE_GAP
    set spine [dict get $layout spine]
    set side [dict get $layout side]
    set height [dict get $v height]
    set points {}
    foreach group {n p} base [list [dict get $v nbase] [dict get $v pbase]] {
        if {[llength [dict get $layout rows $group]] > 0} {
            set points [concat $points [region_points [dict get $layout $group] $base $side]]
        }
    }
    foreach strap [dict get $v straps] {
        lassign $strap net y
        if {[lsearch $spine $net] >= 0} {
            lappend points [list $net $y via2]
        }
    }
    foreach {net y} [dict get $v rails] {
        if {[lsearch $spine $net] >= 0} {
            lappend points [list $net $y via1]
        }
    }

    lappend points [list $bit $height pin]
    foreach net [lrange [pinned_nets $bit] 1 end] {
        lappend points [list $net 0 pin]
    }

    # left spine, devices, right spine
    # The plate takes the outermost left column, so that its pins sit
    # 0.23 um into the slice in every block of the row.
    set left {}
    set right {}
    dict for {net where} $side {
        if {$net eq $bit} continue
        if {$where eq "left"} {
            lappend left $net
        } else {
            lappend right $net
        }
    }
    lassign [spine_columns $points $left] lcol lcount llo lhi
    lassign [spine_columns $points $right] rcol rcount rlo rhi
    lassign [spine_columns $points [list $bit]] pcol pcount plo phi
    dict set lcol $bit $lcount
    incr lcount
    set llo [dict merge $llo $plo]
    set lhi [dict merge $lhi $phi]
    set x0 [expr {$start + $MARGIN + $lcount * $SPINE_PITCH - ($SPINE_PITCH - $SPINE) + $SPINE_GAP}]
    set rx [expr {$x0 + [dict get $layout width] + $SPINE_GAP}]
    set columns {}
    dict for {net k} $lcol {
        dict set columns $net [expr {$start + $MARGIN + ($lcount - 1 - $k) * $SPINE_PITCH + $SPINE / 2}]
    }
    dict for {net k} $rcol {
        dict set columns $net [expr {$rx + $k * $SPINE_PITCH + $SPINE / 2}]
    }
    set end [expr {$rx + $rcount * $SPINE_PITCH - ($SPINE_PITCH - $SPINE)}]
    return [dict create points $points columns $columns x0 $x0 end $end \
                extents [list [dict merge $llo $rlo] [dict merge $lhi $rhi]] count "$lcount + $rcount"]
}

# candidate rows of every slice, one for each distinct packing
array set candidates {}
foreach {bit groups} $slices {
    set candidates($bit) {}
    for {set width 1300} {$width >= 500} {incr width -20} {
        set layout [plan_slice $bit $groups $width]
        set known 0
        foreach {w other} $candidates($bit) {
            if {[dict get $other width] == [dict get $layout width] && [dict get $other rows] eq [dict get $layout rows]} {
                set known 1
            }
        }
        if {!$known} {
            lappend candidates($bit) $width $layout
        }
    }
}

# Candidates whose spine fits their slice are judged against one vertical
# plan, and the one set is kept that gives the lowest sum of region heights.
# A pick whose spine no longer fits under its own plan is banned and the
# choice repeated.
proc slice_fits {bit layout v index} {
    global SLICE MARGIN
    set plan [plan_spine $bit $layout $v [expr {$index * $SLICE}]]
    return [expr {[dict get $plan end] <= ($index + 1) * $SLICE - $MARGIN}]
}

proc choose {slices candidates_list v banned} {
    array set candidates $candidates_list
    set options {}
    set index 0
    foreach {bit groups} $slices {
        set list {}
        foreach {width layout} $candidates($bit) {
            if {[lsearch $banned "$bit $width"] >= 0} continue
            if {![slice_fits $bit $layout $v $index]} continue
            set tops {}
            foreach group {n p} {
                lappend tops [expr {[llength [dict get $layout rows $group]] > 0 ? [dict get $layout $group top] : 0}]
            }
            lappend tops 0
            lappend list [list $width $tops $layout]
        }
        dict set options $bit $list
        incr index
    }
    set ns {}
    set ps {}
    dict for {bit list} $options {
        foreach item $list {
            lappend ns [lindex $item 1 0]
            lappend ps [lindex $item 1 1]
        }
    }
    set best ""
    foreach n [lsort -integer -unique $ns] {
        foreach p [lsort -integer -unique $ps] {
            set pick {}
            set rmax 0
            set ok 1
            dict for {bit list} $options {
                set found ""
                foreach item $list {
                    lassign [lindex $item 1] tn tp tr
                    if {$tn <= $n && $tp <= $p && ($found eq "" || $tr < [lindex $found 1 2])} {
                        set found $item
                    }
                }
                if {$found eq ""} {
                    set ok 0
                    break
                }
                set rmax [expr {max($rmax, [lindex $found 1 2])}]
                lappend pick $bit $found
            }
            if {!$ok} continue
            set total [expr {$n + $p + $rmax}]
            if {$best eq "" || $total < [lindex $best 0]} {
                set best [list $total $pick]
            }
        }
    }
    return [lindex $best 1]
}

set v [plan_rows [concat {*}[lmap {bit groups} $slices {list $bit [lindex $candidates($bit) end]}]]]

set banned {}
for {set pass 0} {$pass < 10} {incr pass} {
    set pick [choose $slices [array get candidates] $v $banned]
    set choice {}
    foreach {bit item} $pick {
        lappend choice $bit [lindex $item 2]
    }
    set v [plan_rows $choice]
    set index 0
    set bad 0
    foreach {bit item} $pick {
        if {![slice_fits $bit [lindex $item 2] $v $index]} {
            lappend banned "$bit [lindex $item 0]"
            set bad 1
        }
        incr index
    }
    if {!$bad} break
}
set layouts $choice
set v [plan_rows $layouts]
dict with v {}

set index 0
foreach {bit layout} $layouts {
    set start [expr {$index * $SLICE}]
    set plan [plan_spine $bit $layout $v $start]
    set x0 [dict get $plan x0]
    foreach group {n p} base [list $nbase $pbase] {
        set rows [dict get $layout rows $group]
        if {[llength $rows] > 0} {
            draw_region $rows [dict get $layout $group] $x0 $base [dict get $layout side] [dict get $plan columns]
        }
    }
    draw_spine [dict get $plan points] [dict get $plan columns] [dict get $plan extents]
    set info {}
    foreach group {n p} {
        lappend info [llength [dict get $layout rows $group]]
    }
    puts "slice $bit rows $info spine [dict get $plan count] ends [expr {[dict get $plan end] / 200.0}] of [expr {(($index + 1) * $SLICE - $MARGIN) / 200.0}]"
    set columns [dict get $plan columns]
    pin $bit metal2 [dict get $columns $bit] [expr {$height - 20}]
    foreach net [lrange [pinned_nets $bit] 1 end] {
        pin $net metal2 [dict get $columns $net] 20
    }
    incr index
}

# tap rails and n-well
tap_rail p $vss_rail 60 [expr {$WIDTH - 60}]
tap_rail n $vdda_rail 60 [expr {$WIDTH - 60}]
paint_rect nwell 0 $well_low $WIDTH [expr {$vdda_rail + 53}]

foreach strap $straps {
    lassign $strap net y w
    paint_rect metal3 0 [expr {$y - $w / 2}] $WIDTH [expr {$y + $w / 2}]
}
foreach net {vin vss vdda} {
    set y [lindex [lsearch -inline -index 0 $straps $net] 1]
    pin $net metal3 40 $y
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts "size [expr {$WIDTH / 200.0}] um x [expr {$height / 200.0}] um"
save $top_cell
gds write ../$top_cell.gds
quit -noprompt
