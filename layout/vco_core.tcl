# Colpitts core layout

# Device sizes, as in design/vco_core.spice
set npn_per_side 12
set varactor_width 60.0
set varactor_length 0.25
set varactor_fingers 30
set varactor_mim 13.0
set bank_mim {1.88 2.66 3.66}
set switch_width {11.2 22.4 44.8}
set switch_length 0.13
set switch_fingers {4 8 16}
set fixed_mim 2.5

# Pair and its wires
# The kit's PCell draws all emitters of one npn13G2 in one row at its own pitch.
set npn_columns 12
set npn_pitch 1.85
set base_depth 2.2
set rail_top 4.9
set rail_bar 1.0
set pair_gap 0.4

# Bank, varactor and axis wires
set bank_strap_height 2.0
set strap_offset 0.15
set row_gap 0.6
set switch_gap 0.6
set via_pad 3.5
set plate_gap 1.0
set plate_space 0.8
set well_strap_height 1.0
set jumper_depth 1.6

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
# Magic's MIM generator stops at 2 um, so the bank's and the fixed capacitors come from the kit's
# own PCell, each with its MIM's lower left corner at the cell's origin.
puts "vco_core: drawing the kit's npn13G2 and bank MIM PCells"
file mkdir $build
exec $python layout/kit_pcell.py $build/npn13G2_pair.gds npn13G2_pair npn13G2 Nx=$npn_per_side >@ stdout
foreach bit {0 1 2} {
    set mim [lindex $bank_mim $bit]
    exec $python layout/kit_pcell.py $build/cap_cmim_bank$bit.gds cap_cmim_bank$bit cmim w=${mim}u l=${mim}u >@ stdout
}
exec $python layout/kit_pcell.py $build/cap_cmim_fixed.gds cap_cmim_fixed cmim w=${fixed_mim}u l=${fixed_mim}u >@ stdout
gds readonly true
gds flatten false
gds read $build/npn13G2_pair.gds
foreach cell {cap_cmim_bank0 cap_cmim_bank1 cap_cmim_bank2 cap_cmim_fixed} {
    gds read $build/$cell.gds
}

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
    if {$strap_offset + 0.3 > $finger_width / 2.0 - 0.12} {
        error "vco_core: bit $bit's $finger_width um fingers are too short for its switch straps"
    }
    set reach [expr {$switch_gap / 2.0 + 2 * [lindex $half_widths end] + 0.3 + $via_pad + 0.3}]
    set axis [expr {max($axis, $reach)}]
}
set bank_widest [tcl::mathfunc::max {*}$bank_mim]
set npn_last [expr {-($pair_gap / 2.0 + 3.35)}]
set npn_x [expr {$npn_last - ($npn_columns - 1) * $npn_pitch}]

# Colpitts pair
# Each side is one npn13G2 PCell, its inner ring edge pair_gap / 2 from the axis, the n side its
# mirror image. The emitter strip reaches 0.925 um past the outer emitters, the ring 3.35 um past the inner one.
puts "vco_core: placing the pair"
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

# Emitter strip on Metal2, with its via stack up to TopMetal1
# The stack stops 1.64 um short of the fixed capacitor's top plate, the TopMetal1 space, and
# TopMetal1 rises past the strip to its own minimum width.
set strip_left [expr {$npn_x - 0.925}]
set strip_right [expr {$npn_last + 0.925}]
set stack_right [expr {-($fixed_mim / 2.0 + 0.03 + 1.64)}]
both metal2 $strip_left -0.785 $strip_right 0.77
both_stack 2 6 $strip_left -0.785 $stack_right 0.77
set emitter_top [expr {-0.785 + 1.64}]
both metal6 $strip_left -0.785 $stack_right $emitter_top

# Fixed capacitor across the axis
# Its top plate joins emitp on TopMetal1, its bottom plate emitn on Metal5.
place cap_cmim_fixed [expr {-$fixed_mim / 2.0}] [expr {-$fixed_mim / 2.0}]
draw metal6 $stack_right -0.785 [expr {$fixed_mim / 2.0 + 0.03}] $emitter_top
draw metal5 [expr {$fixed_mim / 2.0 + 0.5}] -0.785 [expr {-$stack_right}] 0.77

