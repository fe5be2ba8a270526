# ------------------------------------------------------------------------------
# dac_core.tcl    common-centroid DAC array and its switches
# ------------------------------------------------------------------------------
# Run in Magic batch with the kit's magicrc; writes build/gds/dac_core.gds.

# A fixed seed keeps the generated devices' cell names the same on every run.
random seed 1
set out "build/gds/dac_core.gds"

# ------------------------------------------------------------------------------
# Drawing helpers (um, on the 5 nm grid)
# ------------------------------------------------------------------------------
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

# box values takes the magicrc's units (um) and, unlike box, prints nothing
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

# Each device is drawn once by the kit's generator in a scratch cell of its
# own, and the top cell places copies by their origin.
set scratch 0
proc device {args} {
    global scratch
    load scratch[incr scratch]
    box values 0 0 0 0
    magic::gencell {*}$args
    set cell [lindex [cellname list children scratch$scratch] 0]
    load dac_core
    return $cell
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Columns: dummy, P side 0..5, dummy, N side 0..5, dummy. Rows: dummy, 0..4,
# dummy. Each active column has a lead channel on its right, five Metal4 leads
# wide, one lead for each row; the leads run the same length from below the
# buses to the top active row, so every unit sees the same crossings and only
# its via position differs.
# The 8.2 um column pitch holds a 4.8 um bottom plate, its tab and the five
# leads, whose vias keep 0.81 um from the MIM (MIM.i). The 5.6 um row pitch
# keeps 1.64 um of TopMetal1 between a unit's contact and a dummy's jumper.
# The P and N arrays sit side by side rather than interleaved: a gradient
# across them scales every bit of a side alike, so the weights keep their
# ratios.
set pitch_x 8.2
set pitch_y 5.6
set x0      12.0
set y0      40.0

proc column_x {i} { global pitch_x x0; return [expr {$x0 + $i * $pitch_x}] }
proc row_y {j}    { global pitch_y y0; return [expr {$y0 + $j * $pitch_y}] }
proc lead_x {i k} { return [expr {[column_x $i] + 2.85 + 0.55 * $k}] }

# Unit assignment, top row first: bit and group (a, b) of every half unit of
# one side. Each bit is point-symmetric about the array centre, and bits 1 to 3
# are so in each group as well.
set plan {
    {3a 3b 2a 2b 3a 3b}
    {3b 2b 1b 1a 2a 3a}
    {3a 3b 0a 0b 3b 3a}
    {3a 2a 1a 1b 2b 3b}
    {3b 3a 2b 2a 3b 3a}
}

proc unit_at {c r} {
    global plan
    return [lindex [lindex $plan [expr {4 - $r}]] $c]
}

# centroid check
foreach bit {0 1 2 3} {
    set sum_c 0.0; set sum_r 0.0; set count 0
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            if {[string index [unit_at $c $r] 0] == $bit} {
                set sum_c [expr {$sum_c + $c}]; set sum_r [expr {$sum_r + $r}]; incr count
            }
        }
    }
    if {$count != (1 << ($bit + 1)) || $sum_c / $count != 2.5 || $sum_r / $count != 2.0} {
        puts stderr "dac_core: bit $bit is not common-centroid ($count units)"
        exit 1
    }
}

set bus_top [expr {[row_y 0] - 3.2}]
set lead_bottom [expr {$bus_top - 6.8}]
set lead_top [expr {[row_y 5] - 1.8}]
set left  2.0
set right [expr {[column_x 14] + 6.0}]

