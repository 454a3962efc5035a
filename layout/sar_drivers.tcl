# ------------------------------------------------------------------------------
# sar_drivers.tcl    split-gate bottom-plate drivers, one slice a bit
# ------------------------------------------------------------------------------

# Hand-drawn gates in standard-cell style, three rows a slice. Row A holds the
# data inverter, the pg NAND3 and the ngb gate (the enable NOR3 and the bt NOR2
# in the bt slice) between the vss rail at the bottom and the vdda rail. Row B,
# mirrored above that rail, holds the ng and ngs inverters. Row C holds the
# output devices, the plate-low sense and the hold devices between the middle
# vss rail and the vref rail at the top, with the plate contacts of pull-up and
# hold fingers joined on li1 across the row. act and park run through every
# slice on met1 in row A. Nets between rows rise on met2.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# via2 (met2 to met3) onto a strap
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap rail along the row. The tap diffusion stops 0.12 um past its last
# contact, and the met1 rail runs the whole width.
proc tap_rail {kind y x1 x2} {
    rect ${kind}diff [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    rect locali [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    rect ${kind}diffcont [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Levels of a row in um from its NMOS-side rail: diffusion edges, the gate
# contact levels GN and GP, and the met1 tracks. TN and TP pass over the
# contacts, U1 over the upper half of a wide PMOS strip, L1 and L2 between
# the vss rail and the NMOS. A split gate has its NMOS half contacted at GN
# and its PMOS half at GP, so these are 0.54 um apart where there are split
# gates.
set row_levels(A) {
    L2 0.52  L1 0.92  nbottom 1.08  ntop 1.50  TN 1.29  GN 1.78  GP 2.18
    pbottom 2.50  TP 2.71  U1 3.11  rail 3.78
}
set row_levels(B) {
    nbottom 0.46  ntop 0.88  TN 0.67  GN 1.16  GP 1.56
    pbottom 1.88  TP 2.09  rail 2.74
}
set row_levels(C) {
    nbottom 0.46  ntop 0.88  TN 0.67  GN 1.16  GP 1.70
    pbottom 2.02  TP 2.23  rail 2.88
}

set pitch 0.34

array set device_type {
    n    nmos
    hvt  pmoshvt
    lvt  pmoslvt
    svt  pmos
}

# Slots of a row, left to right: {C pnet nnet} is a contact column, with -
# for diffusion shared by a series pair and . for no diffusion, B a break,
# and {G pnet nnet lp ln wp level ptype} a gate column, . where one type has
# no device, and an optional space after it. A gate whose two nets differ
# is split. Slots are 0.34 um apart, and 0.64 um on either side of a gate
# of L 1.
proc slot_positions {slots x0} {
    global pitch
    set xs {}
    set x $x0
    set previous ""
    foreach slot $slots {
        if {$previous ne ""} {
            set long 0
            foreach s [list $previous $slot] {
                if {[lindex $s 0] eq "G" && max([lindex $s 3], [lindex $s 4]) > 0.5} {
                    set long 1
                }
            }
            set x [expr {$x + ($long ? 0.64 : $pitch)}]
            if {[lindex $previous 0] eq "G" && [llength $previous] > 8} {
                set x [expr {$x + [lindex $previous 8]}]
            }
        }
        lappend xs $x
        set previous $slot
    }
    return $xs
}

# Draw one row. y0 is its NMOS-side rail, direction +1 with the PMOS above
# and -1 mirrored. routes: {net track terminals vias}; a terminal is pK or
# nK for the contact of slot K, gK for its gate contact, gpK and gnK for
# the halves of a split gate; vias are x positions of via1 onto met2.
# Returns the y of each track.
proc draw_row {name slots x0 y0 direction prail routes} {
    global row_levels device_type
    array set level $row_levels($name)
    set xs [slot_positions $slots $x0]
    set count [llength $slots]
    proc_y_setup $y0 $direction
    set nb $level(nbottom)
    set nt $level(ntop)
    set pb $level(pbottom)

    # PMOS width at each contact, from its gates
    for {set k 0} {$k < $count} {incr k} {
        set pwidth($k) 0.42
    }
    for {set k 0} {$k < $count} {incr k} {
        set slot [lindex $slots $k]
        if {[lindex $slot 0] eq "G" && [lindex $slot 1] ne "."} {
            set wp [lindex $slot 5]
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                set pwidth($j) [expr {max($pwidth($j), $wp)}]
            }
        }
    }

    # diffusion strips between breaks, each side on its own
    foreach side {p n} column {1 2} {
        set first -1
        for {set k 0} {$k <= $count} {incr k} {
            set present 0
            if {$k < $count} {
                set slot [lindex $slots $k]
                set present [expr {[lindex $slot 0] ne "B" && [lindex $slot $column] ne "."}]
            }
            if {$present && $first < 0} {
                set first $k
            } elseif {!$present && $first >= 0} {
                set last [expr {$k - 1}]
                set xa [expr {[lindex $xs $first] - 0.125}]
                set xb [expr {[lindex $xs $last] + 0.125}]
                if {$side eq "n"} {
                    ry_rect ndiff $xa $nb $xb $nt
                } else {
                    ry_rect pdiff $xa $pb $xb [expr {$pb + 0.42}]
                }
                set first -1
            }
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set slot [lindex $slots $k]
        if {[lindex $slot 0] eq "G" && [lindex $slot 1] ne "." && [lindex $slot 5] > 0.42} {
            ry_rect pdiff [expr {[lindex $xs [expr {$k - 1}]] - 0.125}] $pb \
                [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$pb + [lindex $slot 5]}]
        }
    }

    # contacts, joins and rail drops
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $slots $k] kind pnet nnet
        if {$kind ne "C"} continue
        set x [lindex $xs $k]
        set pt [expr {$pb + $pwidth($k)}]
        if {$pnet ni {- .}} {
            ry_rect pdiffc [expr {$x - 0.085}] [expr {$pb + 0.06}] [expr {$x + 0.085}] [expr {$pt - 0.06}]
            ry_li $x [expr {$pb - 0.02}] [expr {$pt + 0.02}]
            if {$pnet eq $prail} {
                ry_li $x $pb $level(rail)
            }
        }
        if {$nnet ni {- .}} {
            ry_rect ndiffc [expr {$x - 0.085}] [expr {$nb + 0.06}] [expr {$x + 0.085}] [expr {$nt - 0.06}]
            ry_li $x [expr {$nb - 0.02}] [expr {$nt + 0.02}]
            if {$nnet eq "vss"} {
                ry_li $x $nt 0
            }
        }
        if {$pnet eq $nnet && $pnet ni {- .}} {
            ry_li $x $nt $pb
        }
    }

    # gates
    array set contact {}
    for {set k 0} {$k < $count} {incr k} {
        set slot [lindex $slots $k]
        if {[lindex $slot 0] ne "G"} continue
        lassign $slot kind pnet nnet lp ln wp lev ptype
        set x [lindex $xs $k]
        set pt [expr {$pb + $wp}]
        if {$pnet eq $nnet} {
            set yc $level($lev)
            ry_rect poly [expr {$x - $ln / 2.0}] [expr {$nb - 0.13}] [expr {$x + $ln / 2.0}] $yc
            ry_rect poly [expr {$x - $lp / 2.0}] $yc [expr {$x + $lp / 2.0}] [expr {$pt + 0.13}]
            ry_gate $x $yc
            set contact(g$k) $yc
        } else {
            if {$nnet ne "."} {
                set yc [expr {$pnet eq "." ? $level($lev) : $level(GN)}]
                ry_rect poly [expr {$x - $ln / 2.0}] [expr {$nb - 0.13}] [expr {$x + $ln / 2.0}] $yc
                ry_gate $x $yc
                set contact(gn$k) $yc
                set contact(g$k) $yc
            }
            if {$pnet ne "."} {
                set yc [expr {$nnet eq "." ? $level($lev) : $level(GP)}]
                ry_rect poly [expr {$x - $lp / 2.0}] $yc [expr {$x + $lp / 2.0}] [expr {$pt + 0.13}]
                ry_gate $x $yc
                set contact(gp$k) $yc
                set contact(g$k) $yc
            }
        }
        if {$nnet ne "."} {
            ry_rect nmos [expr {$x - $ln / 2.0}] $nb [expr {$x + $ln / 2.0}] $nt
        }
        if {$pnet ne "."} {
            ry_rect $device_type($ptype) [expr {$x - $lp / 2.0}] $pb [expr {$x + $lp / 2.0}] $pt
        }
    }

    # tracks, each dropped to its terminals on li1
    set track_y {}
    foreach {net track terminals vias} $routes {
        set y $level($track)
        set txs $vias
        foreach terminal $terminals {
            regexp {^([a-z]+)(\d+)$} $terminal -> where k
            set x [lindex $xs $k]
            lappend txs $x
            switch $where {
                p       { set from $level(TP) }
                n       { set from $level(TN) }
                default { set from $contact($where$k) }
            }
            ry_li $x [expr {$from - 0.085}] [expr {$y + 0.085}]
            ry_li $x [expr {$from + 0.085}] [expr {$y - 0.085}]
            ry_mcon $x $y
        }
        foreach x $vias {
            via1 $x [ry $y]
        }
        set x1 [tcl::mathfunc::min {*}$txs]
        set x2 [tcl::mathfunc::max {*}$txs]
        if {$x2 > $x1} {
            ry_rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
        }

        # pads closer than the met1 spacing are joined, to leave no notch
        set sorted [lsort -real $txs]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            if {$b - $a > 0.001 && $b - $a < 0.6} {
                ry_rect metal1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
            }
        }
        dict set track_y $net [ry $y]
    }
    return [list $xs $track_y]
}

