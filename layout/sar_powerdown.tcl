# ------------------------------------------------------------------------------
# sar_powerdown.tcl    comparator supply header, clock gate, output clamp
# ------------------------------------------------------------------------------

# One row of hand-drawn gates in standard-cell style: the PMOS of each gate sit
# above its NMOS on a shared poly column, between the vss rail (p-tap) at the
# bottom and the vdda rail (n-tap) at the top. The gates abut in signal order
# from the pd buffer at the right to the header at the left, and every net is
# one met1 track in the row with li1 drops to its contacts.

set header_model sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

# tap strip along x or y: diffusion, contacts, li1, mcon and met1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 + 0.1}] [expr {$ym - 0.17}] [expr {$x2 - 0.1}] [expr {$ym + 0.17}]
        rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$xm - 0.17}] [expr {$y1 + 0.1}] [expr {$xm + 0.17}] [expr {$y2 - 0.1}]
        rect ${kind}diffcont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

# The row is cut into slots 0.36 um apart, each a contact (C), a gate (G) or
# a break in the diffusion (B), with the PMOS net above and the NMOS net
# below. A contact slot marked - is diffusion shared by a series pair with no
# contact. A gate whose two nets differ is split, for the transmission gates.
set slots {
    C vdda  vddc
    G pdh   pdh
    C vddc  vss
    G pdh   pdh
    C vdda  cmp
    B .     .
    C clkc  clkc
    G clkn  clkn
    C vdda  vss
    B .     .
    C vdda  vss
    G pdb   pdb
    C clkn  -
    G open  open
    C vdda  clkn
    B .     .
    C vdda  vss
    G cenr  cenr
    C open  -
    G ckb   ckb
    C vdda  open
    B .     .
    C vdda  vss
    G pdh   pdh
    C -     cenr
    G sa    sa
    C cenr  vss
    B .     .
    C vdda  vss
    G cenr  cenr
    C sf    sf
    G ck    ckb
    C sa    sa
    G ckb   ck
    C mb    mb
    G ma    ma
    C vdda  -
    G pdb   pdb
    C mb    vss
    B .     .
    C vdda  vss
    G mb    mb
    C mf    mf
    G ckb   ck
    C ma    ma
    G ck    ckb
    C cen   cen
    B .     .
    C ck    ck
    G ckb   ckb
    C vdda  vss
    G pdb   pdb
    C ckb   -
    G clk   clk
    C vdda  ckb
    B .     .
    C pdh   pdh
    G pdb   pdb
    C vdda  vss
    G pd    pd
    C pdb   pdb
}

# PMOS width of each diffusion strip, left to right: header fingers, clkc
# inverter, clkn and open NANDs, cenr NOR, slave latch with the mb NAND,
# master latch, local clock, pd buffer
set strip_widths {2.0 0.84 0.42 0.42 0.84 0.42 0.42 0.42 0.84}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# Each net runs on one met1 track and reaches each terminal by an li1 drop:
# p and n are the PMOS and NMOS contacts of a slot, g a gate, gp and gn the
# halves of a split gate. ckb also takes a short piece of TN from its PMOS
# drain to its NMOS drain under the ckb NAND.
set routes {
    vddc  GN  {n0 p2}                  left
    cmp   TN  {n4}                     left
    clkc  GP  {p6}                     left
    pdh   L1  {g1 g3 g23 p56}          -
    pdb   U3  {g11 g37 g51 g57 p60}    -
    clkn  GN  {g7 p12 n14}             -
    open  GP  {g13 p18 n20}            -
    cenr  GN  {g17 g29 n24 p26}        -
    sa    TP  {g25 p32}                -
    mb    TP  {p34 p38 g41}            -
    ma    L2  {g35 p44}                -
    ck    TN  {gn33 gn43 p48}          -
    ckb   U1  {g19 gp33 gp43 g49 p52}  -
    ckb   TN  {p52 n54}                -
    cen   L2  {p46}                    right
    clk   U2  {g53}                    right
    pd    GN  {g59}                    right
}

# Each pair of transmission gates crosses its clocks between the two split
# gates: the first slot's PMOS half reaches the second's NMOS half by a poly
# jog in the gap (ck), and the other two halves are joined by a met1 jog
# over it (ckb), so each clock needs one track only.
set crossovers {31 33 45 43}
set yjog 2.41

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

set pitch   0.36
set x0      1.5
set ndiff   {1.34 1.76}
set pbottom 3.26
set lp      0.35
set ln      0.15
set rail    0.48

