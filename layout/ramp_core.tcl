# ramp_core drawn with the kit's device generators; `make layout` runs it in batch
# and writes build/layout/ramp_core.gds.

set gds_file build/layout/ramp_core.gds
file mkdir [file dirname $gds_file]

drc off
snap internal
load ramp_core -force

# The generators report a parameter out of range on stderr and then draw something
# else, so every message they print during a call stops the script.
rename puts kit_puts
proc puts {args} {
    if {[lindex $args end-1] eq "stderr"} {
        lappend ::generator_messages [lindex $args end]
    }
    kit_puts {*}$args
}

proc fail {message} {
    kit_puts stderr "ramp_core.tcl: $message"
    exit 1
}

# drawing primitives, in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width/2.}] [expr {$y - $height/2.}] [expr {$x + $width/2.}] [expr {$y + $height/2.}]
}

# via1 on a vertical metal1 stripe, or on a horizontal pad when flat
proc via1 {x y {flat 0}} {
    if {$flat} {
        patch m1 $x $y 0.43 0.26
    } else {
        patch m1 $x $y 0.26 0.43
    }
    patch m2 $x $y 0.26 0.43
    patch via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    patch m2 $x $y 0.32 0.5
    patch m3 $x $y 0.5 0.5
    patch via2 $x $y 0.32 0.32
}

proc via3 {x y} {
    patch m3 $x $y 0.5 0.5
    patch m4 $x $y 0.5 0.5
    patch via3 $x $y 0.4 0.4
}

proc via4 {x y} {
    patch m4 $x $y 1.42 1.42
    patch m5 $x $y 1.6 1.6
    patch via4 $x $y 1.18 1.18
}

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set ::generator_messages {}
    magic::gencell sky130::$type $name {*}$args
    if {[llength $::generator_messages]} {
        fail "$name: [join $::generator_messages {; }]"
    }
}

# trunks: one vertical metal4 line a net, right of the transistor rows

# CMC1 and CMC2 are capacitive nodes of the common-mode loops. CMC1 runs to its own
# trunk left of the rows, and CMC2 to the last one beside VDD, because 9 fF between
# them, or 0.6 fF from CMC1 to OP and ON where buses crossed, turned the measured
# first-stage loop positive.
set trunk_nets {VSS TAIL XP XN YP YN O1P O1N OP ON VBN VBP VBNC VBPC AP AN VDD CMC2}
set trunk_x0 82.0
set index 0
foreach net $trunk_nets {
    set trunk($net) [expr {$trunk_x0 + 1.6*$index}]
    incr index
}
set trunk(CMC1) -3.0
lappend trunk_nets CMC1

proc to_trunk {net y} {
    via3 $::trunk($net) $y
    if {![info exists ::trunk_bottom($net)] || $y < $::trunk_bottom($net)} {
        set ::trunk_bottom($net) $y
    }
}

# transistor rows
#
# Every unit is a single-finger device with its own guard ring. Units abut, so the
# rings merge, and a metal1 strip on the top side of the rings joins them. Source,
# gate and drain go up on metal2 to metal3 buses above the row, which run right to
# the trunks.

proc stub {x y bus_y} {
    rect m2 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $bus_y
    via2 $x $bus_y
}

