# Switched capacitor bank of the odilc tank, from the kit's device generators

drc off
cellname create bank
load bank
box values 0 0 0 0

set row_pitch 12.4
set rows 8
set top [expr {$rows * $row_pitch}]

# geometry helpers (um)
# A unit is drawn in u, its distance outwards from the tank bus, so that one
# procedure draws the left units (side -1) and their mirror images on the right.
proc paint_at {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc unit_x {u} {
    global side
    return [expr {$side * (7.3 + $u)}]
}

proc unit_y {y} {
    global flip row_y row_pitch
    if {$flip} {
        return [expr {$row_y + $row_pitch - $y}]
    }
    return [expr {$row_y + $y}]
}

# paint in unit coordinates: u outwards, y from the row's bottom
proc upaint {layer u1 y1 u2 y2} {
    paint_at $layer [unit_x $u1] [unit_y $y1] [unit_x $u2] [unit_y $y2]
}

proc place {cell x y orient} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# device x runs outwards on either side
proc uplace {cell u y {turn 0}} {
    global side flip
    if {$turn} {
        set orient 90
    } elseif {$side < 0} {
        set orient h
    } elseif {$flip} {
        set orient v
    } else {
        set orient 0
    }
    place $cell [unit_x $u] [unit_y $y] $orient
}

# m1 to m3 stack
proc ustack {u y} {
    upaint metal1 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    upaint metal2 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    upaint metal3 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    upaint via1 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
    upaint via2 [expr {$u - 0.16}] [expr {$y - 0.16}] [expr {$u + 0.16}] [expr {$y + 0.16}]
}

# m1 to m2 via, with the landing pads on both metals
proc uvia1 {u y} {
    upaint metal1 [expr {$u - 0.19}] [expr {$y - 0.19}] [expr {$u + 0.19}] [expr {$y + 0.19}]
    upaint metal2 [expr {$u - 0.19}] [expr {$y - 0.19}] [expr {$u + 0.19}] [expr {$y + 0.19}]
    upaint via1 [expr {$u - 0.13}] [expr {$y - 0.13}] [expr {$u + 0.13}] [expr {$y + 0.13}]
}

# ports are numbered in the schematic's order
set port_order {p n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss}
proc port_label {name layer x1 y1 x2 y2} {
    global port_order
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    box values ${xa}um ${y1}um ${xb}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# devices
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.66 l 4.66]
set mim_rail [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 8 guard 1 viasrc -60 viadrn +60]
set nsmall [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
set psmall [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0]
set leg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 guard 0]
set rail_leg [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 30 guard 0]
load bank

# column places (u)
set u_mim 3.76
set u_switch 10.6
set u_leg 30.8
set u_nfet 49.0
set u_pfet 53.0
set u_d 52.2
set u_gb 51.2
set u_out 50.2

# inverter rows: 1 d to gb, 2 gb to g, 3 d to h (pfet centres)
set y_inv {1.9 6.0 10.1}

proc draw_unit {} {
    global mim switch nsmall psmall leg
    global u_mim u_switch u_leg u_nfet u_pfet u_d u_gb u_out y_inv

    # MIMs: top plates face the bus, the upper one on the near strip
    uplace $mim $u_mim 9.3
    uplace $mim $u_mim 3.1

    # top plate straps on met4 and vias up to the bus strips
    upaint metal4 -4.3 7.8 1.5 10.8
    upaint via4 -3.9 8.0 -1.7 10.6
    upaint metal4 -1.3 1.6 1.5 4.6
    upaint metal4 -13.2 1.6 -10.3 4.6
    upaint via4 -12.9 1.8 -10.7 4.4

    # the far strap dips to met3 across the gap and under the other strip, which keeps p to n small
    upaint metal3 -10.9 2.85 -0.7 3.35
    upaint metal3 -10.9 2.8 -10.3 3.4
    upaint metal3 -1.3 2.8 -0.7 3.4
    upaint via3 -10.8 2.9 -10.4 3.3
    upaint via3 -1.2 2.9 -0.8 3.3

    # switch, every finger straight up to met3
    # The generator's met1 covers only the 60 % of each finger next to its own strap
    # (viasrc, viadrn), so that no met1 of a runs beside met1 of b for most of the finger
    # height. li1 carries the current over the rest.
    uplace $switch $u_switch 6.2
    set ys 6.2
    for {set j 0} {$j < 9} {incr j} {
        set x [expr {$u_switch - 1.92 + 0.48 * $j}]
        if {$j % 2} {set y0 [expr {$ys + 0.5}]} else {set y0 [expr {$ys - 1.7}]}
        upaint metal1 [expr {$x - 0.13}] [expr {$y0 - 0.06}] [expr {$x + 0.13}] [expr {$y0 + 1.26}]
        upaint via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + 1.2}]
        upaint metal2 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y0 + 1.26}]
        if {$j % 2} {set y2 [expr {$ys + 0.75}]} else {set y2 [expr {$ys - 1.65}]}
        upaint via2 [expr {$x - 0.14}] $y2 [expr {$x + 0.14}] [expr {$y2 + 0.95}]
    }

    # switch gate: both rows of gate contacts to one met2 riser
    set xg [expr {$u_switch + 2.43}]
    upaint metal1 [expr {$u_switch - 1.345}] [expr {$ys + 2.16}] [expr {$u_switch + 2.62}] [expr {$ys + 2.39}]
    upaint metal1 [expr {$u_switch - 1.825}] [expr {$ys - 2.39}] [expr {$u_switch + 2.62}] [expr {$ys - 2.16}]
    uvia1 $xg [expr {$ys + 2.275}]
    uvia1 $xg [expr {$ys - 2.275}]
    upaint metal2 [expr {$xg - 0.16}] [expr {$ys - 2.435}] [expr {$xg + 0.16}] [expr {$ys + 2.435}]
    upaint metal2 [expr {$xg - 0.16}] [expr {$ys - 0.15}] [expr {$xg + 0.34}] [expr {$ys + 0.35}]
    upaint metal3 [expr {$xg - 0.16}] [expr {$ys - 0.15}] [expr {$xg + 0.34}] [expr {$ys + 0.35}]
    upaint via2 [expr {$xg - 0.07}] [expr {$ys - 0.06}] [expr {$xg + 0.25}] [expr {$ys + 0.26}]

    # switch guard ring to the vss strip
    foreach sy {1 -1} {
        set y1 [expr {$ys + $sy * 2.7}]
        set y2 [expr {$ys + $sy * 2.87}]
        upaint viali [expr {$u_switch - 2.0}] $y1 [expr {$u_switch + 2.0}] $y2
        upaint metal1 [expr {$u_switch - 2.1}] [expr {$ys + $sy * 2.67}] 14.6 [expr {$ys + $sy * 3.0}]
    }

    # a and b on met3: from the MIM bottom plates over the switch to the legs
    upaint metal3 6.5 6.9 16.95 8.0
    upaint metal3 16.45 6.9 16.95 11.75
    upaint metal3 6.5 4.4 16.95 5.55
    upaint metal3 16.45 0.65 16.95 5.55

    # bias legs
    # Each 100 um resistor is four 25 um legs in series, folded, so that a, b and h
    # all meet the legs next to the switch.
    foreach y {11.5 10.0 8.5 7.0 5.4 3.9 2.4 0.9} {
        uplace $leg $u_leg $y 1
    }
    ustack 16.7 11.5
    ustack 16.7 0.9
    foreach {ya yb} {11.5 10.0 8.5 7.0 0.9 2.4 3.9 5.4} {
        upaint metal1 43.6 [expr {min($ya, $yb) - 0.125}] 44.3 [expr {max($ya, $yb) + 0.125}]
    }
    foreach {ya yb} {10.0 8.5 2.4 3.9} {
        upaint metal1 16.5 [expr {min($ya, $yb) - 0.125}] 17.2 [expr {max($ya, $yb) + 0.125}]
    }

    # h: one riser to both inner ends of the h legs
    uvia1 18.0 7.0
    uvia1 18.0 5.4
    upaint metal2 17.84 5.24 18.16 10.65
    upaint metal2 17.84 10.15 [expr {$u_out + 0.16}] 10.65

    # g on met3 out to the driver
    upaint metal3 [expr {$u_switch + 2.27}] 6.05 [expr {$u_out + 0.25}] 6.55

    # inverters
    foreach yp $y_inv {
        uplace $psmall $u_pfet $yp
        uplace $nsmall $u_nfet [expr {$yp + 0.545}]
        upaint metal1 [expr {$u_nfet - 0.145}] [expr {$yp + 1.205}] [expr {$u_pfet + 0.145}] [expr {$yp + 1.435}]
        upaint metal1 [expr {$u_nfet + 0.105}] [expr {$yp + 0.1}] [expr {$u_pfet - 0.105}] [expr {$yp + 0.5}]
        upaint metal1 47.3 [expr {$yp + 0.145}] [expr {$u_nfet - 0.105}] [expr {$yp + 0.545}]
    }
    lassign $y_inv y1 y2 y3

    # pfet sources: inverters 1 and 2 to vdd, the off-bias inverter to rail
    upaint metal1 [expr {$u_pfet + 0.105}] [expr {$y1 - 0.6}] 54.6 [expr {$y1 - 0.2}]
    upaint metal1 [expr {$u_pfet + 0.105}] [expr {$y2 - 0.6}] 54.6 [expr {$y2 - 0.2}]
    set xs [expr {$u_pfet + 0.22}]
    upaint metal1 [expr {$xs - 0.14}] [expr {$y3 - 0.75}] [expr {$xs + 0.14}] [expr {$y3 - 0.15}]
    upaint via1 [expr {$xs - 0.13}] [expr {$y3 - 0.7}] [expr {$xs + 0.13}] [expr {$y3 - 0.2}]
    upaint metal2 [expr {$xs - 0.16}] [expr {$y3 - 0.75}] [expr {$xs + 0.16}] [expr {$y3 - 0.15}]
    upaint via2 [expr {$xs - 0.14}] [expr {$y3 - 0.7}] [expr {$xs + 0.14}] [expr {$y3 - 0.2}]

    # d: from the outer edge to the gates of inverters 1 and 3
    uvia1 $u_d [expr {$y1 + 1.32}]
    uvia1 $u_d [expr {$y3 + 1.32}]
    upaint metal2 [expr {$u_d - 0.16}] [expr {$y1 + 1.16}] [expr {$u_d + 0.16}] [expr {$y3 + 1.48}]
    upaint metal2 [expr {$u_d - 0.16}] [expr {$y3 + 1.16}] 56.5 [expr {$y3 + 1.48}]

    # gb: inverter 1 output to inverter 2 gate
    uvia1 $u_gb [expr {$y1 + 0.3}]
    uvia1 $u_gb [expr {$y2 + 1.32}]
    upaint metal2 [expr {$u_gb - 0.16}] [expr {$y1 + 0.14}] [expr {$u_gb + 0.16}] [expr {$y2 + 1.48}]

    # g and h outputs
    ustack $u_out [expr {$y2 + 0.3}]
    uvia1 $u_out [expr {$y3 + 0.3}]
}