# local row coordinates to the block
proc proc_y_setup {y0 direction} {
    global row_y0 row_direction
    set row_y0 $y0
    set row_direction $direction
}

proc ry {y} {
    global row_y0 row_direction
    return [expr {$row_y0 + $row_direction * $y}]
}

proc ry_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 [ry $y1] $x2 [ry $y2]
}

proc ry_li {x y1 y2} {
    li_column $x [ry $y1] [ry $y2]
}

proc ry_gate {x y} {
    gate_contact $x [ry $y]
}

proc ry_mcon {x y} {
    mcon $x [ry $y]
}

# met2 from one via1 to another
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

set slice   9.3
set width   [expr {9 * $slice}]
set rail0   0.24
set rail1   [expr {$rail0 + 3.78}]
set rail2   [expr {$rail1 + 2.74}]
set rail3   [expr {$rail2 + 2.88}]
set height  [expr {$rail3 + 0.80}]

# slice-relative x of the plate riser, the row starts and the shared risers
set x_plate  0.23
set x_row_a  1.20
set x_row_c  0.315
set x_pg     0.655
set x_d      2.56
set x_ngs    2.90
set x_ngb    4.60
set x_vdda   7.90
set x_vss    8.65
set x_vref   {0.75 8.65}

# met3 straps {net y {width at bt, width at b7}}
# The b7 driver peaks at 0.23 mA (ff_hot), which met3 carries in well under
# 1 um, so the vss and vref straps are sized for resistance instead.
# Stepping from 1 um at bt to 2 um at b7 keeps the whole run near 2.5 Ohm,
# small beside the bit-7 pull-up's 2.6 kOhm.
set straps [list \
    [list vss  $rail2                    {1.0 2.0}] \
    [list park 2.50                      {0.4 0.4}] \
    [list vdda $rail1                    {1.0 1.0}] \
    [list vref [expr {$rail3 - 0.20}]    {1.0 2.0}]]