# track heights: TN and TP pass over the contacts, GN and GP over the gate
# contacts in the gap
array set track {
    L2 0.75  L1 1.15  TN 1.55  GN 2.035  GP 2.935  TP 3.47
    U1 3.87  U2 4.27  U3 4.67
}

set count  [expr {[llength $slots] / 3}]
set xlast  [expr {$x0 + ($count - 1) * $pitch}]
set width  [expr {$xlast + 1.5}]
set yvdda  5.6
set height [expr {$yvdda + $rail + 0.22}]
set xpin_left  0.75
set xpin_right [expr {$width - 0.75}]

proc slot_x {index} {
    global x0 pitch
    return [expr {$x0 + $index * $pitch}]
}

# ------------------------------------------------------------------------------
# Diffusion, contacts and gates
# ------------------------------------------------------------------------------

cellname create sar_powerdown
load sar_powerdown

array set device_type {
    sky130_fd_pr__pfet_01v8     pmos
    sky130_fd_pr__pfet_01v8_lvt pmoslvt
}

# strips between breaks, each with its PMOS width
set strips {}
set first 0
for {set index 0} {$index <= $count} {incr index} {
    if {$index == $count || [lindex $slots [expr {$index * 3}]] eq "B"} {
        lappend strips [list $first [expr {$index - 1}]]
        set first [expr {$index + 1}]
    }
}

set ytop_n [lindex $ndiff 1]
set ybot_n [lindex $ndiff 0]
foreach strip $strips w $strip_widths {
    lassign $strip from to
    set ptop [expr {$pbottom + $w}]
    for {set index $from} {$index <= $to} {incr index} {
        set ptop_of($index) $ptop
    }
    rect pdiff [expr {[slot_x $from] - 0.125}] $pbottom [expr {[slot_x $to] + 0.125}] $ptop
    rect ndiff [expr {[slot_x $from] - 0.125}] $ybot_n [expr {[slot_x $to] + 0.125}] $ytop_n
}

# supply and strap drops from the contacts
set yrail_n [expr {$rail / 2.0}]
set yrail_p [expr {$yvdda + $rail / 2.0}]
for {set index 0} {$index < $count} {incr index} {
    lassign [lrange $slots [expr {$index * 3}] [expr {$index * 3 + 2}]] kind pnet nnet
    set x [slot_x $index]
    if {$kind eq "C"} {
        set ptop $ptop_of($index)
        if {$pnet ne "-"} {
            rect pdiffc [expr {$x - 0.085}] [expr {$pbottom + 0.06}] [expr {$x + 0.085}] [expr {$ptop - 0.06}]
            li_column $x [expr {$pbottom - 0.02}] [expr {$ptop + 0.02}]
        }
        if {$nnet ne "-"} {
            rect ndiffc [expr {$x - 0.085}] [expr {$ybot_n + 0.06}] [expr {$x + 0.085}] [expr {$ytop_n - 0.06}]
            li_column $x [expr {$ybot_n - 0.02}] [expr {$ytop_n + 0.02}]
        }
        if {$pnet eq "vdda"} {
            li_column $x $pbottom $yrail_p
        }
        if {$nnet eq "vss"} {
            li_column $x $ytop_n $yrail_n
        }
        if {$pnet eq $nnet} {
            li_column $x $ytop_n $pbottom
        }
    } elseif {$kind eq "G"} {
        set gate($index) [list $pnet $nnet]
    }
}

# A shared gate takes its contact on the side of its track. The poly is L
# wide over each diffusion and widens to the PMOS length at the contact.
proc level {name} {
    return [expr {$name in {L2 L1 TN GN} ? "GN" : "GP"}]
}

foreach {net name terminals side} $routes {
    foreach terminal $terminals {
        if {[regexp {^g(\d+)$} $terminal -> index]} {
            set contact_level($index) [level $name]
        }
    }
}

set pdevice $device_type($header_model)
foreach index [array names gate] {
    lassign $gate($index) pnet nnet
    set x [slot_x $index]
    set ptop $ptop_of([expr {$index - 1}])
    set ptype [expr {$index < 5 ? $pdevice : "pmos"}]
    if {$pnet eq $nnet} {
        set yc $track($contact_level($index))
        rect poly [expr {$x - $ln / 2}] [expr {$ybot_n - 0.13}] [expr {$x + $ln / 2}] $yc
        rect poly [expr {$x - $lp / 2}] $yc [expr {$x + $lp / 2}] [expr {$ptop + 0.13}]
        gate_contact $x $yc
    }
    rect nmos [expr {$x - $ln / 2}] $ybot_n [expr {$x + $ln / 2}] $ytop_n
    rect $ptype [expr {$x - $lp / 2}] $pbottom [expr {$x + $lp / 2}] $ptop
}