# units: even codes on the left, odd on the right, low codes at the bottom
# The right units are also turned upside down. Every row's upper met4 strap then goes
# to p and the lower one to n on both sides, and the two sides' straps can merge.
for {set k 0} {$k < 16} {incr k} {
    set side [expr {($k % 2) ? 1 : -1}]
    set flip [expr {$side > 0}]
    set row_y [expr {($k / 2) * $row_pitch}]
    draw_unit
    set label_y [expr {[lindex $y_inv 2] + 1.32}]
    set y1 [unit_y [expr {$label_y - 0.16}]]
    set y2 [unit_y [expr {$label_y + 0.16}]]
    port_label d$k metal2 [unit_x 56.0] [expr {min($y1, $y2)}] [unit_x 56.5] [expr {max($y1, $y2)}]
}

# dummy MIMs
# Both ends of each MIM column get one, so that every unit MIM has a neighbour
# above and below. Their plates are shorted and tied to vss.
set flip 0
set row_y 0
set y_low -3.1
set y_high [expr {$top + 3.1}]
foreach side {-1 1} {
    foreach y [list $y_low $y_high] {
        uplace $mim $u_mim $y
        upaint metal4 5.0 [expr {$y - 1.0}] 6.7 [expr {$y + 1.0}]
    }
    upaint metal3 3.0 -8.3 4.5 -5.5
    ustack 3.75 -8.0
    upaint metal3 6.5 [expr {$y_high - 0.5}] 14.6 [expr {$y_high + 0.5}]
    ustack 14.3 $y_high
}