cellname create sar_drivers
load sar_drivers
drc off

# ------------------------------------------------------------------------------
# Bit slice
# ------------------------------------------------------------------------------

set H hvt
set L lvt
set S svt

# Row A: pg = NAND3(act, d, ngs) beside the data inverter, then the ngb
# gate, whose 1.68 um park PMOS is folded into two fingers of 0.84 um.
set bit_row_a [list \
    {C pg   pg} \
    [list G act  act  0.15 0.15 0.42 GN $H] \
    {C vdda -} \
    [list G d    d    0.35 0.15 0.84 GN $H] \
    {C pg   -} \
    [list G ngs  ngs  0.15 0.15 0.42 GP $H] \
    {C vdda vss} \
    [list G d    d    0.35 0.15 0.42 GN $H] \
    {C db   db} \
    {B .    .} \
    {C ngb  ngb} \
    [list G pg   pg   0.15 0.15 0.42 GN $H] \
    {C vdda nb1} \
    [list G park park 0.35 0.15 0.84 GN $H] \
    {C nb3  vss} \
    [list G db   db   0.15 0.15 0.42 GP $H] \
    {C ngb  nb2} \
    [list G act  act  0.15 0.15 0.84 GN $H] \
    {C nb3  nb1} \
    [list G park .    0.35 0.15 0.84 GN $H] \
    {C vdda .}]