proc mos_row {name type w l x0 y0 units buses} {
    set pmos [string match *pfet* $type]
    set half_x [expr {$l/2. + 0.715}]
    set half_y [expr {$w/2. + ($pmos ? 0.83 : 0.785)}]
    set stripe_x [expr {$l/2. + 0.145}]
    set gate_y [expr {$w/2. + ($pmos ? 0.32 : 0.275)}]
    set pitch [expr {2*$half_x}]
    set ring_y [expr {$y0 + 2*$half_y}]
    set body [expr {$pmos ? "VDD" : "VSS"}]

    set k 0
    foreach net $buses {
        set bus($net) [expr {$ring_y + 1.3 + 1.3*$k}]
        incr k
    }

    set index 0
    foreach unit $units {
        lassign $unit drain gate source
        set left [expr {$x0 + $index*$pitch}]
        device $name$index $type $left $y0 w $w l $l nf 1 viagt 50
        set cx [expr {$left + $half_x}]
        set cy [expr {$y0 + $half_y}]
        set via_y [expr {$cy + $w/2. - 0.215}]
        via1 [expr {$cx - $stripe_x}] $via_y
        stub [expr {$cx - $stripe_x}] $via_y $bus($source)
        via1 [expr {$cx + $stripe_x}] $via_y
        stub [expr {$cx + $stripe_x}] $via_y $bus($drain)
        via1 $cx [expr {$cy + $gate_y}] 1
        stub $cx [expr {$cy + $gate_y}] $bus($gate)
        incr index
    }
    set right [expr {$x0 + $index*$pitch}]

    # rings to the body bus
    rect m1 [expr {$x0 - 1.0}] [expr {$ring_y - 0.115}] $right [expr {$ring_y + 0.115}]
    via1 [expr {$x0 - 0.6}] $ring_y 1
    stub [expr {$x0 - 0.6}] $ring_y $bus($body)

    foreach net $buses {
        set start [expr {min($x0 - 1.0, $::trunk($net) - 0.4)}]
        set end [expr {max($right, $::trunk($net) + 0.4)}]
        rect m3 $start [expr {$bus($net) - 0.3}] $end [expr {$bus($net) + 0.3}]
        to_trunk $net $bus($net)
    }
    return [expr {$bus([lindex $buses end]) + 1.6}]
}

# four units a repeat, P N N P, so every group is interdigitated about its centre
proc interleave {repeats p_unit n_unit} {
    set units {}
    for {set i 0} {$i < $repeats} {incr i} {
        lappend units $p_unit $n_unit $n_unit $p_unit
    }
    return $units
}

set y 0.0
set y [mos_row tail sky130_fd_pr__nfet_01v8 2 2 0 $y \
    [lrepeat 4 {TAIL VBN VSS}] {VSS TAIL VBN}]
set y [mos_row pair sky130_fd_pr__nfet_01v8_lvt 2 1 0 $y \
    {{VSS VSS VSS} {XN AP TAIL} {XP AN TAIL} {XP AN TAIL} {XN AP TAIL} {VSS VSS VSS}} \
    {VSS TAIL XP XN AP AN}]
set y [mos_row sink sky130_fd_pr__nfet_01v8 2 2 0 $y \
    [interleave 4 {YP CMC1 VSS} {YN CMC1 VSS}] {YP YN VSS CMC1}]
set y [mos_row ncasc sky130_fd_pr__nfet_01v8 6 1 0 $y \
    [interleave 1 {O1P VBNC YP} {O1N VBNC YN}] {VSS YP YN O1P O1N VBNC}]
set y [mos_row driver sky130_fd_pr__nfet_01v8 2.5 0.5 0 $y \
    [interleave 4 {OP O1P VSS} {ON O1N VSS}] {VSS OP ON O1P O1N}]
set y [mos_row cmctl sky130_fd_pr__nfet_01v8 4 2 0 $y \
    [interleave 2 {OP CMC2 VSS} {ON CMC2 VSS}] {VSS OP ON CMC2}]
set y [expr {$y + 1.0}]
set y [mos_row source sky130_fd_pr__pfet_01v8 2 1 0 $y \
    [interleave 5 {XP VBP VDD} {XN VBP VDD}] {VDD XP XN VBP}]
set y [mos_row pcasc sky130_fd_pr__pfet_01v8_lvt 6 1 0 $y \
    [interleave 2 {O1P VBPC XP} {O1N VBPC XN}] {VDD XP XN O1P O1N VBPC}]
set y [mos_row load sky130_fd_pr__pfet_01v8 2 1 0 $y \
    [interleave 12 {OP VBP VDD} {ON VBP VDD}] {OP ON VDD VBP}]