# Band bank
# The bits sit in rows under the pair, bit 2 nearest. Each switch is split into two halves,
# the second turned by 180 degrees across the axis with its source and drain exchanged, so
# that both switch nodes see the same layout. Each capacitor's bottom plate faces its switch.
set row_edge [expr {-3.33 - $jumper_depth - 0.6}]
foreach bit {2 1 0} {
    set mim [lindex $bank_mim $bit]
    set fingers [lindex $half_fingers $bit]
    set finger_width [lindex $finger_widths $bit]
    set half_width [lindex $half_widths $bit]
    set height [expr {max($mim + 1.2 + $plate_space, [lindex $switch_heights $bit] + 2.0, \
        2 * ($strap_offset + $bank_strap_height) + $plate_space)}]
    set y [expr {$row_edge - $height / 2.0}]
    set row_edge [expr {$row_edge - $height}]

    # Capacitors, top plate towards the base
    set mim_x [expr {-($axis + 0.6 + $mim / 2.0)}]
    place cap_cmim_bank$bit [expr {$mim_x - $mim / 2.0}] [expr {$y - $mim / 2.0}]
    place cap_cmim_bank$bit [expr {-$mim_x - $mim / 2.0}] [expr {$y - $mim / 2.0}]
    set bank_y($bit) $y
    set plate_top [expr {$y + $mim / 2.0 + 0.6}]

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

    # Switch straps: sw_p above the centre line, sw_n below, each on a via stack to its bottom plate
    set strap_low [expr {$y + $strap_offset}]
    set strap_high [expr {$y + $finger_width / 2.0 - 0.12}]
    set pad_high [expr {min($strap_low + $bank_strap_height, $plate_top - 0.05)}]
    set via_right [expr {$left - $half_width - 0.3}]
    set via_left [expr {$via_right - $via_pad}]
    set last_p [expr {-$left + ($fingers / 2.0 - 1) * $switch_pitch}]
    draw metal2 $via_left $strap_low [expr {$last_p + 0.13}] $strap_high
    draw metal2 [expr {-$via_left}] [expr {2 * $y - $strap_low}] [expr {-$last_p - 0.13}] [expr {2 * $y - $strap_high}]
    stack 2 5 $via_left $strap_low $via_right $pad_high
    stack 2 5 [expr {-$via_left}] [expr {2 * $y - $strap_low}] [expr {-$via_right}] [expr {2 * $y - $pad_high}]
    draw metal5 [expr {-($axis + 0.3)}] $strap_low $via_left $pad_high
    draw metal5 [expr {$axis + 0.3}] [expr {2 * $y - $strap_low}] [expr {-$via_left}] [expr {2 * $y - $pad_high}]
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
    tag sw${bit}p metal2 [expr {($via_left + $via_right) / 2.0}] [expr {($strap_low + $pad_high) / 2.0}]
    tag sw${bit}n metal2 [expr {-($via_left + $via_right) / 2.0}] [expr {2 * $y - ($strap_low + $pad_high) / 2.0}]

    # Substrate ties above and below the switch
    foreach side {1 -1} {
        set tie [expr {$y + $side * ([lindex $switch_heights $bit] / 2.0 + 0.55)}]
        tie psd psc [expr {$left - $half_width}] [expr {$tie - 0.18}] [expr {-$left + $half_width}] [expr {$tie + 0.18}]
        lappend ties $tie
    }
}
set bank_bottom $row_edge
tag gnd metal1 0 [lindex $ties 0]

# Base jumper and sheet
# From the inner end of the base wire a via stack runs down past the ring, and a TopMetal1
# sheet over it joins the top plates of the bank capacitors. TopMetal1 keeps 1.64 um from the
# emitter's, so the sheet starts that far under the emitter strip. Metal2 to Metal5 keep 0.24 um
# from the emitter strip, the space beside a line wider than 0.39 um over a run of more than 1 um.
set sheet_right [expr {-($axis + 0.57)}]
set sheet_left [expr {-($axis + 0.6 + $bank_widest + 0.03)}]
set jumper_bottom [expr {-3.33 - $jumper_depth}]
set jumper_top [expr {-0.785 - 0.24}]
set sheet_top [expr {-0.785 - 1.64}]
both metal1 $sheet_left [expr {-$base_depth}] $sheet_right -1.02
both via1 [expr {$sheet_left + 0.05}] [expr {-$base_depth + 0.05}] [expr {$sheet_right - 0.05}] -1.07
foreach level {2 3 4 5} {
    both metal$level $sheet_left $jumper_bottom $sheet_right $jumper_top
}
foreach level {2 3 4} {
    both via$level [expr {$sheet_left + 0.05}] [expr {$jumper_bottom + 0.05}] [expr {$sheet_right - 0.05}] -1.07
}
both via5 [expr {$sheet_left + 0.32}] [expr {$jumper_bottom + 0.32}] [expr {$sheet_right - 0.32}] [expr {$sheet_top - 0.32}]
set sheet_bottom [expr {$bank_y(0) - [lindex $bank_mim 0] / 2.0 - 0.03}]
both metal6 $sheet_left $sheet_bottom $sheet_right $sheet_top

# Varactor capacitors, outboard of the bank
# Each sits 0.6 um under the emitter stack, its bottom plate clear of the base jumper.
set varactor_plate [expr {$varactor_mim + 1.2}]
set varactor_x [expr {-($axis + $bank_widest + 1.2 + $plate_gap + $varactor_plate / 2.0)}]
set varactor_top [expr {-0.785 - 0.6}]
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
# TopMetal1 over the emitter stack, and from its outer part down over the whole top plate of the
# varactor capacitor. The lower part keeps 1.64 um from the bank's sheet.
set sheet_inset 0.8
set emitter_right [expr {$varactor_x + $varactor_plate / 2.0 - $sheet_inset}]
set emitter_left [expr {min($strip_left, $varactor_x - $varactor_plate / 2.0 + $sheet_inset)}]
set emitter_bottom [expr {$plate_bottom + $sheet_inset}]
if {$sheet_left - $emitter_right < 1.64} {
    error "vco_core: the emitter sheet comes within 1.64 um of the bank's"
}
both metal6 $emitter_left $emitter_bottom $emitter_right $emitter_top

# Port labels
set base_middle [expr {-($base_depth + 1.02) / 2.0}]
tag rail metal1 0 [expr {$rail_top - $rail_bar / 2.0}]
tag basep metal1 [expr {($sheet_left + $sheet_right) / 2.0}] $base_middle
tag basen metal1 [expr {-($sheet_left + $sheet_right) / 2.0}] $base_middle
set strip_middle [expr {($strip_left + $strip_right) / 2.0}]
tag emitp metal2 $strip_middle 0
tag emitn metal2 [expr {-$strip_middle}] 0

# Write the GDS
select top cell
puts "vco_core: box [box values] um"
gds write $build/vco_core.gds
puts "vco_core: wrote $build/vco_core.gds"
quit -noprompt