# Row B: the weak pull-down beside the plate riser, then the ngs and ng
# inverters
set bit_row_b [list \
    {C .    b} \
    [list G .    ng   0.15 1    0.42 GP $H] \
    {C .    vss} \
    {B .    .} \
    {B .    .} \
    {B .    .} \
    {C ngs  ngs} \
    [list G ng   ng   0.15 0.15 0.42 GP $H] \
    {C vdda vss} \
    [list G ngb  ngb  0.15 0.15 0.42 GN $H] \
    {C ng   ng}]

# Row C: pull-up and hold fingers from the plate riser, then the plate-low
# sense. The fingers end on a supply contact, which the sense shares. The
# standard-Vt sense PMOS keeps 0.415 um from the LVTN layer of its LVT
# neighbour.
proc bit_row_c {fingers} {
    global L S
    set slots {}
    set plate [expr {$fingers % 2 == 1}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$plate} {
            lappend slots {C b b}
        } else {
            lappend slots {C vref vss}
        }
        set plate [expr {!$plate}]
        if {$k < $fingers} {
            lappend slots [list G pg sg 0.35 0.15 0.42 GP $L]
        }
    }
    lappend slots \
        [list G ngb ngb 0.35 0.15 0.42 GP $L 0.29] \
        {C -   sg} \
        [list G b   b   1    0.15 0.42 GP $S] \
        {C sg  vss}
    return $slots
}