# crossed clocks of the transmission gate pairs
foreach {first second} $crossovers {
    set xa [slot_x $first]
    set xb [slot_x $second]
    set ptop $ptop_of([expr {$first - 1}])

    # poly jog, with the contact for the track on the NMOS half
    rect poly [expr {$xa - $lp / 2}] $yjog [expr {$xa + $lp / 2}] [expr {$ptop + 0.13}]
    rect poly [expr {min($xa, $xb) - $ln / 2}] $yjog [expr {max($xa, $xb) + $ln / 2}] [expr {$yjog + $ln}]
    rect poly [expr {$xb - $ln / 2}] [expr {$ybot_n - 0.13}] [expr {$xb + $ln / 2}] [expr {$yjog + $ln}]
    gate_contact $xb $track(GN)

    # the other halves, joined on met1
    rect poly [expr {$xb - $lp / 2}] $track(GP) [expr {$xb + $lp / 2}] [expr {$ptop + 0.13}]
    rect poly [expr {$xa - $ln / 2}] [expr {$ybot_n - 0.13}] [expr {$xa + $ln / 2}] $track(GN)
    gate_contact $xb $track(GP)
    gate_contact $xa $track(GN)
    mcon $xb $track(GP)
    mcon $xa $track(GN)
    rect metal1 [expr {min($xa, $xb) - 0.145}] [expr {$track(GP) - 0.115}] [expr {max($xa, $xb) + 0.145}] [expr {$track(GP) + 0.115}]
    rect metal1 [expr {$xa - 0.115}] $track(GN) [expr {$xa + 0.115}] $track(GP)
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

foreach {net name terminals side} $routes {
    set y $track($name)
    set xs {}
    foreach terminal $terminals {
        regexp {^([a-z]+)(\d+)$} $terminal -> where index
        set x [slot_x $index]
        lappend xs $x
        switch $where {
            p  { set from $track(TP) }
            n  { set from $track(TN) }
            g  { set from $track($contact_level($index)) }
            gp { set from $track(GP) }
            gn { set from $track(GN) }
        }
        li_column $x [expr {$from - 0.085}] [expr {$y + 0.085}]
        li_column $x [expr {$from + 0.085}] [expr {$y - 0.085}]
        mcon $x $y
    }
    if {$side eq "left"} {
        lappend xs $xpin_left
        via1 $xpin_left $y
        rect metal2 0 [expr {$y - 0.13}] $xpin_left [expr {$y + 0.13}]
        set pin_y($net) $y
    } elseif {$side eq "right"} {
        lappend xs $xpin_right
        via1 $xpin_right $y
        rect metal2 $xpin_right [expr {$y - 0.13}] $width [expr {$y + 0.13}]
        set pin_y($net) $y
    }
    # minimum width between the contact pads, to keep the coupling down
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

# n-well over the PMOS, tapped along the vdda rail
set xwell1 [expr {$x0 - 0.35}]
set xwell2 [expr {$xlast + 0.35}]
rect nwell $xwell1 2.6 $xwell2 $height
tap nsub [expr {$xwell1 + 0.3}] $yvdda [expr {$xwell2 - 0.3}] [expr {$yvdda + $rail}]
rect metal1 0 $yvdda $width [expr {$yvdda + $rail}]

# p-taps along the bottom and up both sides below the well
tap psub 0 0 $width $rail
tap psub 0 0 0.34 1.9
tap psub [expr {$width - 0.34}] 0 $width 1.9

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {net layer x1 y1 x2 y2} {
    global port_index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net center $layer
    select area label
    port make [incr port_index]
}

set port_index 0
foreach net {clk cen pd} {
    pin $net metal2 [expr {$width - 0.3}] [expr {$pin_y($net) - 0.13}] $width [expr {$pin_y($net) + 0.13}]
}
foreach net {clkc vddc cmp} {
    pin $net metal2 0 [expr {$pin_y($net) - 0.13}] 0.3 [expr {$pin_y($net) + 0.13}]
}
pin vdda metal1 2.0 $yvdda 3.0 [expr {$yvdda + $rail}]
pin vss  metal1 2.0 0 3.0 $rail

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "sar_powerdown [format %.2f $width] x [format %.2f $height] um"
save sar_powerdown
gds write ../sar_powerdown.gds
quit -noprompt