set transistor_top $y

# MIM rows
#
# A 15.66 um unit is 17.52 by 16.06 um. Its top plate goes up on a metal4 tab to
# one of two metal5 lines above the row, its bottom plate down on a metal3 tab to one
# of two metal2 lines below it. Dummies have both plates joined.

set unit_pitch 20.0
set row_pitch 23.5

proc line_y {row_y which} {
    switch $which {
        top1 {return [expr {$row_y + 17.86}]}
        top2 {return [expr {$row_y + 21.46}]}
        bottom1 {return [expr {$row_y - 1.2}]}
        bottom2 {return [expr {$row_y - 2.6}]}
    }
}

proc mim_row {name x0 y0 units} {
    set index 0
    foreach unit $units {
        set left [expr {$x0 + $index*$::unit_pitch}]
        device $name$index sky130_fd_pr__cap_mim_m3_1 $left $y0 w 15.66 l 15.66
        set ox [expr {$left + 8.76}]
        set oy [expr {$y0 + 8.03}]
        set plate_x [expr {$ox - 0.73}]
        if {$unit eq "dummy"} {
            rect m4 [expr {$ox + 6.8}] [expr {$oy - 1.0}] [expr {$ox + 8.4}] [expr {$oy + 1.0}]
        } else {
            lassign $unit top bottom
            set top_y [line_y $y0 $top]
            set tab_x [expr {$plate_x - 3.0}]
            rect m4 [expr {$tab_x - 1.0}] [expr {$oy + 7.0}] [expr {$tab_x + 1.0}] [expr {$top_y + 0.71}]
            via4 $tab_x $top_y
            set bottom_y [line_y $y0 $bottom]
            set tab_x [expr {$plate_x + 3.0}]
            rect m3 [expr {$tab_x - 0.4}] [expr {$bottom_y - 0.25}] [expr {$tab_x + 0.4}] [expr {$oy - 7.5}]
            via2 $tab_x $bottom_y
        }
        incr index
    }
}

proc top_line {x1 x2 y} {
    rect m5 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
}

proc bottom_line {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# CF array: 16 units a side in a checkerboard inside a ring of dummies

set cf_x0 30.0
set cf_y0 [expr {$transistor_top + 12.0}]
set columns 10
set rows 6
set cf_right [expr {$cf_x0 + $columns*$unit_pitch - 2.48}]
set cf_units {{top1 bottom1} {top2 bottom2}}

for {set row 0} {$row < $rows} {incr row} {
    set units {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            lappend units dummy
        } else {
            lappend units [lindex $cf_units [expr {($row + $column) % 2}]]
        }
    }
    set row_y [expr {$cf_y0 + $row*$row_pitch}]
    mim_row cf${row}_ $cf_x0 $row_y $units
    if {$row > 0 && $row < $rows - 1} {
        top_line [expr {$cf_x0 - 5.0}] [expr {$cf_right - 17.52}] [line_y $row_y top1]
        top_line [expr {$cf_x0 + 17.52}] [expr {$cf_right + 5.0}] [line_y $row_y top2]
        bottom_line [expr {$cf_x0 - 8.0}] [expr {$cf_right - 17.52}] [line_y $row_y bottom1]
        bottom_line [expr {$cf_x0 + 17.52}] [expr {$cf_right + 8.0}] [line_y $row_y bottom2]
    }
}

