# core: MIM array and switch row of the sampling core, written to build/layout/core.gds

# Capacitor sizes
# C_H and C_B are the values to change; cells/core.spice must list the same units and fractions.
# C_H leaves room for the 1.5 pF that the TA's coupling capacitor and the dump OTA put on the
# history node, and for its wiring here. C_B = C_H - 3 C_R with that effective C_H, less its wiring.
set history_pf 2.9
set buffer_pf 2.5
set rotating_pf 0.5
set unit_side 15.66

set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
set carea [dict get $mim carea]
set cperi [dict get $mim cperi]
set unit_ff [expr {$carea * $unit_side * $unit_side + 4 * $cperi * $unit_side}]

# whole units and the side of one fractional unit
proc split_units {pf} {
    global unit_ff carea cperi
    set units [expr {int(1000 * $pf / $unit_ff)}]
    set fraction_ff [expr {1000 * $pf - $units * $unit_ff}]
    set side [expr {round(100 * (sqrt(4 * $cperi * $cperi + $carea * $fraction_ff) - 2 * $cperi) / $carea) / 100.0}]
    list $units $side
}
lassign [split_units $history_pf] history_units history_fraction_side
lassign [split_units $buffer_pf] buffer_units buffer_fraction_side
puts "core: C_H = $history_units units + $history_fraction_side um, C_B = $buffer_units units + $buffer_fraction_side um"

# Rotating capacitors in common centroid
# Side p or n, bank a or b, slot 0 to 3, in one row above the switches, so that every strip is
# equally short. Each bank is symmetric about the centre, and each slot's four units sit together.
set rotating_map {pa0 nb0 pb0 na0 na1 pb1 nb1 pa1 pa2 nb2 pb2 na2 na3 pb3 nb3 pa3}

# C_H and C_B above the rotating row
# The second row is the first turned about the centre, with the fractions swapped, so each side's
# C_H and C_B have their centroid at the middle of the array. C_H's fifth unit leaves one row a
# unit less its fraction, which moves that centroid by about 2 um. Side p holds the upper left and the
# lower right, side n the other two quarters. C_B takes the outer sites and the spare sites (a dash,
# drawn as a dummy) the inner ones, because every unit that a collector passes over on its way out
# adds about 5 fF to its net.
set group_map {
    {b_p b_p hf_p h_p h_p - - - - - - h_n h_n hf_n b_n b_n}
    {b_n b_n bf_n h_n h_n h_n - - - - h_p h_p h_p bf_p b_p b_p}
}

# Pitches and strip tracks
# The four met5 tracks of a site sit 4.38 um apart, where every via4 lands wholly inside the
# unit's top-plate contacts: a via4 across their edge breaks Magic's MiM contact width rule.
set pitch_x 17.52
set pitch_y 17.06
set tracks {-7.37 -2.99 1.39 5.77}
set output build/layout/core.gds

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {port make}
}

proc gendef {generator params} {
    box 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$params
    select cell scratch
    set def [lindex [cellname list children core] 0]
    delete
    return $def
}

units microns
drc off
load core

# Device cells
dict set mim w $unit_side
dict set mim l $unit_side
set unit_def [gendef sky130_fd_pr__cap_mim_m3_1 $mim]
dict set mim w $history_fraction_side
dict set mim l $history_fraction_side
set fraction_def(h) [gendef sky130_fd_pr__cap_mim_m3_1 $mim]
dict set mim w $buffer_fraction_side
dict set mim l $buffer_fraction_side
set fraction_def(b) [gendef sky130_fd_pr__cap_mim_m3_1 $mim]

set nfet [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set nfet l 0.15
foreach width {2 1} {
    dict set nfet w $width
    set nfet_def($width) [gendef sky130_fd_pr__nfet_01v8 $nfet]
}

# Array map
# Three active rows of sixteen sites inside a ring of dummies: C_H and C_B in rows 1 and 2,
# the rotating capacitors in row 3.
set columns 18
set rows 5
set array_width [expr {$columns * $pitch_x}]
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set site($column,$row) dummy
    }
}
foreach side {p n} {
    set count(h_$side) 0
    set count(b_$side) 0
}
for {set row 1} {$row <= 2} {incr row} {
    set column 1
    foreach code [lindex $group_map [expr {$row - 1}]] {
        if {$code ne "-"} {
            set kind [string index $code 0]
            set side [string index $code end]
            if {[string index $code 1] eq "f"} {
                set site($column,$row) "$kind c${kind}f_$side"
            } else {
                set site($column,$row) "$kind c$kind$count(${kind}_$side)_$side"
                incr count(${kind}_$side)
            }
        }
        incr column
    }
}
set column 1
foreach code $rotating_map {
    set side [string index $code 0]
    set bank [string index $code 1]
    set slot [string index $code 2]
    set site($column,3) "r$bank$slot cr$bank${slot}_$side"
    incr column
}