proc bus_y {n} { global bus_top; return [expr {$bus_top - 0.9 * $n}] }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
load dac_core
set unit_cap [device sg13g2::cap_cmim c0 w 3.6 l 3.6]
set pmos_1   [device sg13g2::sg13_lv_pmos p1 w 1 l 0.13 nf 1 topc 1 botc 0]
set pmos_2   [device sg13g2::sg13_lv_pmos p2 w 2 l 0.13 nf 1 topc 1 botc 0]
set nmos_05  [device sg13g2::sg13_lv_nmos n05 w 0.5 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0]
set nmos_1   [device sg13g2::sg13_lv_nmos n1 w 1 l 0.13 nf 1 topc 0 botc 1]
set nmos_2   [device sg13g2::sg13_lv_nmos n2 w 2 l 0.13 nf 1 topc 0 botc 1]
set nmos_top [device sg13g2::sg13_lv_nmos nt w 3 l 0.3 nf 1 topc 0 botc 1]
load dac_core

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
set sides {p 1 n 8}
for {set i 0} {$i < 15} {incr i} {
    for {set j 0} {$j < 7} {incr j} {
        set cx [column_x $i]
        set cy [row_y $j]
        set active [expr {$i != 0 && $i != 7 && $i != 14 && $j != 0 && $j != 6}]
        if {$active} {
            set side [expr {$i < 7 ? "p" : "n"}]
            set c [expr {$i < 7 ? $i - 1 : $i - 8}]
            set r [expr {$j - 1}]
            set unit [unit_at $c $r]
            place $unit_cap C${side}${unit}_${c}_${r} $cx $cy

            # top plate to the TopMetal2 sheet, bottom plate by a tab to lead r
            rect via6 [expr {$cx - 0.95}] [expr {$cy - 0.95}] [expr {$cx + 0.95}] [expr {$cy + 0.95}]
            rect m5 [expr {$cx + 2.3}] [expr {$cy - 2.4}] [expr {$cx + 5.45}] [expr {$cy - 1.8}]
            set lx [lead_x $i $r]
            rect via4 [expr {$lx + 0.04}] [expr {$cy - 2.25}] [expr {$lx + 0.26}] [expr {$cy - 1.95}]

            # lead lands on its bus, two buses a bit (group a, then b)
            set bit [string index $unit 0]
            set group [expr {[string index $unit 1] == "a" ? 0 : 1}]
            set by [bus_y [expr {2 * $bit + $group}]]
            rect via3 [expr {$lx + 0.04}] [expr {$by - 0.35}] [expr {$lx + 0.26}] [expr {$by - 0.05}]
        } else {
            place $unit_cap Cdummy_${i}_${j} $cx $cy

            # dummy shorted: top plate jumped to its own bottom plate
            rect m5 [expr {$cx + 2.3}] [expr {$cy - 0.55}] [expr {$cx + 3.9}] [expr {$cy + 0.55}]
            rect via5 [expr {$cx + 2.9}] [expr {$cy - 0.35}] [expr {$cx + 3.6}] [expr {$cy + 0.35}]
            rect m6 [expr {$cx + 1.5}] [expr {$cy - 0.85}] [expr {$cx + 3.92}] [expr {$cy + 0.85}]

            # ring joined in Metal5
            if {($j == 0 || $j == 6) && $i < 14} {
                rect m5 [expr {$cx + 2.3}] [expr {$cy - 0.55}] [expr {$cx + $pitch_x - 2.3}] [expr {$cy + 0.55}]
            }
            if {($i == 0 || $i == 7 || $i == 14) && $j < 6} {
                rect m5 [expr {$cx - 0.55}] [expr {$cy + 2.3}] [expr {$cx + 0.55}] [expr {$cy + $pitch_y - 2.3}]
            }
        }
    }
}

# leads
foreach i {1 2 3 4 5 6 8 9 10 11 12 13} {
    for {set k 0} {$k < 5} {incr k} {
        set lx [lead_x $i $k]
        rect m4 $lx $lead_bottom [expr {$lx + 0.3}] $lead_top
    }
}

# top-plate sheets in TopMetal2, which lies far above the leads
foreach {side first} $sides {
    set last [expr {$first + 5}]
    rect m7 [expr {[column_x $first] - 2.4}] [expr {[row_y 1] - 2.4}] \
            [expr {[column_x $last] + 5.8}] [expr {[row_y 5] + 2.4}]
}

# ------------------------------------------------------------------------------
# Bottom-plate buses and switches
# ------------------------------------------------------------------------------
# One switch pair (PMOS to VREFP, NMOS to VREFN) for each bit and group sits
# under its side of the array, fed by a Metal2 drop from its bus. The fingers
# of the schematic's switches are drawn as parallel devices.
set p_fingers {1 1 1 1 2 2 4 4}
set p_cells   [list $pmos_1 $pmos_1 $pmos_2 $pmos_2 $pmos_2 $pmos_2 $pmos_2 $pmos_2]
set p_widths  {1 1 2 2 2 2 2 2}
set n_fingers {1 1 1 1 1 1 2 2}
set n_cells   [list $nmos_05 $nmos_05 $nmos_1 $nmos_1 $nmos_2 $nmos_2 $nmos_2 $nmos_2]
set n_widths  {0.5 0.5 1 1 2 2 2 2}

set p_top     [expr {$lead_bottom - 2.5}]
set p_drain   [expr {$p_top - 2.6}]
set vrefp_y   [expr {$p_top - 3.35}]
set vrefn_y   [expr {$p_top - 4.15}]
set n_drain   [expr {$p_top - 4.7}]
set n_bottom  [expr {$p_top - 7.0}]