# vertical strips, and the bands that join the two sides below the rows
foreach side {-1 1} {
    # switch side vss, run down to the rail bypass
    upaint metal1 14.0 -39.5 14.6 [expr {$y_high + 0.3}]
    # driver ptap and vss
    upaint psubdiff 47.0 0.3 47.6 [expr {$top - 0.3}]
    upaint psubdiffcont 47.2 0.5 47.4 [expr {$top - 0.5}]
    upaint locali 47.1 0.4 47.5 [expr {$top - 0.4}]
    upaint viali 47.2 0.5 47.4 [expr {$top - 0.5}]
    upaint metal1 47.0 -8.5 47.6 [expr {$top - 0.2}]
    # nwell with its ntap and vdd
    upaint nwell 51.0 -14.5 56.0 $top
    upaint nsubdiff 54.5 0.3 55.3 [expr {$top - 0.3}]
    upaint nsubdiffcont 54.7 0.5 55.1 [expr {$top - 0.5}]
    upaint locali 54.6 0.4 55.2 [expr {$top - 0.4}]
    upaint viali 54.7 0.5 55.1 [expr {$top - 0.5}]
    upaint metal1 54.5 -20.5 55.3 [expr {$top - 0.2}]
    upaint via1 54.6 -10.0 55.2 -9.2
    # rail
    upaint metal3 52.9 -20.5 53.6 [expr {$top - 0.2}]
}
paint_at metal1 [unit_x 47.6] -8.5 [expr {-[unit_x 47.6]}] -7.5
paint_at metal2 [unit_x 55.3] -10.1 [expr {-[unit_x 55.3]}] -9.1
paint_at metal3 [unit_x 53.6] -11.7 [expr {-[unit_x 53.6]}] -10.7
paint_at nwell [unit_x 56.0] -14.5 [expr {-[unit_x 56.0]}] -13.0

