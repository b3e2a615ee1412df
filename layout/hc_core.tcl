# hc_core: 16 x 16 thin-cell array with its precharge row, drawn in Magic (make layout)

# A smaller array for trials: set rows, columns and out before sourcing
if {![info exists rows]} {set rows 16}
if {![info exists columns]} {set columns 16}
if {![info exists out]} {set out build/layout}

# Bitcell devices (hc_bitcell schematic), um
set driver_w 0.40      ;# MNL, MNR
set access_w 0.30      ;# MAL, MAR
set pullup_w 0.30      ;# MPL, MPR
set gate_l 0.13        ;# every device

# Precharge devices (hc_precharge schematic), um
set precharge_w 0.60   ;# MPBL, MPBLB
set equaliser_w 0.40   ;# MPEQ

# Pitches, um
set cell_w 3.40        ;# along the wordline
set cell_h 1.20        ;# along the bitline
set tap_h 1.50
set precharge_h 2.40

file mkdir $out
cd $out
drc off
snap internal

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc tag {text layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $text FreeSans 0.1um 0 0 0 c $layer
}

# The cell's right half is its left half turned through 180 degrees.
proc pair {layer x0 y0 x1 y1} {
    global cell_w cell_h
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$cell_w - $x1}] [expr {$cell_h - $y1}] [expr {$cell_w - $x0}] [expr {$cell_h - $y0}]
}

# Bitcell
#
# Left half from the column edge: ndiff of MAL over MNL, the well edge, pdiff of
# MPL. Bitline and ground contacts sit on the row edges and are shared with the
# mirrored row; the ground rail on Metal1 runs along the column edge, shared
# with the mirrored column.

load hc_bitcell -force
set W $cell_w
set H $cell_h
set n_right 0.67
set n_left [expr {$n_right - $driver_w}]
set a_left [expr {$n_right - $access_w}]
set p_left 1.29
set p_right [expr {$p_left + $pullup_w}]

# wells and diffusion
rect nwell 0.98 0 [expr {$W - 0.98}] $H
pair ndiff $n_left -0.15 $n_right 0.55
pair ndiff $a_left 0.40 $n_right [expr {$H + 0.15}]
pair pdiff $p_left -0.15 $p_right 0.66

# gates: inverter gate out to its contact under the far pull-up, then the wordline
pair poly [expr {$n_left - 0.18}] 0.19 1.96 [expr {0.19 + $gate_l}]
pair poly 1.81 0.105 2.11 0.405
pair poly [expr {$a_left - 0.18}] 0.80 0.93 [expr {0.80 + $gate_l}]
pair poly 0.78 0.78 1.08 1.08

# contacts
pair ndc 0.39 -0.08 0.55 0.08
pair ndc 0.44 0.43 0.60 0.59
pair ndc 0.44 [expr {$H - 0.08}] 0.60 [expr {$H + 0.08}]
pair pdc 1.36 -0.08 1.52 0.08
pair pdc 1.36 0.43 1.52 0.59
pair pc 1.88 0.175 2.04 0.335
pair pc 0.85 0.85 1.01 1.01

# Metal1: ground rail and stub, bitline pad, storage node, wordline and supply pads
pair m1 -0.10 0 0.10 $H
pair m1 0 -0.08 0.60 0.08
pair m1 0.415 [expr {$H - 0.22}] 0.625 [expr {$H + 0.22}]
pair m1 0.39 0.43 1.57 0.59
pair m1 1.88 0.125 2.04 0.77
pair m1 0.825 0.785 1.165 1.075
pair m1 1.16 -0.145 1.545 0.145

# Via1 and Metal2: bitlines and supply along the column, wordline stub
pair via1 0.42 [expr {$H - 0.10}] 0.62 [expr {$H + 0.10}]
pair via1 0.83 0.83 1.03 1.03
pair via1 1.34 -0.10 1.54 0.10
pair m2 0.42 0 0.62 $H
rect m2 1.34 0 2.06 $H
pair m2 0.83 0.40 1.06 1.075

# Via2 and Metal3: wordline along the row
pair via2 0.83 0.50 1.03 0.70
rect m3 0 0.45 $W 0.75

tag q metal1 0.70 0.45 0.90 0.57
tag qb metal1 [expr {$W - 0.90}] [expr {$H - 0.57}] [expr {$W - 0.70}] [expr {$H - 0.45}]
save hc_bitcell

# Precharge
#
# Both pull-ups share one diffusion with the supply contact on the column
# centre; the equaliser sits below them on the centre line. The gates meet on a
# poly line along the row, contacted on the column edge and strapped on Metal3.

load hc_precharge -force
set middle [expr {$W / 2}]

rect nwell 0 0 $W [expr {$precharge_h + 0.30}]
rect pdiff [expr {$middle - 0.66}] 1.50 [expr {$middle + 0.66}] [expr {1.50 + $precharge_w}]
rect pdiff [expr {$middle - 0.405}] 0.40 [expr {$middle + 0.405}] [expr {0.40 + $equaliser_w}]

rect poly 0 1.00 $W [expr {1.00 + $gate_l}]
rect poly 1.38 1.00 [expr {1.38 + $gate_l}] 2.28
rect poly [expr {$W - 1.38 - $gate_l}] 1.00 [expr {$W - 1.38}] 2.28
rect poly [expr {$middle - $gate_l / 2}] 0.22 [expr {$middle + $gate_l / 2}] 1.13
rect poly -0.15 0.915 0.15 1.215