foreach {side first} $sides {
    set bus_left  [expr {[column_x $first] - 3.2}]
    set bus_right [expr {[column_x [expr {$first + 5}]] + 5.5}]
    for {set n 0} {$n < 8} {incr n} {
        set bit [expr {$n / 2}]
        set group [expr {$n % 2 ? "b" : "a"}]
        set net ${side}${bit}${group}
        set by [bus_y $n]
        rect m3 $bus_left [expr {$by - 0.4}] $bus_right $by

        # drop from the bus to both drain bars
        set px [expr {[column_x $first] - 3.0 + 6.0 * $n}]
        rect m2 $px $n_drain [expr {$px + 0.3}] $by
        rect via2 $px [expr {$by - 0.35}] [expr {$px + 0.3}] [expr {$by - 0.05}]
        rect via2 $px $p_drain [expr {$px + 0.3}] [expr {$p_drain + 0.3}]
        rect via2 $px $n_drain [expr {$px + 0.3}] [expr {$n_drain + 0.3}]

        # PMOS fingers, tops aligned, gate contacts up
        set count [lindex $p_fingers $n]
        set width [lindex $p_widths $n]
        for {set f 0} {$f < $count} {incr f} {
            set c [expr {$px + 1.0 + 1.2 * $f}]
            place [lindex $p_cells $n] Mp_${net}_$f $c [expr {$p_top - $width / 2.0 + 0.095}]
            rect m2 [expr {$c - 0.1}] [expr {$p_top + 0.075}] [expr {$c + 0.1}] [expr {$p_top + 0.85}]
            rect via2 [expr {$c - 0.1}] [expr {$p_top + 0.075}] [expr {$c + 0.1}] [expr {$p_top + 0.365}]
            rect m2 [expr {$c - 0.355}] $p_drain [expr {$c - 0.155}] [expr {$p_top - 0.3}]
            rect via2 [expr {$c - 0.355}] $p_drain [expr {$c - 0.155}] [expr {$p_drain + 0.3}]
            rect m2 [expr {$c + 0.155}] $vrefp_y [expr {$c + 0.355}] [expr {$p_top - 0.3}]
            rect via2 [expr {$c + 0.155}] [expr {$vrefp_y + 0.1}] [expr {$c + 0.355}] [expr {$vrefp_y + 0.4}]
        }
        set last [expr {$px + 1.0 + 1.2 * ($count - 1)}]
        rect m3 $px $p_drain [expr {$last - 0.155}] [expr {$p_drain + 0.3}]
        pin gp${group}_${side}${bit} m3 [expr {$px + 0.6}] [expr {$p_top + 0.075}] \
            [expr {$last + 0.6}] [expr {$p_top + 0.365}]

        # NMOS fingers, bottoms aligned, gate contacts down
        set count [lindex $n_fingers $n]
        set width [lindex $n_widths $n]
        for {set f 0} {$f < $count} {incr f} {
            set c [expr {$px + 1.0 + 1.2 * $f}]
            place [lindex $n_cells $n] Mn_${net}_$f $c [expr {$n_bottom + $width / 2.0 - 0.095}]
            rect m2 [expr {$c - 0.1}] [expr {$n_bottom - 0.85}] [expr {$c + 0.1}] [expr {$n_bottom - 0.075}]
            rect via2 [expr {$c - 0.1}] [expr {$n_bottom - 0.365}] [expr {$c + 0.1}] [expr {$n_bottom - 0.075}]

            # The generator's Metal2 on a 0.5 um finger comes within 0.12 um of
            # its gate pad (M2.b), so that finger is drawn without it and
            # reaches Metal2 above its diffusion.
            set strip [expr {$n_bottom + 0.2}]
            if {$width < 1} {
                set strip [expr {$n_bottom + 0.7}]
                foreach offset {-0.255 0.255} {
                    rect m1 [expr {$c + $offset - 0.13}] [expr {$n_bottom + 0.3}] [expr {$c + $offset + 0.13}] [expr {$n_bottom + 1.05}]
                    rect via1 [expr {$c + $offset - 0.1}] $strip [expr {$c + $offset + 0.1}] [expr {$n_bottom + 1.0}]
                }
            }
            rect m2 [expr {$c - 0.355}] $strip [expr {$c - 0.155}] [expr {$n_drain + 0.3}]
            rect via2 [expr {$c - 0.355}] $n_drain [expr {$c - 0.155}] [expr {$n_drain + 0.3}]
            rect m2 [expr {$c + 0.155}] $strip [expr {$c + 0.355}] [expr {$vrefn_y + 0.4}]
            rect via2 [expr {$c + 0.155}] [expr {$vrefn_y + 0.1}] [expr {$c + 0.355}] [expr {$vrefn_y + 0.4}]
        }
        set last [expr {$px + 1.0 + 1.2 * ($count - 1)}]
        rect m3 $px $n_drain [expr {$last - 0.155}] [expr {$n_drain + 0.3}]
        pin gn${group}_${side}${bit} m3 [expr {$px + 0.6}] [expr {$n_bottom - 0.365}] \
            [expr {$last + 0.6}] [expr {$n_bottom - 0.075}]
    }
}