proc site_x {column} {global pitch_x; expr {($column + 0.5) * $pitch_x}}
proc site_y {row} {global pitch_y rows; expr {($rows - $row - 0.5) * $pitch_y}}

# Switch row
# Per rotating capacitor a slice of four switches under its strip, each with its phase lines above
# and its source lines below. Lines run on met3, jumpers on met2. Phase lines end at the last
# switch. Each pair of source lines runs the whole width between a vss shield above and one below,
# so the phase lines of its own stage and of the next couple into side p and side n alike.
set stages {
    {s 2 {sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3} {h_p h_n}}
    {t 1 {share0 share1} {b_p b_n}}
    {r 1 {reset0 reset1} {vcm}}
    {p 1 {pre0 pre1} {d_p d_n}}
}
set strip_track 2
set first_strip [expr {[site_x 1] + [lindex $tracks $strip_track]}]
set last_strip [expr {[site_x 16] + [lindex $tracks $strip_track]}]
set slice_left [expr {$first_strip - 2.6}]
set slice_right [expr {$last_strip + 0.5}]
set switch_top -6.0
set line_left 1.0
set line_right [expr {$array_width - 1.0}]
set vss_left [expr {$slice_left - 3.0}]
set vss_right [expr {$array_width - $vss_left}]
set shields {}
set shield_pitch 1.8
set pair_pitch 2.3
set y $switch_top
set stage_index 0
foreach stage $stages {
    lassign $stage prefix width phases buses
    foreach name $phases {
        set y [expr {$y - 1.0}]
        set line_y($name) $y
        rect m3 $line_left [expr {$y - 0.25}] $slice_right [expr {$y + 0.25}]
        pin $name m3 $line_left [expr {$y - 0.25}] [expr {$line_left + 0.5}] [expr {$y + 0.25}]
    }
    set y [expr {$y - 1.0 - $width / 2.0 - 1.0}]
    set device_y($stage_index) $y
    set y [expr {$y - $width / 2.0 - 1.0}]
    if {[llength $buses] == 2} {
        set y [expr {$y - 1.0}]
        lappend shields $y
        set y [expr {$y - $shield_pitch}]
        set line_y([lindex $buses 0]) $y
        set y [expr {$y - $pair_pitch}]
        set line_y([lindex $buses 1]) $y
        set y [expr {$y - $shield_pitch}]
        lappend shields $y
    } else {
        set y [expr {$y - 1.5}]
        set line_y($buses) $y
    }
    foreach name $buses {
        set y_bus $line_y($name)
        rect m3 $line_left [expr {$y_bus - 0.4}] $line_right [expr {$y_bus + 0.4}]
        # side p leaves at the left edge, side n at the right
        if {[string match *_n $name]} {
            pin $name m3 [expr {$line_right - 0.8}] [expr {$y_bus - 0.4}] $line_right [expr {$y_bus + 0.4}]
        } else {
            pin $name m3 $line_left [expr {$y_bus - 0.4}] [expr {$line_left + 0.8}] [expr {$y_bus + 0.4}]
        }
    }
    set y [expr {$y - 1.0}]
    incr stage_index
}
set switch_bottom $y

foreach y $shields {
    rect m3 $line_left [expr {$y - 0.25}] $line_right [expr {$y + 0.25}]
}