rect pdc 1.11 1.72 1.27 1.88
rect pdc 1.62 1.72 1.78 1.88
rect pdc [expr {$W - 1.27}] 1.72 [expr {$W - 1.11}] 1.88
rect pdc 1.365 0.52 1.525 0.68
rect pdc [expr {$W - 1.525}] 0.52 [expr {$W - 1.365}] 0.68
rect pc -0.08 0.985 0.08 1.145

rect m1 0.375 1.695 1.32 1.905
rect m1 [expr {$W - 1.32}] 1.695 [expr {$W - 0.375}] 1.905
rect m1 1.55 1.62 1.85 1.98
rect m1 0.375 0.495 1.575 0.705
rect m1 [expr {$W - 1.575}] 0.495 [expr {$W - 0.375}] 0.705
rect m1 -0.20 0.92 0.20 1.21

rect via1 0.42 1.70 0.62 1.90
rect via1 [expr {$W - 0.62}] 1.70 [expr {$W - 0.42}] 1.90
rect via1 1.60 1.70 1.80 1.90
rect via1 0.42 0.50 0.62 0.70
rect via1 [expr {$W - 0.62}] 0.50 [expr {$W - 0.42}] 0.70
rect via1 -0.10 0.965 0.10 1.165

rect m2 0.42 0 0.62 $precharge_h
rect m2 [expr {$W - 0.62}] 0 [expr {$W - 0.42}] $precharge_h
rect m2 1.34 1.40 2.06 $precharge_h
rect m2 -0.15 0.92 0.15 1.55
rect via2 -0.10 1.30 0.10 1.50
rect m3 -0.15 1.25 [expr {$W + 0.15}] 1.55
save hc_precharge

# Well and substrate ties
#
# One tap row at each end of the array keeps every diffusion within 11 um of
# its tie (LU.a and LU.b allow 20 um). Substrate ties straddle the column
# edges under the ground rails; the well tie sits in the column's well.

load hc_tap -force
rect nwell 0.98 0 [expr {$W - 0.98}] $tap_h
foreach edge [list 0 $W] {
    rect psd [expr {$edge - 0.64}] 0.70 [expr {$edge + 0.64}] 1.10
    foreach offset {-0.40 0 0.40} {
        set x [expr {$edge + $offset}]
        rect psc [expr {$x - 0.08}] 0.82 [expr {$x + 0.08}] 0.98
    }
    rect m1 [expr {$edge - 0.53}] 0.80 [expr {$edge + 0.53}] 1.00
    rect m1 [expr {$edge - 0.10}] 0.20 [expr {$edge + 0.10}] $tap_h
}
rect nsd 1.22 0.70 2.18 1.10
rect nsc 1.36 0.82 1.52 0.98
rect nsc 1.88 0.82 2.04 0.98
rect m1 1.31 0.79 2.09 1.01
rect via1 1.60 0.80 1.80 1.00

rect m1 0 0.20 $W 0.48
rect m2 0.42 0 0.62 $tap_h
rect m2 [expr {$W - 0.62}] 0 [expr {$W - 0.42}] $tap_h
rect m2 1.34 0 2.06 $tap_h
rect via2 1.60 0.25 1.80 0.45
rect m3 0 0.20 $W 0.50
save hc_tap

# Array
#
# Precharge row at the bottom (the sense-amplifier end), then a tap row, rows 0
# to 15, and a tap row. Odd columns are mirrored left to right and odd rows
# top to bottom, so neighbours share their edges. Wordline ports sit at the
# column-0 edge.
# The kit's rules need no dummy poly or diffusion around the array.

load hc_core -force
set bottom [expr {$precharge_h + $tap_h}]
set top [expr {$bottom + $rows * $H}]

proc place {cell name x y orientation} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

for {set column 0} {$column < $columns} {incr column} {
    set flip [expr {$column % 2}]
    set x [expr {($column + $flip) * $W}]
    set sideways [expr {$flip ? "h" : ""}]
    place hc_precharge xprecharge_$column $x 0 $sideways
    place hc_tap xtap_bottom_$column $x $precharge_h $sideways
    place hc_tap xtap_top_$column $x [expr {$top + $tap_h}] [expr {$flip ? "180" : "v"}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2} {
            set y [expr {$bottom + ($row + 1) * $H}]
            set orientation [expr {$flip ? "180" : "v"}]
        } else {
            set y [expr {$bottom + $row * $H}]
            set orientation $sideways
        }
        place hc_bitcell xcell_${row}_$column $x $y $orientation
    }
}

# Ports, in the schematic's order
set index 1
proc port_label {text layer x0 y0 x1 y1} {
    global index
    tag $text $layer $x0 $y0 $x1 $y1
    port make $index
    incr index
}

for {set column 0} {$column < $columns} {incr column} {
    set edge [expr {$column % 2 ? ($column + 1) * $W - 0.62 : $column * $W + 0.42}]
    port_label bl$column metal2 $edge 0 [expr {$edge + 0.20}] 0.20
}
for {set column 0} {$column < $columns} {incr column} {
    set edge [expr {$column % 2 ? $column * $W + 0.42 : ($column + 1) * $W - 0.62}]
    port_label blb$column metal2 $edge 0 [expr {$edge + 0.20}] 0.20
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$bottom + $row * $H + $H / 2}]
    port_label wl$row metal3 0 [expr {$y - 0.10}] 0.20 [expr {$y + 0.10}]
}
port_label precharge_b metal3 0 1.30 0.20 1.50
port_label vdd metal3 0 [expr {$precharge_h + 0.25}] 0.20 [expr {$precharge_h + 0.45}]
port_label vss metal1 0 [expr {$precharge_h + 0.24}] 0.20 [expr {$precharge_h + 0.44}]

save hc_core
gds write hc_core
quit -noprompt