# spines: SP and FP on the left, SN and FN on the right
set first_active [expr {$cf_y0 + $row_pitch}]
set last_active [expr {$cf_y0 + ($rows - 2)*$row_pitch}]
rect m5 [expr {$cf_x0 - 5.0}] [expr {[line_y $first_active top1] - 1.0}] [expr {$cf_x0 - 3.0}] [expr {[line_y $last_active top1] + 1.0}]
rect m5 [expr {$cf_right + 3.0}] [expr {[line_y $first_active top2] - 1.0}] [expr {$cf_right + 5.0}] [expr {[line_y $last_active top2] + 1.0}]
rect m2 [expr {$cf_x0 - 8.0}] [expr {[line_y $first_active bottom1] - 0.4}] [expr {$cf_x0 - 7.2}] [expr {[line_y $last_active bottom1] + 0.4}]
rect m2 [expr {$cf_right + 7.2}] [expr {[line_y $first_active bottom2] - 0.4}] [expr {$cf_right + 8.0}] [expr {[line_y $last_active bottom2] + 0.4}]
set middle [expr {$cf_y0 + $rows*$row_pitch/2.}]
port_label SP m5 [expr {$cf_x0 - 4.0}] [line_y $first_active top1]
port_label SN m5 [expr {$cf_right + 4.0}] [line_y $first_active top2]
port_label FP m2 [expr {$cf_x0 - 7.6}] [line_y $first_active bottom1]
port_label FN m2 [expr {$cf_right + 7.6}] [line_y $first_active bottom2]

# dummy ring: metal3 between neighbours, tied to VSS below the array
set top_row_y [expr {$cf_y0 + ($rows - 1)*$row_pitch}]
for {set column 0} {$column < $columns - 1} {incr column} {
    set gap_x [expr {$cf_x0 + $column*$unit_pitch + 17.52}]
    rect m3 $gap_x $cf_y0 [expr {$gap_x + 2.48}] [expr {$cf_y0 + 16.06}]
    rect m3 $gap_x $top_row_y [expr {$gap_x + 2.48}] [expr {$top_row_y + 16.06}]
}
for {set row 0} {$row < $rows - 1} {incr row} {
    set gap_y [expr {$cf_y0 + $row*$row_pitch + 16.06}]
    rect m3 $cf_x0 $gap_y [expr {$cf_x0 + 17.52}] [expr {$gap_y + $row_pitch - 16.06}]
    rect m3 [expr {$cf_right - 17.52}] $gap_y $cf_right [expr {$gap_y + $row_pitch - 16.06}]
}
rect m3 $cf_x0 [expr {$cf_y0 - 1.5}] $cf_right [expr {$cf_y0 + 0.1}]
to_trunk VSS [expr {$cf_y0 - 0.8}]
set trunk_top(VSS) [expr {$cf_y0 - 0.5}]

# Miller capacitors, 4 units a side, and their nulling resistors, below the rows

set miller_x0 128.0
set miller_y0 -25.0
mim_row miller $miller_x0 $miller_y0 [interleave 2 {top1 bottom1} {top2 bottom2}]
set miller_right [expr {$miller_x0 + 8*$unit_pitch - 2.48}]
set zp_y [line_y $miller_y0 top1]
set zn_y [line_y $miller_y0 top2]
top_line 121.27 $miller_right $zp_y
top_line 116.27 $miller_right $zn_y
set op_y [line_y $miller_y0 bottom1]
set on_y [line_y $miller_y0 bottom2]
bottom_line [expr {$trunk(OP) - 0.4}] $miller_right $op_y
via2 $trunk(OP) $op_y
to_trunk OP $op_y
bottom_line [expr {$trunk(ON) - 0.4}] $miller_right $on_y
via2 $trunk(ON) $on_y
to_trunk ON $on_y