# rail divider, under the left legs: two legs from rail to vss, one from vdd to rail
set side -1
foreach y {-17.0 -18.6 -20.2} {
    uplace $rail_leg 32.0 $y 1
}
upaint metal1 14.3 -17.125 15.2 -16.875
upaint metal1 47.5 -18.725 48.2 -16.875
ustack 16.2 -18.6
ustack 16.2 -20.2
upaint metal3 15.95 -20.45 16.45 -18.35
upaint metal3 15.95 -18.85 53.6 -18.35
upaint metal1 48.8 -20.325 54.6 -20.075

# rail bypass MIM, under the right legs
set side 1
uplace $mim_rail 31.0 -28.5
upaint metal4 26.0 -20.5 30.0 -10.7
upaint via3 26.3 -11.6 29.7 -10.8
upaint metal3 14.0 -36.5 22.0 -34.5
ustack 14.3 -35.5

# tank bus and ports
paint_at metal5 -6.0 0.0 -3.0 [expr {$top + 3.0}]
paint_at metal5 3.0 0.0 6.0 [expr {$top + 3.0}]

port_label p metal5 -6.0 [expr {$top + 1.0}] -3.0 [expr {$top + 3.0}]
port_label n metal5 3.0 [expr {$top + 1.0}] 6.0 [expr {$top + 3.0}]
port_label vdd metal2 -10.0 -10.1 10.0 -9.1
port_label vss metal1 -10.0 -8.5 10.0 -7.5

select top cell
drc on
drc catchup
drc check
puts "drc count: [drc list count total]"
gds write build/layout/bank.gds
quit -noprompt