for {set column 1} {$column <= 16} {incr column} {
    set row 3
    lassign $site($column,$row) kind unit
    set bank [string index $kind 1]
    set slot [string index $kind 2]
    set side [string index $unit end]
    set bank_index [expr {$bank eq "a" ? 0 : 1}]
    set strip_x [expr {[site_x $column] + [lindex $tracks $strip_track]}]
    set x [expr {$strip_x - 1.6}]

    # gates and sources of the four switches
    set gates [list s$bank$slot share$bank_index reset$bank_index pre$bank_index]
    set sources [list h_$side b_$side vcm d_$side]
    for {set stage 0} {$stage < 4} {incr stage} {
        lassign [lindex $stages $stage] prefix width
        set yd $device_y($stage)
        set half [expr {$width / 2.0}]
        place $nfet_def($width) x$prefix$bank${slot}_$side $x $yd

        # drain to the capacitor line
        rect m1 [expr {$x + 0.105}] [expr {$yd - 0.22}] [expr {$strip_x + 0.22}] [expr {$yd + 0.22}]
        rect via1 [expr {$strip_x - 0.16}] [expr {$yd - 0.16}] [expr {$strip_x + 0.16}] [expr {$yd + 0.16}]

        # source down to its line
        set source_x [expr {$x - 1.6}]
        set target $line_y([lindex $sources $stage])
        rect m1 [expr {$source_x - 0.22}] [expr {$yd - 0.22}] [expr {$x - 0.105}] [expr {$yd + 0.22}]
        rect via1 [expr {$source_x - 0.16}] [expr {$yd - 0.16}] [expr {$source_x + 0.16}] [expr {$yd + 0.16}]
        rect m2 [expr {$source_x - 0.23}] [expr {$target - 0.3}] [expr {$source_x + 0.23}] [expr {$yd + 0.23}]
        rect via2 [expr {$source_x - 0.18}] [expr {$target - 0.18}] [expr {$source_x + 0.18}] [expr {$target + 0.18}]

        # the unused lower gate pad is too small alone
        rect m1 [expr {$x - 0.145}] [expr {$yd - $half - 0.48}] [expr {$x + 0.145}] [expr {$yd - $half - 0.16}]

        # gate up to its phase line
        set target $line_y([lindex $gates $stage])
        set pad [expr {$yd + $half + 0.16}]
        rect m1 [expr {$x - 0.22}] $pad [expr {$x + 0.22}] [expr {$pad + 0.54}]
        rect via1 [expr {$x - 0.16}] [expr {$pad + 0.2}] [expr {$x + 0.16}] [expr {$pad + 0.52}]
        rect m2 [expr {$x - 0.23}] [expr {$pad + 0.15}] [expr {$x + 0.23}] [expr {$target + 0.3}]
        rect via2 [expr {$x - 0.18}] [expr {$target - 0.18}] [expr {$x + 0.18}] [expr {$target + 0.18}]

        # guard ring to the vss rail on both sides of the switch
        set ring [expr {$yd - $half - 0.87}]
        foreach tie [list [expr {$x - 1.3}] [expr {$x + 1.3}]] {
            rect mcon [expr {$tie - 0.115}] [expr {$ring - 0.03}] [expr {$tie + 0.115}] [expr {$ring + 0.2}]
        }
    }

    # capacitor line up to the strip
    rect m2 [expr {$strip_x - 0.23}] [expr {$device_y(3) - 0.23}] [expr {$strip_x + 0.23}] [expr {$switch_top + 1.0}]
    rect via2 [expr {$strip_x - 0.18}] [expr {$switch_top + 0.5}] [expr {$strip_x + 0.18}] [expr {$switch_top + 0.86}]
    rect m3 [expr {$strip_x - 0.35}] [expr {$switch_top + 0.3}] [expr {$strip_x + 0.35}] [expr {$switch_top + 1.9}]
    rect via3 [expr {$strip_x - 0.2}] [expr {$switch_top + 1.3}] [expr {$strip_x + 0.2}] [expr {$switch_top + 1.7}]
    rect m4 [expr {$strip_x - 0.85}] [expr {$switch_top + 1.0}] [expr {$strip_x + 0.85}] [expr {$switch_top + 3.6}]
    rect via4 [expr {$strip_x - 0.6}] [expr {$switch_top + 2.2}] [expr {$strip_x + 0.6}] [expr {$switch_top + 3.4}]

    # strip on met5 up to a via near the unit's lower edge
    set contact_y [expr {[site_y $row] - 6.5}]
    rect via4 [expr {$strip_x - 0.6}] [expr {$contact_y - 0.6}] [expr {$strip_x + 0.6}] [expr {$contact_y + 0.6}]
    rect m5 [expr {$strip_x - 0.8}] [expr {$switch_top + 2.0}] [expr {$strip_x + 0.8}] [expr {$contact_y + 0.8}]
    pin r[string range $unit 2 end] m5 [expr {$strip_x - 0.8}] [expr {$switch_top + 2.0}] [expr {$strip_x + 0.8}] [expr {$switch_top + 3.6}] 0
}

# vss grid
# Every stage's guard rings share an li strip with two contacts per switch under an m1 rail.
# The rails, the shields and the bottom-plate sheet meet in a strap at each end of the row.
for {set stage 0} {$stage < 4} {incr stage} {
    set half [expr {[lindex $stages $stage 1] / 2.0}]
    set ring [expr {$device_y($stage) - $half - 0.87}]
    rect li [expr {$vss_left - 0.3}] [expr {$ring - 0.1}] [expr {$vss_right + 0.3}] [expr {$ring + 0.27}]
    rect m1 [expr {$vss_left - 0.3}] [expr {$ring - 0.1}] [expr {$vss_right + 0.3}] [expr {$ring + 0.24}]
}
foreach strap [list $vss_left $vss_right] {
    rect m1 [expr {$strap - 0.3}] [expr {$switch_bottom + 0.5}] [expr {$strap + 0.3}] [expr {$switch_top - 0.5}]
    rect m2 [expr {$strap - 0.3}] [expr {$switch_bottom + 0.5}] [expr {$strap + 0.3}] 0.8
    for {set stage 0} {$stage < 4} {incr stage} {
        set y [expr {$device_y($stage) + 1.5}]
        rect via1 [expr {$strap - 0.16}] [expr {$y - 0.16}] [expr {$strap + 0.16}] [expr {$y + 0.16}]
    }
    foreach y $shields {
        rect via2 [expr {$strap - 0.18}] [expr {$y - 0.18}] [expr {$strap + 0.18}] [expr {$y + 0.18}]
    }
    # four vias into the sheet, below the dummies' MiM layer
    rect m2 [expr {$strap - 1.7}] 0.0 [expr {$strap + 1.7}] 0.8
    foreach dx {-1.35 -0.45 0.45 1.35} {
        set x [expr {$strap + $dx}]
        rect via2 [expr {$x - 0.18}] 0.2 [expr {$x + 0.18}] 0.56
    }
}
pin vss m1 [expr {$vss_left - 0.3}] [expr {$switch_bottom + 0.5}] [expr {$vss_left + 0.3}] [expr {$switch_bottom + 1.1}]