proc draw_bit {bit fingers start} {
    global bit_row_a bit_row_b rail0 rail1 rail2 rail3 height
    global x_plate x_row_a x_row_c x_pg x_d x_ngs x_ngb

    set slots_c [bit_row_c $fingers]
    set last [expr {2 * $fingers}]
    set plates {}
    set pgs {}
    set sgs {}
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $slots_c $k] kind pnet
        if {$kind eq "C" && $pnet eq "b"} {
            lappend plates p$k
        } elseif {$kind eq "G"} {
            lappend pgs gp$k
            lappend sgs gn$k
        }
    }
    set xp [expr {$start + $x_pg}]
    set xb [expr {$start + $x_plate}]
    set xn [expr {$start + $x_ngb}]
    lassign [draw_row C $slots_c [expr {$start + $x_row_c}] $rail2 1 vref [list \
        pg  GP $pgs                                              [list $xp] \
        sg  GN [concat $sgs n[expr {$last + 2}] p[expr {$last + 4}]] {} \
        b   TP [concat $plates g[expr {$last + 3}]]               [list $xb] \
        ngb TN [list g[expr {$last + 1}]]                        [list $xn]]] xs ty_c

    set xa [expr {$start + $x_row_a}]
    set xd [expr {$start + $x_d}]
    set xs_ngs [expr {$start + $x_ngs}]
    lassign [draw_row A $bit_row_a $xa $rail0 1 vdda [list \
        act L1 {g1 g17}          {} \
        park L2 {g13 g19}        {} \
        pg  TP {p0 p4 g11}       [list $xp] \
        d   GN {g3 g7}           [list $xd] \
        ngs GP {g5}              [list $xs_ngs] \
        db  GP {n8 g15}          {} \
        ngb U1 {p10 p16}         [list $xn] \
        nb1 TN {n12 n18}         {} \
        nb3 TP {p14 p18}         {}]] xs ty_a

    # row B's ngb gate sits on the ngb riser
    set xb0 [expr {$xn - [lindex [slot_positions $bit_row_b 0] 9]}]
    lassign [draw_row B $bit_row_b $xb0 $rail2 -1 vdda [list \
        b   TN {n0}              [list $xb] \
        ngs TN {n6}              [list $xs_ngs] \
        ng  GP {g1 g7 n10}       {} \
        ngb GN {g9}              [list $xn]]] xs ty_b

    riser $xb 0 $height
    riser $xp [dict get $ty_a pg] [dict get $ty_c pg]
    riser $xd 0 [dict get $ty_a d]
    riser $xs_ngs [dict get $ty_a ngs] [dict get $ty_b ngs]
    riser $xn [dict get $ty_a ngb] [dict get $ty_c ngb]
    return [list $xb $xd]
}

# ------------------------------------------------------------------------------
# bt slice
# ------------------------------------------------------------------------------

# act = NOR3(smp, park, enb) and ntb = NOR2(park, act). The 1.26 um park
# PMOS of the NOR2 is folded into three fingers of 0.42 um.
set bt_row_a [list \
    {C vdda vss} \
    [list G smp  smp  0.35 0.15 0.42 GN $H] \
    {C -    act} \
    [list G park park 0.35 0.15 0.42 GN $H] \
    {C -    vss} \
    [list G enb  enb  0.15 0.15 0.42 GP $H] \
    {C act  act} \
    {B .    .} \
    {C ntb  ntb} \
    [list G act  act  0.15 0.15 0.42 GN $H] \
    {C nt1  vss} \
    [list G park park 0.35 0.15 0.42 GN $H] \
    {C vdda ntb} \
    [list G park .    0.35 0.15 0.42 GN $H] \
    {C nt1  .} \
    [list G park .    0.35 0.15 0.42 GN $H] \
    {C vdda .}]

set bt_row_b [list \
    {C enb  enb} \
    [list G en   en   0.35 0.15 0.42 GN $H] \
    {C vdda vss} \
    [list G ntb  ntb  0.15 0.15 0.42 GN $H] \
    {C ngt  ngt}]

set bt_row_c [list \
    {C .    bt} \
    [list G .    ngt  0.15 0.15 0.42 GN $H] \
    {C .    vss}]

