# ------------------------------------------------------------------------------
# sar_comparator.tcl    StrongARM comparator drawn from kit devices
# ------------------------------------------------------------------------------

# The halves of the circuit are mirrored about x = 0, the n side (inp, dn, outn,
# on_b) on the left. The SR latch gate on each half is the one that on_b or op_b
# drives there, so cmpb and qb sit on the left and cmp on the right. Every
# device row has its gate tracks on met2 above it and its source and drain
# tracks on met2 below it, reached by met1 stubs. Nets that leave a channel run
# on met3 verticals placed in mirrored pairs.
#
# Each channel is planned once for both halves, and every track of the right
# half is the mirror of one on the left with the net exchanged for its twin.
# Where a quad needs a net on the far side, the two twins cross the axis in one
# twist, in which one twin bridges the other on met3. Which twin bridges is
# chosen twist by twist, so that each pair's twists balance.

cellname create sar_comparator
load sar_comparator
drc off

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# Pads stay within the 0.3 um track height, so no notch forms between vias
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    pad via1 $x $y 0.13
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    pad metal3 $x $y 0.2
    pad via2   $x $y 0.14
}

proc via3_at {x y} {
    pad metal3 $x $y 0.2
    pad metal4 $x $y 0.2
    pad via3   $x $y 0.14
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------

# Places one kit device with its diffusion bottom at yb and its gate contact on
# top, and records its stripes and gate pad. The generator shifts the diffusion
# down by 0.155 um (nfet) or 0.18 um (pfet) to make room for the one contact.
proc device {name model w l x yb} {
    global term
    set g [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    load sar_comparator
    if {[string match *pfet* $model]} {
        set shift 0.18
        set above 0.205
    } else {
        set shift 0.155
        set above 0.16
    }
    set origin [grid [expr {$yb + $w / 2.0 + $shift}]]
    box [grid $x]um ${origin}um [grid $x]um ${origin}um
    getcell $g child 0 0
    identify $name
    set stripe [expr {$l / 2.0 + 0.145}]
    set term($name,left)  [expr {$x - $stripe}]
    set term($name,right) [expr {$x + $stripe}]
    set term($name,gate)  $x
    set term($name,bottom) $yb
    set term($name,padlow) [expr {$yb + $w + $above}]
    set term($name,padtop) [expr {$yb + $w + $above + 0.23}]
}

# ------------------------------------------------------------------------------
# Rows, top to bottom
# ------------------------------------------------------------------------------

# Each device is {name model w l x left gate right}, with the nets on its left
# and right stripes. The pair sits at the lower edge, where the top plate and
# vcm come in, so that inp runs beside no switching net.
set lvt  sky130_fd_pr__pfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

set rows {}

# reset switches, output inverters and NAND latch pull-downs
lappend rows [list n [list \
    [list xmb3 $nfet 0.42 0.15 -6.0  cmpb cmp  qb] \
    [list xmb4 $nfet 0.42 0.15 -4.665 qb  on_b vss] \
    [list xmn1 $nfet 0.42 0.15 -3.33 on_b outn vss] \
    [list xmr3 $nfet 0.42 0.15 -2.0  outn clkc vss] \
    [list xmr1 $nfet 0.42 0.15 -0.665 dn  clkc vss] \
    [list xmr2 $nfet 0.42 0.15  0.665 vss clkc dp] \
    [list xmr4 $nfet 0.42 0.15  2.0  vss  clkc outp] \
    [list xmn2 $nfet 0.42 0.15  3.33 vss  outp op_b] \
    [list xmq4 $nfet 0.42 0.15  4.665 vss op_b qa] \
    [list xmq3 $nfet 0.42 0.15  6.0  qa   cmpb cmp]]]

# latch pull-downs, common-centroid quad
lappend rows [list n [list \
    [list xdn1 $nfet 0.5 0.5 -2.96 vss  vss  vss] \
    [list xm5a $nfet 0.5 0.5 -0.88 outn outp vss] \
    [list xm6a $nfet 0.5 0.5  0.88 vss  outn outp] \
    [list xdn2 $nfet 0.5 0.5  2.96 vss  vss  vss]]]
lappend rows [list n [list \
    [list xdn3 $nfet 0.5 0.5 -2.96 vss  vss  vss] \
    [list xm6b $nfet 0.5 0.5 -0.88 outp outn vss] \
    [list xm5b $nfet 0.5 0.5  0.88 vss  outp outn] \
    [list xdn4 $nfet 0.5 0.5  2.96 vss  vss  vss]]]

# latch pull-ups, common-centroid quad
lappend rows [list p [list \
    [list xdp5 $pfet 0.5 1 -3.42 vddc vddc vddc] \
    [list xm3a $pfet 0.5 1 -1.14 dn   outp outn] \
    [list xm4a $pfet 0.5 1  1.14 outp outn dp] \
    [list xdp6 $pfet 0.5 1  3.42 vddc vddc vddc]]]
lappend rows [list p [list \
    [list xdp7 $pfet 0.5 1 -3.42 vddc vddc vddc] \
    [list xm4b $pfet 0.5 1 -1.14 dp   outn outp] \
    [list xm3b $pfet 0.5 1  1.14 outn outp dn] \
    [list xdp8 $pfet 0.5 1  3.42 vddc vddc vddc]]]

# inverter and NAND latch pull-ups beside the header, whose one-sided tsw drain
# faces a vddc source on each side
lappend rows [list p [list \
    [list xmb2 $pfet 0.42 0.15 -4.4 vddc cmp  cmpb] \
    [list xmb1 $pfet 0.42 0.15 -3.0 cmpb on_b vddc] \
    [list xmp1 $pfet 0.42 0.15 -1.6 on_b outn vddc] \
    [list xmt  $pfet 0.42 0.35  0.0 vddc clkc tsw] \
    [list xmp2 $pfet 0.42 0.15  1.6 vddc outp op_b] \
    [list xmq1 $pfet 0.42 0.15  3.0 vddc op_b cmp] \
    [list xmq2 $pfet 0.42 0.15  4.4 cmp  cmpb vddc]]]

# tail source
lappend rows [list p [list \
    [list xml  $pfet 0.42 4 0.0 tsw vss tail]]]

# input pair, common-centroid quad
lappend rows [list p [list \
    [list xdp1 $lvt 1.5 1 -3.42 vddc vddc vddc] \
    [list xm1a $lvt 1.5 1 -1.14 dn   inp  tail] \
    [list xm2a $lvt 1.5 1  1.14 tail inn  dp] \
    [list xdp2 $lvt 1.5 1  3.42 vddc vddc vddc]]]
lappend rows [list p [list \
    [list xdp3 $lvt 1.5 1 -3.42 vddc vddc vddc] \
    [list xm2b $lvt 1.5 1 -1.14 dp   inn  tail] \
    [list xm1b $lvt 1.5 1  1.14 tail inp  dn] \
    [list xdp4 $lvt 1.5 1  3.42 vddc vddc vddc]]]

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Met3 verticals of the nets that leave their channel. cmpb and inp share a
# column, cmpb above the tail row and inp below it, and cmp and inn the mirror
# one. The vddc verticals at 7.2 um shield cmp and cmpb from outp and outn.
array set vertical {
    dn   {-5.6}   dp   {5.6}
    outn {-6.4}   outp {6.4}
    on_b {-4.0}   op_b {4.0}
    cmpb {-8.0}   cmp  {8.0}
    inp  {-8.0}   inn  {8.0}
    clkc {-8.8 8.8}
    vddc {-9.6 -7.2 7.2 9.6}
    tsw  {-1.0 1.0}
}

# Mirror pairs, each named by its left net
array set twin {
    dn dp  dp dn  outn outp  outp outn  on_b op_b  op_b on_b
    cmpb cmp  cmp cmpb  qb qa  qa qb  inp inn  inn inp
}
set left_nets {dn outn on_b cmpb qb inp}

# Half width of a met3 bridge. Wider bridges unbalanced the twins' coupling to
# vddc in the extraction.
set bridge 0.6

# Half length of the met1 dive that takes inp and inn under a vddc patch where
# they cross the dn and dp verticals. A bare crossing put about 65 aF from inp
# onto dn, which kicks the floating top plate.
set dive 1.2

# The twin that bridges at each twist, top to bottom. The order was chosen from
# the extraction, so that the twists' own imbalances cancel within each pair.
set bridging {cmp outp outn outn outp dp cmpb inn dp}

# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

set pitch    0.6
set ring     0.41
set ntap_in  10.4
set ptap_in  11.7
set ntap_x   [expr {$ntap_in + $ring / 2.0}]
set ptap_x   [expr {$ptap_in + $ring / 2.0}]

# Supply tracks end on the ring of their own tap
array set supply [list vddc $ntap_x vss $ptap_x]

# ------------------------------------------------------------------------------
# Channel planning
# ------------------------------------------------------------------------------

proc left_name {net} {
    global twin left_nets
    if {[lsearch -exact $left_nets $net] >= 0} {
        return $net
    }
    return $twin($net)
}

# A terminal is foreign when its net lives on the other half
proc foreign {net x} {
    set base [left_name $net]
    if {$x < 0} {
        return [expr {$net ne $base}]
    }
    return [expr {$net eq $base}]
}

proc side {x} {
    return [expr {$x < 0 ? -1 : 1}]
}

# Orders a channel's tracks from the row outwards: supplies, other nets that
# span the axis, twisted pairs (foreign slot, home slot, free slot) innermost
# stubs first, then pairs that stay on their own halves (one shared slot). The
# free slot keeps a bridge clear of the met3 of the next twist or channel.
# With shield set, the supplies go outermost instead.
proc plan {terms {shield 0}} {
    global twin bridging
    set supplies {}
    set spanning {}
    set plain {}
    array set inner {}
    foreach term $terms {
        lassign $term net x
        if {$net eq "vss" || $net eq "vddc"} {
            if {[lsearch -exact $supplies $net] < 0} { lappend supplies $net }
        } elseif {![info exists twin($net)]} {
            if {[lsearch -exact $spanning $net] < 0} { lappend spanning $net }
        } else {
            set base [left_name $net]
            if {[lsearch -exact $plain $base] < 0} { lappend plain $base }
            if {[foreign $net $x]} {
                set distance [expr {abs($x)}]
                if {![info exists inner($base)] || $distance < $inner($base)} {
                    set inner($base) $distance
                }
            }
        }
    }
    set twists {}
    foreach base [array names inner] {
        lappend twists [list $base $inner($base)]
    }
    set twists [lsort -real -index 1 $twists]

    set order [dict create]
    set index 0
    set first [expr {$shield ? $spanning : [concat $supplies $spanning]}]
    foreach name $first {
        dict set order $name $index
        incr index
    }
    set crossings {}
    foreach entry $twists {
        set base [lindex $entry 0]
        dict set order $base/foreign $index
        dict set order $base/home [expr {$index + 1}]
        incr index 3
        set bridging [lassign $bridging over]
        if {[left_name $over] ne $base} {
            error "twist of $base met where $over should bridge"
        }
        lappend crossings [list $base $over]
    }
    foreach base $plain {
        if {![info exists inner($base)]} {
            dict set order $base $index
            incr index
        }
    }
    if {$shield} {
        foreach name $supplies {
            dict set order $name $index
            incr index
        }
    }
    return [list $order $index $crossings $plain $shield]
}

# Slot of a terminal's track, and the piece of wire it lands on
proc place {order net x} {
    global twin
    if {![info exists twin($net)]} {
        return [list $net,0 [dict get $order $net]]
    }
    set base [left_name $net]
    set key $net,[side $x]
    if {![dict exists $order $base/home]} {
        return [list $key [dict get $order $base]]
    }
    if {[foreign $net $x]} {
        return [list $key [dict get $order $base/foreign]]
    }
    return [list $key [dict get $order $base/home]]
}

# ------------------------------------------------------------------------------
# Channel drawing
# ------------------------------------------------------------------------------

# Each term is {net x ystub}: the stub runs on met1 from ystub on the device to
# the track at y0 + slot * step.
proc draw_channel {terms layout y0 step} {
    global twin vertical supply span bridge strap dive
    lassign $layout order count crossings plain shield
    set pieces [dict create]
    set level [dict create]

    # home tracks of every pair, out to its vertical
    foreach base $plain {
        foreach s {-1 1} {
            set net [expr {$s < 0 ? $base : $twin($base)}]
            set slot [expr {[dict exists $order $base/home] ? [dict get $order $base/home] : [dict get $order $base]}]
            dict set level $net,$s [expr {$y0 + $slot * $step}]
            dict lappend pieces $net,$s
            if {[info exists vertical($net)]} {
                dict lappend pieces $net,$s {*}$vertical($net)
            }
        }
    }

    # stubs
    foreach term $terms {
        lassign $term net x ystub
        lassign [place $order $net $x] key slot
        set y [expr {$y0 + $slot * $step}]
        rect metal1 [expr {$x - 0.115}] $ystub [expr {$x + 0.115}] $y
        via1_at $x $y
        dict set level $key $y
        dict lappend pieces $key $x
        if {[lindex [split $key ,] 1] == 0 && [info exists vertical($net)]} {
            dict lappend pieces $key {*}$vertical($net)
        }
    }

    # twists: the bridging twin goes over on met3 from -b to +b, the other
    # changes track on met2 at the axis
    foreach crossing $crossings {
        lassign $crossing base over
        set under $twin($over)
        set b $bridge
        dict lappend pieces $over,-1 [expr {-$b}]
        dict lappend pieces $over,1 $b
        dict lappend pieces $under,-1 0.0
        dict lappend pieces $under,1 0.0
        set from [dict get $level $over,-1]
        set to   [dict get $level $over,1]
        via2_at [expr {-$b}] $from
        via2_at $b $to
        rect metal3 [expr {-$b - 0.2}] [expr {$from - 0.2}] [expr {$b + 0.2}] [expr {$from + 0.2}]
        rect metal3 [expr {$b - 0.2}] $from [expr {$b + 0.2}] $to
        rect metal2 -0.15 [dict get $level $under,-1] 0.15 [dict get $level $under,1]

        # vddc over the tail strap beyond the twist
        if {$shield} {
            set free [expr {$y0 + ([dict get $order $base/home] + 1) * $step}]
            rect metal2 -0.4 [expr {$free - 0.15}] 0.4 [dict get $level vddc,0]
        }
    }

    # tracks
    dict for {key xs} $pieces {
        lassign [split $key ,] net s
        set y [dict get $level $key]
        if {$net eq "vss" || $net eq "vddc"} {
            set reach $supply($net)
            rect metal2 [expr {-$reach}] [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
            via1_at [expr {-$reach}] $y
            via1_at $reach $y
            continue
        }
        if {$s == 0} {
            set far 0
            foreach x $xs {
                set far [expr {max($far, abs($x))}]
            }
            set low  [expr {-$far - 0.16}]
            set high [expr {$far + 0.16}]
        } else {
            set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        }
        set under {}
        if {$shield && [lsearch -exact {inp inn} $net] >= 0} {
            foreach vx [concat $vertical(dn) $vertical(dp)] {
                if {$vx > $low && $vx < $high} {
                    lappend under $vx
                }
            }
        }
        foreach vx [lsort -real $under] {
            set a [expr {$vx - $dive}]
            set b [expr {$vx + $dive}]
            rect metal2 $low [expr {$y - 0.15}] [expr {$a + 0.16}] [expr {$y + 0.15}]
            via1_at $a $y
            via1_at $b $y
            rect metal1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
            rect metal2 [expr {$a + 0.3}] [expr {$y - 0.15}] [expr {$b - 0.3}] [dict get $level vddc,0]
            set low [expr {$b - 0.16}]
        }
        rect metal2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
        if {$net eq "tail"} {
            lappend strap $y
        }
        if {[info exists vertical($net)]} {
            foreach vx $vertical($net) {
                via2_at $vx $y
                lappend span($net,$vx) $y
            }
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Supply decap under the top p-tap ring
# ------------------------------------------------------------------------------

# Two halves of W 8 sit with their gate contacts down. The stripes reach up to
# the p-tap ring, and the gates meet a vddc track that two met3 verticals tie
# to the n-well ring.
set ptap_top   0.0
set cap_bottom [expr {$ptap_top - 0.8 - 8.0}]
set cap_gate   [expr {$cap_bottom - 0.75}]
foreach {name x} {xmc1 -4.64 xmc2 4.64} {
    set g [magic::gencell_makecell sky130::$nfet w 8 l 8 nf 1 m 1 guard 0 topc 0 botc 1]
    load sar_comparator
    set origin [grid [expr {$cap_bottom + 4.0 - 0.155}]]
    box ${x}um ${origin}um ${x}um ${origin}um
    getcell $g child 0 0
    identify $name
    rect metal1 [expr {$x - 1.0}] [expr {$cap_gate - 0.16}] [expr {$x + 1.0}] [expr {$cap_bottom - 0.16}]
    foreach side {-1 1} {
        set sx [expr {$x + $side * 4.145}]
        rect metal1 [expr {$sx - 0.115}] [expr {$cap_bottom + 7.9}] [expr {$sx + 0.115}] [expr {$ptap_top + 0.2}]
    }
    via1_at $x $cap_gate
}
rect metal2 [expr {-$ntap_x}] [expr {$cap_gate - 0.15}] $ntap_x [expr {$cap_gate + 0.15}]
foreach vx $vertical(vddc) {
    via2_at $vx $cap_gate
    lappend span(vddc,$vx) $cap_gate
}

# ------------------------------------------------------------------------------
# Devices and channels
# ------------------------------------------------------------------------------

set cursor [expr {$cap_gate - 0.6}]
set ntap_top {}

foreach row $rows {
    lassign $row kind devices
    if {$kind eq "p" && $ntap_top eq ""} {
        set ntap_top [expr {$cursor - 1.2}]
        set cursor [expr {$ntap_top - $ring - 0.3}]
    }
    set widest 0
    set gates {}
    foreach spec $devices {
        lassign $spec name model w l x left gate right
        lappend gates [list $gate $x]
        set widest [expr {max($widest, $w)}]
    }
    set above [expr {$kind eq "p" ? 0.435 : 0.39}]
    set top_track [expr {$cursor - $pitch}]

    # gate tracks, vddc outermost in the pair's channels to part inp from the
    # tail and drain tracks of the row above
    set layout [plan $gates [expr {[lsearch -glob $gates {inp *}] >= 0}]]
    set count [lindex $layout 1]
    set padtop [expr {$top_track - 0.35 - ($count - 1) * $pitch}]
    set yb [grid [expr {$padtop - $widest - $above}]]
    set terms {}
    foreach spec $devices {
        lassign $spec name model w l x left gate right
        device $name $model $w $l $x $yb
        lappend terms [list $gate $x $term($name,padlow)]
    }
    draw_channel $terms $layout [expr {$padtop + 0.35}] $pitch

    # source and drain tracks
    set terms {}
    foreach spec $devices {
        lassign $spec name model w l x left gate right
        lappend terms [list $left $term($name,left) [expr {$yb + 0.05}]]
        lappend terms [list $right $term($name,right) [expr {$yb + 0.05}]]
    }
    set layout [plan $terms]
    set count [draw_channel $terms $layout [expr {$yb - 0.45}] [expr {-$pitch}]]
    set cursor [expr {$yb - 0.45 - ($count - 1) * $pitch}]
}
set ntap_bottom [expr {$cursor - 0.3 - $ring}]
set ptap_bottom [expr {$ntap_bottom - 0.2 - 0.7 - $ring}]
set lower_edge  [expr {$ptap_bottom - 0.5}]
set upper_edge  [expr {$ptap_top + $ring}]

# ------------------------------------------------------------------------------
# Verticals
# ------------------------------------------------------------------------------

# vddc drops onto the top side of the n-well ring
set ring_y [expr {$ntap_top + $ring / 2.0}]
foreach vx $vertical(vddc) {
    via1_at $vx $ring_y
    via2_at $vx $ring_y
    lappend span(vddc,$vx) $ring_y
}

# the shields run on down beside cmp and cmpb, then inp and inn
lappend span(vddc,-7.2) [expr {$lower_edge + 0.2}]
lappend span(vddc,7.2) [expr {$lower_edge + 0.2}]

# inp and inn run down to the lower edge for the top plate and vcm, cmp and
# its twin up to the upper edge for the output latch
foreach net [array names vertical] {
    foreach vx $vertical($net) {
        set ys $span($net,$vx)
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net eq "inp" || $net eq "inn"} {
            set low $lower_edge
        }
        if {$net eq "cmp" || $net eq "cmpb"} {
            set high $upper_edge
        }
        rect metal3 [expr {$vx - 0.2}] $low [expr {$vx + 0.2}] $high
    }
}

# tail joins its tracks on a met1 strap down the axis, since tail verticals
# beside the pair coupled about 0.3 fF onto inp
set high [tcl::mathfunc::max {*}$strap]
set low  [tcl::mathfunc::min {*}$strap]
rect metal1 -0.115 [expr {$low - 0.16}] 0.115 [expr {$high + 0.16}]
foreach y $strap {
    via1_at 0.0 $y
}

# ------------------------------------------------------------------------------
# N-well and its tap ring on vddc
# ------------------------------------------------------------------------------

proc ring {diff cont x0 y0 x1 y1 width} {
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect $diff   $a $b $c $d
        rect locali  $a $b $c $d
        rect metal1  $a $b $c $d
        set inset [expr {($width - 0.17) / 2.0}]
        rect $cont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect viali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

set ntap_outer [expr {$ntap_in + $ring}]
rect nwell [expr {-$ntap_outer - 0.2}] [expr {$ntap_bottom - 0.2}] \
           [expr {$ntap_outer + 0.2}] [expr {$ntap_top + $ring + 0.2}]
ring nsubdiff nsubdiffcont [expr {-$ntap_outer}] $ntap_bottom \
     $ntap_outer [expr {$ntap_top + $ring}] $ring

# ------------------------------------------------------------------------------
# Substrate tap ring on vss
# ------------------------------------------------------------------------------

ring psubdiff psubdiffcont [expr {-$ptap_in - $ring}] $ptap_bottom \
     [expr {$ptap_in + $ring}] [expr {$ptap_top + $ring}] $ring

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

port_label inp  metal3 -8.2 $lower_edge -7.8 [expr {$lower_edge + 0.4}]
port_label inn  metal3  7.8 $lower_edge  8.2 [expr {$lower_edge + 0.4}]
set clk_y [lindex $span(clkc,-8.8) 0]
port_label clkc metal3 -9.0 [expr {$clk_y - 0.2}] -8.6 [expr {$clk_y + 0.2}]
port_label cmp  metal3  7.8 [expr {$upper_edge - 0.4}]  8.2 $upper_edge
port_label vddc metal1 -1.0 $ntap_top 1.0 [expr {$ntap_top + $ring}]
port_label vss  metal1 -1.0 $ptap_top 1.0 [expr {$ptap_top + $ring}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "bbox [box values]"
gds write ../sar_comparator.gds
quit -noprompt
