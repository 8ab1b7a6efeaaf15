# core: MIM array and switch row of the sampling core, written to build/layout/core.gds

# Capacitor sizes
# C_H and C_B are the values to change; cells/core.spice must list the same units and fractions.
# C_H leaves room for the 1.5 pF that the TA's coupling capacitor and the dump OTA put on the
# history node, and for its wiring here. C_B = C_H - 3 C_R with that effective C_H, less its wiring.
set history_pf 3.15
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
# Side p or n, bank a or b, slot 0 to 3. Every row and column holds one unit of each bank,
# and each bank is point-symmetric about the centre.
set rotating_map {
    {pa0 na0 nb0 pb0}
    {nb1 pb1 pa1 na1}
    {na2 pa2 pb2 nb2}
    {pb3 nb3 na3 pa3}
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
# Each side's C_H, C_B and spare sites fill four-row columns, from the outer edge toward the
# rotating block, inside a ring of dummies.
set group_sites [expr {$history_units + 1 + $buffer_units + 1}]
set group_columns [expr {($group_sites + 3) / 4}]
set columns [expr {2 * $group_columns + 6}]
set rows 6
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set site($column,$row) dummy
    }
}
foreach side {p n} {
    set fill {}
    for {set i 0} {$i < $history_units} {incr i} {lappend fill "h ch${i}_$side"}
    lappend fill "h chf_$side"
    for {set i 0} {$i < $buffer_units} {incr i} {lappend fill "b cb${i}_$side"}
    lappend fill "b cbf_$side"
    set index 0
    foreach entry $fill {
        set offset [expr {$index / 4}]
        set column [expr {$side eq "p" ? 1 + $offset : $columns - 2 - $offset}]
        set site($column,[expr {1 + $index % 4}]) $entry
        incr index
    }
}
set rotating_first [expr {1 + $group_columns}]
for {set row 0} {$row < 4} {incr row} {
    for {set i 0} {$i < 4} {incr i} {
        set code [lindex $rotating_map $row $i]
        set side [string index $code 0]
        set bank [string index $code 1]
        set slot [string index $code 2]
        set site([expr {$rotating_first + $i}],[expr {1 + $row}]) "r$bank$slot cr$bank${slot}_$side"
    }
}

proc site_x {column} {global pitch_x; expr {($column + 0.5) * $pitch_x}}
proc site_y {row} {global pitch_y rows; expr {($rows - $row - 0.5) * $pitch_y}}

# Switch row
# Per rotating capacitor a slice of four switches under its strip, each with its phase lines above
# and its source lines below. Lines run on met3, jumpers on met2.
set stages {
    {s 2 {sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3} {h_p h_n}}
    {t 1 {share0 share1} {b_p b_n}}
    {r 1 {reset0 reset1} {vcm}}
    {p 1 {pre0 pre1} {d_p d_n}}
}
set slice_left [expr {[site_x $rotating_first] + [lindex $tracks 0] - 1.6 - 1.0}]
set slice_right [expr {[site_x [expr {$rotating_first + 3}]] + [lindex $tracks 3] + 0.5}]
set switch_top -6.0
set line_left 1.0
set line_right [expr {$columns * $pitch_x - 1.0}]
set y $switch_top
set stage_index 0
foreach stage $stages {
    lassign $stage prefix width phases buses
    foreach name $phases {
        set y [expr {$y - 1.0}]
        set line_y($name) $y
        rect m3 $line_left [expr {$y - 0.25}] $line_right [expr {$y + 0.25}]
        pin $name m3 $line_left [expr {$y - 0.25}] [expr {$line_left + 0.5}] [expr {$y + 0.25}]
    }
    set y [expr {$y - 1.0 - $width / 2.0 - 1.0}]
    set device_y($stage_index) $y
    set y [expr {$y - $width / 2.0 - 1.0}]
    foreach name $buses {
        set y [expr {$y - 1.5}]
        set line_y($name) $y
        set left [expr {[string match *_n $name] ? $slice_left - 1.5 : $line_left}]
        set right [expr {[string match *_p $name] ? $slice_right + 0.5 : $line_right}]
        rect m3 $left [expr {$y - 0.4}] $right [expr {$y + 0.4}]
        pin $name m3 $left [expr {$y - 0.4}] [expr {$left + 0.8}] [expr {$y + 0.4}]
    }
    set y [expr {$y - 1.0}]
    incr stage_index
}
set switch_bottom $y

set vss_x [expr {$slice_left - 3.0}]