# reference rails, well and taps along the whole switch row
pin VREFP m3 $left $vrefp_y $right [expr {$vrefp_y + 0.5}]
pin VREFN m3 $left $vrefn_y $right [expr {$vrefn_y + 0.5}]
rect nwell $left [expr {$p_top - 2.31}] $right [expr {$p_top + 1.6}]
rect nsd [expr {$left + 0.5}] [expr {$p_top + 0.8}] [expr {$right - 0.5}] [expr {$p_top + 1.3}]
pin VDDD nsc [expr {$left + 0.7}] [expr {$p_top + 0.87}] [expr {$right - 0.7}] [expr {$p_top + 1.23}]
rect psd $left [expr {$n_bottom - 1.4}] $right [expr {$n_bottom - 0.9}]
pin VSSD psc [expr {$left + 0.2}] [expr {$n_bottom - 1.33}] [expr {$right - 0.2}] [expr {$n_bottom - 0.97}]

# ------------------------------------------------------------------------------
# Top-plate switches
# ------------------------------------------------------------------------------
# Above the middle dummy column: Mout_p, Mcm_p, Mcm_n, Mout_n, two fingers
# each, so PH2 and VCMI are shared by the two inner pairs.
set t_bottom [expr {[row_y 6] + 5.4}]
set t_top    [expr {$t_bottom + 3.0}]
set middle   [column_x 7]
proc switch_x {k} { global middle; return [expr {$middle - 4.9 + 1.4 * $k}] }

for {set k 0} {$k < 8} {incr k} {
    set c [switch_x $k]
    set name [lindex {Mout_p Mout_p Mcm_p Mcm_p Mcm_n Mcm_n Mout_n Mout_n} $k]
    place $nmos_top ${name}_[expr {$k % 2}] $c [expr {$t_bottom + 1.5 - 0.095}]

    # the strip on the upper bars (OUTP, VCMI, OUTN); the other one is the top plate
    set upper [lindex {left left right right left left right right} $k]
    foreach strip {left right} offset {-0.34 0.34} {
        set level [expr {$strip == $upper ? 0.9 : 0.3}]
        set xs [expr {$c + $offset - 0.1}]
        rect m2 $xs [expr {$t_top - 0.3}] [expr {$xs + 0.2}] [expr {$t_top + $level + 0.3}]
        rect via2 $xs [expr {$t_top + $level}] [expr {$xs + 0.2}] [expr {$t_top + $level + 0.3}]
    }
    if {$k < 2 || $k > 5} {
        rect m2 [expr {$c - 0.1}] [expr {$t_bottom - 1.2}] [expr {$c + 0.1}] [expr {$t_bottom - 0.075}]
        rect via2 [expr {$c - 0.1}] [expr {$t_bottom - 1.2}] [expr {$c + 0.1}] [expr {$t_bottom - 0.9}]
    } else {
        rect m2 [expr {$c - 0.1}] [expr {$t_bottom - 0.85}] [expr {$c + 0.1}] [expr {$t_bottom - 0.075}]
        rect via2 [expr {$c - 0.1}] [expr {$t_bottom - 0.365}] [expr {$c + 0.1}] [expr {$t_bottom - 0.075}]
    }
}

pin PH2  m3 [expr {[switch_x 2] - 0.1}] [expr {$t_bottom - 0.365}] [expr {[switch_x 5] + 0.1}] [expr {$t_bottom - 0.075}]
pin PH1D m3 [expr {[switch_x 0] - 0.1}] [expr {$t_bottom - 1.2}] [expr {[switch_x 7] + 0.1}] [expr {$t_bottom - 0.9}]
pin OUTP m3 [expr {[switch_x 0] - 0.44}] [expr {$t_top + 0.9}] [expr {[switch_x 1] - 0.24}] [expr {$t_top + 1.2}]
pin VCMI m3 [expr {[switch_x 2] + 0.24}] [expr {$t_top + 0.9}] [expr {[switch_x 5] - 0.24}] [expr {$t_top + 1.2}]
pin OUTN m3 [expr {[switch_x 6] + 0.24}] [expr {$t_top + 0.9}] [expr {[switch_x 7] + 0.44}] [expr {$t_top + 1.2}]