proc draw_bt {} {
    global bt_row_a bt_row_b bt_row_c rail0 rail1 rail2 height straps
    global x_plate x_row_a x_vdda

    set x_smp  1.54
    set x_enb  2.90
    set x_en   3.58
    set x_ntb  4.94
    set x_ngt  0.98
    set x_park $x_vdda

    lassign [draw_row A $bt_row_a $x_row_a $rail0 1 vdda [list \
        act  L1 {n2 n6 g9}       {} \
        park L2 {g3 g11 g13 g15} [list $x_park] \
        smp  GN {g1}             [list $x_smp] \
        enb  GP {g5}             [list $x_enb] \
        ntb  TN {n8 n12}         [list $x_ntb] \
        nt1  TP {p10 p14}        {}]] xs ty_a

    lassign [draw_row B $bt_row_b [expr {$x_enb + 0.34}] $rail2 -1 vdda [list \
        enb TN {n0}              [list $x_enb] \
        en  GN {g1}              [list $x_en] \
        ntb GN {g3}              [list $x_ntb] \
        ngt GP {n4}              [list $x_ngt]]] xs ty_b

    lassign [draw_row C $bt_row_c 0.64 $rail2 1 vref [list \
        bt  TN {n0}              [list $x_plate] \
        ngt GN {g1}              [list $x_ngt]]] xs ty_c

    riser $x_plate 0 $height
    riser $x_smp 0 [dict get $ty_a smp]
    riser $x_en 0 [dict get $ty_b en]
    riser $x_enb [dict get $ty_a enb] [dict get $ty_b enb]
    riser $x_ntb [dict get $ty_a ntb] [dict get $ty_b ntb]
    riser $x_ngt [dict get $ty_b ngt] [dict get $ty_c ngt]

    # park strap, joined once to the park track
    set y_park [lindex [lsearch -inline -index 0 $straps park] 1]
    riser $x_park [dict get $ty_a park] $y_park
    via1 $x_park $y_park
    via2 $x_park $y_park
    return [list $x_smp $x_en]
}

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------

lassign [draw_bt] x_smp x_en
set pins [list bt $x_plate {} {} smp $x_smp en $x_en]
foreach {k fingers} {0 1 1 1 2 1 3 1 4 1 5 2 6 4 7 8} {
    set start [expr {($k + 1) * $slice}]
    lassign [draw_bit b$k $fingers $start] xb xd
    lappend pins b$k $xb d$k $xd
}

# act and park run the whole row on their row A tracks
foreach y [list [expr {$rail0 + 0.92}] [expr {$rail0 + 0.52}]] {
    rect metal1 0.1 [expr {$y - 0.07}] [expr {$width - 0.1}] [expr {$y + 0.07}]
}

# supply risers and strap vias in every slice
for {set index 0} {$index < 9} {incr index} {
    set start [expr {$index * $slice}]
    set x [expr {$start + $x_vss}]
    via1 $x $rail0
    via1 $x $rail2
    via2 $x $rail2
    riser $x $rail0 $rail2
    set x [expr {$start + $x_vdda}]
    via1 $x $rail1
    via2 $x $rail1
    foreach offset $x_vref {
        via1 [expr {$start + $offset}] $rail3
        via2 [expr {$start + $offset}] $rail3
    }
}

# ------------------------------------------------------------------------------
# Wells, taps and straps
# ------------------------------------------------------------------------------

tap_rail psub $rail0 0 $width
tap_rail psub $rail2 0 $width
tap_rail nsub $rail1 0 $width
tap_rail nsub $rail3 0 $width
rect nwell 0 [expr {$rail0 + 2.50 - 0.18}] $width [expr {$rail2 - 1.88 + 0.18}]
rect nwell 0 [expr {$rail2 + 2.02 - 0.18}] $width [expr {$rail3 + 0.35}]

# Straps step wider towards b7, whose driver draws the largest current.
foreach strap $straps {
    lassign $strap net y widths
    lassign $widths w0 w1
    for {set k 0} {$k < 9} {incr k} {
        set w [expr {$w0 + ($w1 - $w0) * $k / 8.0}]
        set x1 [expr {$k * $slice}]
        set x2 [expr {$k == 8 ? $width : ($k + 1) * $slice + 0.2}]
        rect metal3 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net center $layer
    port make
}

foreach {net x} $pins {
    if {$x eq ""} continue
    pin $net metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.14
    if {[string match b* $net]} {
        pin $net metal2 [expr {$x - 0.07}] [expr {$height - 0.14}] [expr {$x + 0.07}] $height
    }
}
foreach strap $straps {
    lassign $strap net y
    pin $net metal3 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "size [format %.2f $width] um x [format %.2f $height] um"
foreach {net x} $pins {
    if {$x ne ""} {
        puts "pin $net [format %.3f $x]"
    }
}
save sar_drivers
gds write ../sar_drivers.gds
quit -noprompt
