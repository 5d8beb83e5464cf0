# Colpitts core layout

# Device sizes, as in design/vco_core.spice
set npn_per_side 12
set varactor_width 30.0
set varactor_length 0.25
set varactor_fingers 15
set varactor_mim 16.0
set fixed_mim 1.2
set bank_mim {3.4 4.8 6.8}
set switch_width {16.0 32.0 64.0}
set switch_length 0.13
set switch_fingers {4 8 16}
# Bank rows: 1 above the pair, -1 below
set bank_side {1 1 -1}

# Pair and its wires
# The kit's PCell draws all emitters of one npn13G2 in one row at its own pitch.
set npn_columns 12
set npn_pitch 1.85
set leg_width 2.0
set base_depth 2.2
set rail_top 4.9
set rail_bar 1.0
set pair_gap 0.4
set fixed_reach 1.45
set fixed_pad 1.4

# Bank, varactor and axis wires
set bank_strap_height 1.2
set row_gap 0.6
set switch_gap 0.6
set via_pad 1.5
set plate_gap 1.0
set plate_space 0.8
set well_strap_height 1.0

# Paths
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set build build/layout
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Geometry helpers, in um on the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
}

proc draw {layers x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

# Draw a shape and its mirror image about the differential axis
proc both {layers x1 y1 x2 y2} {
    draw $layers $x1 $y1 $x2 $y2
    draw $layers [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Stack vias from metal bottom to metal top over one pad
# Magic keeps its cuts 0.1 um inside a TopVia1 area, and TopMetal1 must reach 0.42 um past
# each cut, so that area is 0.32 um inside the pad. The other vias need 0.05 um of metal around them.
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        draw metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set inset [expr {$level == 5 ? 0.32 : 0.05}]
        draw via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc both_stack {bottom top x1 y1 x2 y2} {
    stack $bottom $top $x1 $y1 $x2 $y2
    stack $bottom $top [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Substrate or well tie: diffusion around a contact strip
proc tie {diffusion contact x1 y1 x2 y2} {
    draw $diffusion [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] \
        [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
    draw $contact $x1 $y1 $x2 $y2
}

proc both_tie {diffusion contact x1 y1 x2 y2} {
    tie $diffusion $contact $x1 $y1 $x2 $y2
    tie $diffusion $contact [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc tag {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# Place a cell with its origin at x, y
proc place {cell x y {orient 0}} {
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Make a kit generator's cell without leaving an instance
proc generate {kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $cell
}

# Read the kit's PCells
puts "vco_core: drawing the kit's npn13G2 and fixed MIM PCells"
file mkdir $build
exec $python layout/kit_pcell.py $build/npn13G2_pair.gds npn13G2_pair npn13G2 Nx=$npn_per_side >@ stdout
exec $python layout/kit_pcell.py $build/cap_cmim_fixed.gds cap_cmim_fixed cmim \
    w=${fixed_mim}u l=${fixed_mim}u >@ stdout
gds readonly true
gds flatten false
gds read $build/npn13G2_pair.gds
gds read $build/cap_cmim_fixed.gds

cellname create vco_core
load vco_core

# Derive the device geometry
if {$npn_per_side != $npn_columns} {
    error "vco_core: the npn13G2 PCell draws its $npn_per_side emitters in one row of $npn_columns"
}
set switch_pitch [expr {$switch_length + 0.38}]
set varactor_pitch [expr {$varactor_length + 0.38}]
set varactor_finger [expr {$varactor_width / $varactor_fingers}]
set axis 0.0
foreach bit {0 1 2} {
    set fingers [expr {[lindex $switch_fingers $bit] / 2}]
    set finger_width [expr {[lindex $switch_width $bit] / [lindex $switch_fingers $bit]}]
    lappend half_fingers $fingers
    lappend finger_widths $finger_width
    lappend half_widths [expr {$fingers * $switch_pitch / 2.0 + 0.15}]
    lappend switch_heights [expr {$finger_width + 0.74}]
    if {0.6 + $bank_strap_height > $finger_width / 2.0 - 0.12} {
        error "vco_core: bit $bit's $finger_width um fingers are too short for its switch straps"
    }
    set reach [expr {$switch_gap / 2.0 + 2 * [lindex $half_widths end] + 0.3 + $via_pad + 0.3}]
    set axis [expr {max($axis, $reach)}]
}

# Band bank
# Each switch is split into two halves, the second turned by 180 degrees across the
# axis with its source and drain exchanged, so that both switch nodes see the same layout.
# Rows below the pair start under its ring, rows above it over the collector rail.
set bank_widest [tcl::mathfunc::max {*}$bank_mim]
set tank_top [expr {-($base_depth + 0.3)}]
set row_edge(-1) [expr {-3.33 - 1.0}]
set row_edge(1) [expr {$rail_top + $row_gap}]
set plate_edge(-1) $tank_top
set plate_edge(1) $rail_top
foreach bit {2 1 0} {
    set side [lindex $bank_side $bit]
    set mim [lindex $bank_mim $bit]
    set fingers [lindex $half_fingers $bit]
    set finger_width [lindex $finger_widths $bit]
    set half_width [lindex $half_widths $bit]
    set height [expr {max($mim + 1.8, [lindex $switch_heights $bit] + 2.0)}]
    set y [expr {$row_edge($side) + $side * $height / 2.0}]
    set row_edge($side) [expr {$row_edge($side) + $side * $height}]

    # Capacitors, top plate on the emitter
    # Each moves towards the pair as far as its switch straps still land on its bottom plate,
    # and that plate stretches to the one nearer the pair, so that the emitter sheet runs over Metal5 only.
    set cell [generate cap_cmim w $mim l $mim]
    set mim_x [expr {-($axis + 0.6 + $mim / 2.0)}]
    set cell_half [expr {$mim / 2.0 + 0.6}]
    set slack [expr {$cell_half - 0.6 - $bank_strap_height - 0.05}]
    if {$side < 0} {
        set mim_y [expr {min($y + $slack, $plate_edge($side) - $cell_half)}]
    } else {
        set mim_y [expr {max($y - $slack, $plate_edge($side) + $cell_half)}]
    }
    place $cell $mim_x $mim_y
    place $cell [expr {-$mim_x}] $mim_y
    set near [expr {$mim_y - $side * $cell_half}]
    if {abs($plate_edge($side) - $near) > 0.01} {
        both metal5 [expr {$mim_x - $cell_half}] $near [expr {$mim_x + $cell_half}] $plate_edge($side)
    }
    set plate_edge($side) [expr {$mim_y + $side * ($cell_half + $plate_space)}]

    # Switch halves
    set cell [generate sg13_lv_nmos w $finger_width l $switch_length nf $fingers \
        topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    set left [expr {-($switch_gap / 2.0 + $half_width)}]
    place $cell $left $y
    place $cell [expr {-$left}] $y 180

    # Gate bars joined across the axis
    foreach side {1 -1} {
        draw metal1 $left [expr {$y + $side * ($finger_width / 2.0 + 0.14)}] \
            [expr {-$left}] [expr {$y + $side * ($finger_width / 2.0 + 0.3)}]
    }
    tag gate$bit metal1 0 [expr {$y + $finger_width / 2.0 + 0.22}]

    # Switch straps: sw_p above the centre line, sw_n below, each reaching its own capacitor
    set strap_low [expr {$y + 0.6}]
    set strap_high [expr {$strap_low + $bank_strap_height}]
    set via_right [expr {$left - $half_width - 0.3}]
    set via_left [expr {$via_right - $via_pad}]
    set last_p [expr {-$left + ($fingers / 2.0 - 1) * $switch_pitch}]
    draw metal2 $via_left $strap_low [expr {$last_p + 0.13}] $strap_high
    draw metal2 [expr {-$via_left}] [expr {2 * $y - $strap_low}] [expr {-$last_p - 0.13}] [expr {2 * $y - $strap_high}]
    stack 2 5 $via_left $strap_low $via_right $strap_high
    stack 2 5 [expr {-$via_left}] [expr {2 * $y - $strap_low}] [expr {-$via_right}] [expr {2 * $y - $strap_high}]
    draw metal5 [expr {-$axis}] $strap_low $via_left $strap_high
    draw metal5 $axis [expr {2 * $y - $strap_low}] [expr {-$via_left}] [expr {2 * $y - $strap_high}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$left + ($stripe - $fingers / 2.0) * $switch_pitch}]
        if {$stripe % 2 == 0} {
            draw via1 [expr {$x - 0.13}] [expr {$strap_low + 0.05}] [expr {$x + 0.13}] [expr {$strap_high - 0.05}]
            draw via1 [expr {-$x - 0.13}] [expr {2 * $y - $strap_low - 0.05}] [expr {-$x + 0.13}] [expr {2 * $y - $strap_high + 0.05}]
        } else {
            draw via1 [expr {-$x - 0.13}] [expr {$strap_low + 0.05}] [expr {-$x + 0.13}] [expr {$strap_high - 0.05}]
            draw via1 [expr {$x - 0.13}] [expr {2 * $y - $strap_low - 0.05}] [expr {$x + 0.13}] [expr {2 * $y - $strap_high + 0.05}]
        }
    }
    tag sw${bit}p metal2 $left [expr {($strap_low + $strap_high) / 2.0}]
    tag sw${bit}n metal2 [expr {-$left}] [expr {2 * $y - ($strap_low + $strap_high) / 2.0}]

    # Substrate ties above and below the switch
    foreach side {1 -1} {
        set tie [expr {$y + $side * ([lindex $switch_heights $bit] / 2.0 + 0.55)}]
        tie psd psc [expr {$left - $half_width}] [expr {$tie - 0.18}] [expr {-$left + $half_width}] [expr {$tie + 0.18}]
        lappend ties $tie
    }
    set bank_centre($bit) $mim_y
}
set bank_bottom $row_edge(-1)
tag gnd metal1 0 [lindex $ties 0]

# Varactor capacitors, outboard of the bank
# Each sits 0.6 um under the emitter stack, because a long pair runs that stack's Metal5 more than
# 10 um along its bottom plate.
set varactor_plate [expr {$varactor_mim + 1.2}]
set varactor_x [expr {-($axis + $bank_widest + 1.2 + $plate_gap + $varactor_plate / 2.0)}]
set varactor_top [expr {-($base_depth + 0.6)}]
set varactor_y [expr {$varactor_top - $varactor_plate / 2.0}]
set cell [generate cap_cmim w $varactor_mim l $varactor_mim]
place $cell $varactor_x $varactor_y
place $cell [expr {-$varactor_x}] $varactor_y

# Varactors under their capacitors, in one n-well each
# The top gate bar sits just under the capacitor's bottom plate, so that the gate wire is one via stack.
set cell [generate sg13_lv_pmos w $varactor_finger l $varactor_length nf $varactor_fingers \
    topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set device_half [expr {$varactor_fingers * $varactor_pitch / 2.0}]
set plate_bottom [expr {$varactor_y - $varactor_plate / 2.0}]
set gate_low [expr {$plate_bottom - 0.9}]
set mos_y [expr {$gate_low - $varactor_finger / 2.0 - 0.14}]
place $cell $varactor_x $mos_y
place $cell [expr {-$varactor_x}] $mos_y
set well_half [expr {$device_half + 1.6}]
set well_bottom [expr {$mos_y - $varactor_finger / 2.0 - 1.0}]
both nwell [expr {$varactor_x - $well_half}] $well_bottom \
    [expr {$varactor_x + $well_half}] [expr {$mos_y + $varactor_finger / 2.0 + 1.0}]
foreach side {1 -1} {
    set x [expr {$varactor_x + $side * ($device_half + 0.9)}]
    both_tie nsd nsc [expr {$x - 0.18}] [expr {$mos_y - $varactor_finger / 2.0 + 0.1}] \
        [expr {$x + 0.18}] [expr {$mos_y + $varactor_finger / 2.0 - 0.1}]
    both via1 [expr {$x - 0.18}] [expr {$mos_y - 0.6}] [expr {$x + 0.18}] [expr {$mos_y + 0.6}]
}

# Gate pad up to the capacitor's bottom plate
both metal1 [expr {$varactor_x - 0.6}] $gate_low [expr {$varactor_x + 0.6}] [expr {$gate_low + 1.0}]
both_stack 1 5 [expr {$varactor_x - 0.6}] [expr {$gate_low + 0.2}] [expr {$varactor_x + 0.6}] [expr {$plate_bottom + 0.3}]
tag gatep metal5 $varactor_x [expr {$gate_low + 0.7}]
tag gaten metal5 [expr {-$varactor_x}] [expr {$gate_low + 0.7}]

# Source, drain and well joined on Metal2, then under the bank and across the axis
both metal2 [expr {$varactor_x - $device_half - 1.1}] [expr {$mos_y - $well_strap_height / 2.0}] \
    [expr {$varactor_x + $device_half + 1.1}] [expr {$mos_y + $well_strap_height / 2.0}]
for {set stripe 0} {$stripe <= $varactor_fingers} {incr stripe} {
    set x [expr {$varactor_x + ($stripe - $varactor_fingers / 2.0) * $varactor_pitch}]
    both via1 [expr {$x - 0.13}] [expr {$mos_y - 0.4}] [expr {$x + 0.13}] [expr {$mos_y + 0.4}]
}
set well_y [expr {min($bank_bottom, $well_bottom) - 1.0}]
set drop [expr {$varactor_x + $device_half + 1.1}]
both metal2 [expr {$drop - $well_strap_height}] [expr {$well_y - $well_strap_height / 2.0}] $drop $mos_y
draw metal2 [expr {$drop - $well_strap_height}] [expr {$well_y - $well_strap_height / 2.0}] \
    [expr {-$drop + $well_strap_height}] [expr {$well_y + $well_strap_height / 2.0}]
tag well metal2 0 $well_y

# Emitter sheet
# One TopMetal1 plate over the emitter stack runs down over the inner edge of the varactor capacitor's
# top plate and over the bank capacitors below the pair, and up over the pair onto those above it, in
# each direction as far as the middle of the farthest. Each top plate lies 0.8 um inside its cell.
# A pair too long to end there, its inner ring edge pair_gap / 2 from the axis, takes the sheet out to its outer end.
set comb_right [expr {-($axis + 0.8)}]
set pair_length [expr {0.925 + ($npn_columns - 1) * $npn_pitch + 3.35}]
set comb_left [expr {min($varactor_x + $varactor_plate / 2.0 - 0.8 - $leg_width, -($pair_gap / 2.0 + $pair_length))}]
set comb_bottom [expr {$varactor_top - 0.8 - $leg_width}]
set comb_top 0.77
foreach bit {0 1 2} {
    set comb_bottom [expr {min($comb_bottom, $bank_centre($bit))}]
    set comb_top [expr {max($comb_top, $bank_centre($bit))}]
}

# Colpitts pair
# Each side is one npn13G2 PCell, the outer end of its emitter strip under the comb's outer edge, the
# n side its mirror image. The strip reaches 0.925 um past the outer emitter, the ring 3.35 um past the inner one.
puts "vco_core: placing the pair"
set npn_x [expr {$comb_left + 0.925}]
set npn_last [expr {$npn_x + ($npn_columns - 1) * $npn_pitch}]
if {$npn_last + 3.35 > -$pair_gap / 2.0 || $npn_last + 0.925 < $comb_right} {
    error "vco_core: the pair does not fit between the comb and the axis"
}
place npn13G2_pair $npn_x 0
place npn13G2_pair [expr {-$npn_x}] 0 h

# Tie the substrate ring along its bottom side
both_tie psd psc [expr {$npn_x - 2.9}] -3.03 [expr {$npn_last + 2.9}] -2.73

# Base
# Metal1 widened under the PCell's base strip, out across the ring on the outer side.
both metal1 [expr {$npn_x - 3.85}] [expr {-$base_depth}] [expr {$npn_last + 0.975}] -1.02

# Collector
# Metal1 widened over the PCell's collector strip, out across the ring and joined over the axis.
both metal1 [expr {$npn_x - 0.925}] 1.02 [expr {$npn_last + 0.925}] $rail_top
draw metal1 [expr {$npn_last + 0.925}] [expr {$rail_top - $rail_bar}] [expr {-($npn_last + 0.925)}] $rail_top

# Emitter strip on Metal2, out past the ring to the fixed capacitor
both metal2 [expr {$npn_x - 0.925}] -0.785 [expr {-$fixed_reach}] 0.77

# Emitter stack and sheet on TopMetal1
# The via stack runs under the whole strip, from 1.64 um short of the fixed capacitor's pad (the
# TopMetal1 space) out past the ring as far again from the middle of the sheet, and down over the
# base wire, because its cuts carry the current of every tank capacitor. Each um2 of it over the
# base adds about 0.04 fF from emitter to base.
set stack_right [expr {-($fixed_reach + $fixed_pad + 1.64)}]
set stack_left [expr {$comb_left + $comb_right - $stack_right}]
both_stack 2 6 $stack_left [expr {-$base_depth}] $stack_right 0.77
both metal6 $stack_left $comb_bottom $comb_right $comb_top

# Fixed capacitor across the axis
# Its top plate joins emitp on TopMetal1, its bottom plate emitn on Metal5.
puts "vco_core: placing the fixed capacitor"
place cap_cmim_fixed [expr {-$fixed_mim / 2.0}] [expr {-$fixed_mim / 2.0}]
both_stack 2 5 [expr {-($fixed_reach + $fixed_pad)}] -0.785 [expr {-$fixed_reach}] 0.77
stack 5 6 [expr {-($fixed_reach + $fixed_pad)}] -0.785 [expr {-$fixed_reach}] 0.77
draw metal6 [expr {-($fixed_reach + $fixed_pad)}] -0.85 [expr {$fixed_mim / 2.0 + 0.03}] 0.85
draw metal5 [expr {$fixed_mim / 2.0 + 0.6}] -0.785 $fixed_reach 0.77

# Port labels
set base_middle [expr {-($base_depth + 1.02) / 2.0}]
tag rail metal1 0 [expr {$rail_top - $rail_bar / 2.0}]
tag basep metal1 [expr {$npn_x - 3.6}] $base_middle
tag basen metal1 [expr {-($npn_x - 3.6)}] $base_middle
set comb_middle [expr {($comb_left + $comb_right) / 2.0}]
tag emitp metal2 $comb_middle 0
tag emitn metal2 [expr {-$comb_middle}] 0

# Write the GDS
select top cell
puts "vco_core: box [box values] um"
gds write $build/vco_core.gds
puts "vco_core: wrote $build/vco_core.gds"
quit -noprompt