for {set i 0} {$i < 4} {incr i} {
    set column [expr {$rotating_first + $i}]
    for {set row 0} {$row < 4} {incr row} {
        lassign $site($column,[expr {1 + $row}]) kind unit
        set bank [string index $kind 1]
        set slot [string index $kind 2]
        set side [string index $unit end]
        set bank_index [expr {$bank eq "a" ? 0 : 1}]
        set strip_x [expr {[site_x $column] + [lindex $tracks $row]}]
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
        }

        # capacitor line up to the strip
        rect m2 [expr {$strip_x - 0.23}] [expr {$device_y(3) - 0.23}] [expr {$strip_x + 0.23}] [expr {$switch_top + 1.0}]
        rect via2 [expr {$strip_x - 0.18}] [expr {$switch_top + 0.5}] [expr {$strip_x + 0.18}] [expr {$switch_top + 0.86}]
        rect m3 [expr {$strip_x - 0.35}] [expr {$switch_top + 0.3}] [expr {$strip_x + 0.35}] [expr {$switch_top + 1.9}]
        rect via3 [expr {$strip_x - 0.2}] [expr {$switch_top + 1.3}] [expr {$strip_x + 0.2}] [expr {$switch_top + 1.7}]
        rect m4 [expr {$strip_x - 0.85}] [expr {$switch_top + 1.0}] [expr {$strip_x + 0.85}] [expr {$switch_top + 3.6}]
        rect via4 [expr {$strip_x - 0.6}] [expr {$switch_top + 2.2}] [expr {$strip_x + 0.6}] [expr {$switch_top + 3.4}]
        set strip_bottom($column,$row) [expr {$switch_top + 2.0}]
    }
}

# Substrate ties
# Each switch's guard ring is joined along its row in li and taken to the vss line on met1.
for {set stage 0} {$stage < 4} {incr stage} {
    set half [expr {[lindex $stages $stage 1] / 2.0}]
    set ring [expr {$device_y($stage) - $half - 0.87}]
    rect li [expr {$vss_x - 0.3}] $ring $slice_right [expr {$ring + 0.17}]
    rect mcon [expr {$vss_x - 0.115}] [expr {$ring - 0.03}] [expr {$vss_x + 0.115}] [expr {$ring + 0.2}]
    rect li [expr {$vss_x - 0.3}] [expr {$ring - 0.1}] [expr {$vss_x + 0.3}] [expr {$ring + 0.27}]
}
rect m1 [expr {$vss_x - 0.3}] [expr {$switch_bottom + 0.5}] [expr {$vss_x + 0.3}] -1.0
rect via1 [expr {$vss_x - 0.16}] -1.8 [expr {$vss_x + 0.16}] -1.48
rect m2 [expr {$vss_x - 0.3}] -1.9 [expr {$vss_x + 0.3}] -1.0
rect via2 [expr {$vss_x - 0.18}] -1.6 [expr {$vss_x + 0.18}] -1.24
rect m3 [expr {$vss_x - 0.4}] -1.8 [expr {$vss_x + 0.4}] 0.5
pin vss m1 [expr {$vss_x - 0.3}] [expr {$switch_bottom + 0.5}] [expr {$vss_x + 0.3}] [expr {$switch_bottom + 1.1}]

# Capacitor array
# One met3 sheet is every bottom plate (vss). Dummies short their top plate to it through
# the unit's own bottom-plate strip on met4.
rect m3 0 0 [expr {$columns * $pitch_x}] [expr {$rows * $pitch_y}]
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
        if {$kind in {h b}} {
            set track [expr {$kind eq "h" ? 1 : 2}]
            set node ${kind}_[string index $unit end]
        } else {
            set track [expr {$row - 1}]
        }
        set strip_x [expr {$x + [lindex $tracks $track]}]
        rect via4 [expr {$strip_x - 0.6}] [expr {$y - 0.6}] [expr {$strip_x + 0.6}] [expr {$y + 0.6}]
        set key $column,$track
        if {![info exists strip_top($key)] || $y > $strip_top($key)} {set strip_top($key) $y}
        if {$kind in {h b}} {set strip_net($key) $node}
    }
}

# Strips on met5
# A rotating strip ends on its slice; a C_H or C_B strip drops onto its line in the switch row.
foreach key [array names strip_top] {
    lassign [split $key ,] column track
    set strip_x [expr {[site_x $column] + [lindex $tracks $track]}]
    set top [expr {$strip_top($key) + 0.8}]
    if {[info exists strip_net($key)]} {
        set line $line_y($strip_net($key))
        rect m3 [expr {$strip_x - 0.4}] [expr {$line - 0.4}] [expr {$strip_x + 0.4}] [expr {$line + 0.4}]
        rect via3 [expr {$strip_x - 0.2}] [expr {$line - 0.2}] [expr {$strip_x + 0.2}] [expr {$line + 0.2}]
        rect m4 [expr {$strip_x - 0.85}] [expr {$line - 0.85}] [expr {$strip_x + 0.85}] [expr {$line + 0.85}]
        rect via4 [expr {$strip_x - 0.6}] [expr {$line - 0.6}] [expr {$strip_x + 0.6}] [expr {$line + 0.6}]
        rect m5 [expr {$strip_x - 0.8}] [expr {$line - 0.8}] [expr {$strip_x + 0.8}] $top
    } else {
        set row [expr {$track + 1}]
        rect m5 [expr {$strip_x - 0.8}] $strip_bottom($column,$track) [expr {$strip_x + 0.8}] $top
        lassign $site($column,$row) kind unit
        pin r[string range $unit 2 end] m5 [expr {$strip_x - 0.8}] $strip_bottom($column,$track) [expr {$strip_x + 0.8}] [expr {$strip_bottom($column,$track) + 1.6}] 0
    }
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