# substrate tap, joined to VSSD through the substrate
rect psd [expr {[switch_x 0] - 1.5}] [expr {$t_bottom - 2.2}] [expr {[switch_x 7] + 1.5}] [expr {$t_bottom - 1.7}]
rect psc [expr {[switch_x 0] - 1.3}] [expr {$t_bottom - 2.13}] [expr {[switch_x 7] + 1.3}] [expr {$t_bottom - 1.77}]

# top-plate bars and their stacks up to the sheets' straps; the stack steps
# outwards so that no two vias sit on top of each other
proc side_rect {layer sx direction a1 y1 a2 y2} {
    set xa [expr {$sx + $direction * $a1}]
    set xb [expr {$sx + $direction * $a2}]
    rect $layer [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
}

set sy [expr {$t_top + 0.45}]
foreach {side direction} {p -1 n 1} {
    set sx [expr {$side == "p" ? [switch_x 0] - 2.8 : [switch_x 7] + 2.8}]
    set inner [expr {$side == "p" ? [switch_x 3] - 0.24 : [switch_x 4] + 0.24}]
    rect m3 [expr {min($sx, $inner)}] [expr {$t_top + 0.3}] [expr {max($sx, $inner)}] [expr {$t_top + 0.6}]
    side_rect m3   $sx $direction -1.2 [expr {$sy - 1.2}] 1.2 [expr {$sy + 1.2}]
    side_rect via3 $sx $direction -0.9 [expr {$sy - 0.3}] -0.3 [expr {$sy + 0.3}]
    side_rect m4   $sx $direction -1.2 [expr {$sy - 1.2}] 1.2 [expr {$sy + 1.2}]
    side_rect via4 $sx $direction 0.3 [expr {$sy - 0.3}] 0.9 [expr {$sy + 0.3}]
    side_rect m5   $sx $direction -1.2 [expr {$sy - 1.2}] 3.3 [expr {$sy + 1.2}]
    side_rect via5 $sx $direction 1.9 [expr {$sy - 0.45}] 2.8 [expr {$sy + 0.45}]
    side_rect m6   $sx $direction 1.2 [expr {$sy - 1.2}] 5.8 [expr {$sy + 1.2}]
    side_rect via6 $sx $direction 3.6 [expr {$sy - 0.95}] 5.5 [expr {$sy + 0.95}]

    # strap down to the sheet
    side_rect m7   $sx $direction 3.4 [expr {[row_y 5] + 2.0}] 5.7 [expr {$sy + 1.2}]
}

# ------------------------------------------------------------------------------
# Dummy ring to ground
# ------------------------------------------------------------------------------
# The ring's Metal5 steps down to a substrate tap left of the bottom dummy row.
set gx [expr {[column_x 0] - 6.0}]
set gy [row_y 0]
rect m5   $gx [expr {$gy - 0.55}] [expr {[column_x 0] - 2.3}] [expr {$gy + 0.55}]
rect m5   $gx [expr {$gy - 1.2}] [expr {$gx + 2.4}] [expr {$gy + 1.2}]
rect via4 [expr {$gx + 0.3}] [expr {$gy - 0.9}] [expr {$gx + 0.9}] [expr {$gy - 0.3}]
rect m4   $gx [expr {$gy - 1.2}] [expr {$gx + 2.4}] [expr {$gy + 1.2}]
rect via3 [expr {$gx + 1.5}] [expr {$gy - 0.9}] [expr {$gx + 2.1}] [expr {$gy - 0.3}]
rect m3   $gx [expr {$gy - 1.2}] [expr {$gx + 2.4}] [expr {$gy + 1.2}]
rect via2 [expr {$gx + 1.5}] [expr {$gy + 0.3}] [expr {$gx + 2.1}] [expr {$gy + 0.9}]
rect m2   $gx [expr {$gy - 1.2}] [expr {$gx + 2.4}] [expr {$gy + 1.2}]
rect via1 [expr {$gx + 0.3}] [expr {$gy + 0.3}] [expr {$gx + 0.9}] [expr {$gy + 0.9}]
rect m1   $gx [expr {$gy - 1.2}] [expr {$gx + 2.4}] [expr {$gy + 1.2}]
rect psd  [expr {$gx - 0.1}] [expr {$gy - 1.3}] [expr {$gx + 2.5}] [expr {$gy + 1.3}]
rect psc  [expr {$gx + 0.3}] [expr {$gy - 0.9}] [expr {$gx + 2.1}] [expr {$gy - 0.3}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
select top cell
file mkdir [file dirname $out]
gds write $out
puts "dac_core: wrote $out"
quit -noprompt