# res_high_po 1.41 um wide; pads 4.68 um above and below the centre
proc nulling_resistor {name x centre_y top_y output} {
    device $name sky130_fd_pr__res_high_po_1p41 $x [expr {$centre_y - 6.325}] l 7.36 viagl 100
    set cx [expr {$x + 1.27}]
    set pad_y [expr {$centre_y + 4.68}]
    via1 $cx $pad_y
    via2 $cx $pad_y
    via3 $cx $pad_y
    via4 $cx $pad_y
    rect m5 [expr {$cx - 1.0}] [expr {$pad_y - 0.8}] [expr {$cx + 1.0}] [expr {$top_y + 1.0}]

    set pad_y [expr {$centre_y - 4.68}]
    via1 $cx $pad_y
    rect m2 [expr {$::trunk($output) - 0.25}] [expr {$pad_y - 0.2}] $cx [expr {$pad_y + 0.2}]
    via2 $::trunk($output) $pad_y
    to_trunk $output $pad_y

    via1 [expr {$cx - 1.27}] $centre_y
    rect m2 [expr {$::trunk(VSS) - 0.25}] [expr {$centre_y - 0.2}] [expr {$cx - 1.27}] [expr {$centre_y + 0.2}]
    via2 $::trunk(VSS) $centre_y
    to_trunk VSS $centre_y
}
nulling_resistor rzp 121.0 -15.0 $zp_y O1P
nulling_resistor rzn 116.0 -18.0 $zn_y O1N

# trunks and their port labels
foreach net $trunk_nets {
    set top [expr {[info exists trunk_top($net)] ? $trunk_top($net) : $transistor_top}]
    rect m4 [expr {$trunk($net) - 0.4}] [expr {$trunk_bottom($net) - 0.5}] [expr {$trunk($net) + 0.4}] $top
    if {$net ni {TAIL XP XN YP YN}} {
        port_label $net m4 $trunk($net) [expr {$transistor_top - 1.0}]
    }
}

# input capacitors: a quad left of the CF array
#
# Ci1P and Ci2P on top and Ci2N and Ci1N below, so Ci1 and Ci2 share a centroid. Each
# pair is mirrored about the quad's vertical axis, with the bottom-plate contacts on the
# outer sides. Top plates meet across the axis and leave along it, and the bottom plates
# leave from the outer corners, P upwards and N downwards.

set quad_x 0.0
set quad_y $middle
set quad_gap 3.0
set ci1 {w 7.64 l 8.84}
set ci2 {w 7.64 l 8.91}

proc quad_unit {name x y size flip} {
    set half_l [expr {[dict get $size l]/2. + 0.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 4.75}] [expr {$y - $half_l}] {*}$size
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc quad_pair {y first second top bottom1 bottom2 direction} {
    set left_x [expr {$::quad_x - $::quad_gap/2. - 4.75}]
    set right_x [expr {$::quad_x + $::quad_gap/2. + 4.75}]
    quad_unit [string tolower c$bottom1] $left_x $y [set ::[lindex $first 0]] 1
    quad_unit [string tolower c$bottom2] $right_x $y [set ::[lindex $second 0]] 0

    set end_y [expr {$y + $direction*12.0}]
    set bridge_y [expr {$y + $direction*2.75}]
    rect m4 [expr {$left_x + 3.0}] [expr {$bridge_y - 0.75}] [expr {$right_x - 3.0}] [expr {$bridge_y + 0.75}]
    rect m4 [expr {$::quad_x - 0.5}] [expr {min($bridge_y, $end_y)}] [expr {$::quad_x + 0.5}] [expr {max($bridge_y, $end_y)}]
    port_label $top m4 $::quad_x $end_y

    set strip_y [expr {$y + $direction*4.0}]
    foreach {x net} [list [expr {$left_x - 4.49}] $bottom1 [expr {$right_x + 4.49}] $bottom2] {
        rect m4 [expr {$x - 0.24}] [expr {min($strip_y, $end_y)}] [expr {$x + 0.24}] [expr {max($strip_y, $end_y)}]
        port_label $net m4 $x $end_y
    }
}

quad_pair [expr {$quad_y + 6.0}] ci1 ci2 TP B1P B2P 1
quad_pair [expr {$quad_y - 6.0}] ci2 ci1 TN B2N B1N -1

# checks and output

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    foreach {rule places} [drc listall why] {
        kit_puts stderr "DRC: $rule ([llength $places])"
    }
    fail "$errors Magic DRC errors"
}
gds write $gds_file
quit -noprompt
