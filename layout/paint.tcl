# ------------------------------------------------------------------------------
# paint.tcl    painting procedures shared by the block scripts
# ------------------------------------------------------------------------------

# Coordinates in um, snapped to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[format %.3f [grid $value]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Contacts and vias of the standard-cell style rows
# ------------------------------------------------------------------------------

# via1 (met1 to met2) centred on a point, both pads long in x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc li_column {x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# gate contact: licon on a poly pad, with its li1 pad
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