# Capacitor array
# One met3 sheet is every bottom plate (vss). Dummies short their top plate to it through
# the unit's own bottom-plate strip on met4.
rect m3 0 0 $array_width [expr {$rows * $pitch_y}]
for {set column 0} {$column < $columns} {incr column} {
    set x [site_x $column]
    for {set row 0} {$row < $rows} {incr row} {
        set y [site_y $row]
        lassign $site($column,$row) kind unit
        if {$kind eq "dummy"} {
            place $unit_def xdummy_${column}_$row $x $y
            rect m4 [expr {$x + 6.8}] [expr {$y - 7.6}] [expr {$x + 8.4}] [expr {$y + 7.6}]
            continue
        }
        if {[string match *f_* $unit]} {
            place $fraction_def($kind) x$unit $x $y
        } else {
            place $unit_def x$unit $x $y
        }
    }
}

# Collectors of C_H and C_B on met5
# Each unit's via sits on its own track, with a short stub to its net's collector, 4 um above
# (C_H) or below (C_B) the row's centre. A collector runs out to the dummy column on its side and
# drops onto its line in the switch row. Upper collectors take the outer tracks, so no drop
# crosses a collector.
set drop_index(1,h) 0
set drop_index(1,b) 1
set drop_index(2,h) 2
set drop_index(2,b) 3
for {set row 1} {$row <= 2} {incr row} {
    set y [site_y $row]
    foreach half {left right} {
        set inner($half,h) {}
        set inner($half,b) {}
    }
    for {set column 1} {$column <= 16} {incr column} {
        lassign $site($column,$row) kind unit
        if {$kind ni {h b}} continue
        set half [expr {$column <= 8 ? "left" : "right"}]
        set node_side($half) [string index $unit end]
        set track [expr {$kind eq "h" ? 1 : 2}]
        set via_x [expr {[site_x $column] + [lindex $tracks $track]}]
        set collector_y [expr {$kind eq "h" ? $y + 4.0 : $y - 4.0}]
        rect via4 [expr {$via_x - 0.6}] [expr {$y - 0.6}] [expr {$via_x + 0.6}] [expr {$y + 0.6}]
        rect m5 [expr {$via_x - 0.8}] [expr {min($y, $collector_y) - 0.8}] [expr {$via_x + 0.8}] [expr {max($y, $collector_y) + 0.8}]
        lappend inner($half,$kind) $via_x
    }
    foreach half {left right} {
        foreach kind {h b} {
            set collector_y [expr {$kind eq "h" ? $y + 4.0 : $y - 4.0}]
            set drop_x [expr {[site_x 0] + [lindex $tracks $drop_index($row,$kind)]}]
            if {$half eq "left"} {
                set far [tcl::mathfunc::max {*}$inner($half,$kind)]
            } else {
                set drop_x [expr {$array_width - $drop_x}]
                set far [tcl::mathfunc::min {*}$inner($half,$kind)]
            }
            set line $line_y(${kind}_$node_side($half))
            rect m5 [expr {min($drop_x, $far) - 0.8}] [expr {$collector_y - 0.8}] [expr {max($drop_x, $far) + 0.8}] [expr {$collector_y + 0.8}]
            rect m5 [expr {$drop_x - 0.8}] [expr {$line - 0.8}] [expr {$drop_x + 0.8}] [expr {$collector_y + 0.8}]
            rect via3 [expr {$drop_x - 0.2}] [expr {$line - 0.2}] [expr {$drop_x + 0.2}] [expr {$line + 0.2}]
            rect m4 [expr {$drop_x - 0.85}] [expr {$line - 0.85}] [expr {$drop_x + 0.85}] [expr {$line + 0.85}]
            rect via4 [expr {$drop_x - 0.6}] [expr {$line - 0.6}] [expr {$drop_x + 0.6}] [expr {$line + 0.6}]
        }
    }
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
