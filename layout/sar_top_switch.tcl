# ------------------------------------------------------------------------------
# sar_top_switch.tcl    top-plate switch to vcm with guard rings
# ------------------------------------------------------------------------------

# One finger with top on its right stripe, so the top plate sees a single
# minimum drain. The p-tap and n-well rings are drawn on li1 alone, so the
# met1 wires to vcm and tsw cross them without a break.

cellname create sar_top_switch
load sar_top_switch
drc off

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

proc ring {layers cont x0 y0 x1 y1 width} {
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1] {
        set inset [expr {($width - 0.17) / 2.0}]
        foreach {layer grow} $layers {
            rect $layer [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}]
        }
        rect $cont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

# The generator puts the diffusion from -0.365 to 0.055 um and the gate
# contact from 0.215 to 0.445 um. The stripes sit at x = -0.22 and 0.22 um.
set g [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
load sar_top_switch
box 0 0 0 0
getcell $g child 0 0
identify xntop

set diff_low  -0.365
set diff_high 0.055

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

set tap     0.41
set inner_x 1.0
set inner_low  -1.0
set inner_high 1.0
ring {psubdiff 0 locali 0} psubdiffcont \
    [expr {-$inner_x - $tap}] [expr {$inner_low - $tap}] \
    [expr {$inner_x + $tap}] [expr {$inner_high + $tap}] $tap

# n-well guard ring on vdda, 0.25 um of well beyond its tap on each side
set well_x    [expr {$inner_x + $tap + 0.6}]
set well_low  [expr {$inner_low - $tap - 0.6}]
set well_high [expr {$inner_high + $tap + 0.6}]
ring {nwell 0.25 nsubdiff 0 locali 0} nsubdiffcont \
    [expr {-$well_x - $tap}] [expr {$well_low - $tap}] \
    [expr {$well_x + $tap}] [expr {$well_high + $tap}] $tap

set edge_x    [expr {$well_x + $tap + 0.25}]
set edge_high [expr {$well_high + $tap + 0.25}]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# vcm leaves on met1 to the left edge
rect metal1 [expr {-$edge_x}] $diff_low -0.105 $diff_high

# tsw leaves on met1 to the upper edge
rect metal1 -0.115 0.3 0.115 $edge_high

# top climbs to met4 beside the drain
set stack_x 0.6
set stack_y [expr {($diff_low + $diff_high) / 2.0}]
rect metal1 0.105 $diff_low [expr {$stack_x + 0.16}] $diff_high
pad metal2 $stack_x $stack_y 0.2
pad metal3 $stack_x $stack_y 0.25
pad via1   $stack_x $stack_y 0.13
pad via2   $stack_x $stack_y 0.14
pad via3   $stack_x $stack_y 0.16
pad metal4 $stack_x $stack_y 0.5

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

port_label top  metal4 [expr {$stack_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$stack_x + 0.2}] [expr {$stack_y + 0.2}]
port_label vcm  metal1 [expr {-$edge_x}] $diff_low [expr {-$edge_x + 0.4}] $diff_high
port_label tsw  metal1 -0.115 [expr {$edge_high - 0.4}] 0.115 $edge_high
port_label vdda locali [expr {-$well_x - $tap}] -0.2 [expr {-$well_x}] 0.2
port_label vss  locali [expr {-$inner_x - $tap}] -0.2 [expr {-$inner_x}] 0.2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "bbox [box values]"
gds write ../sar_top_switch.gds
quit -noprompt
