proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# grid
set columns 32
set rows 32
set pitch_x 7.0
set pitch_y 7.2
set centre_x [expr {$columns * $pitch_x / 2.0}]
set centre_y [expr {$rows * $pitch_y / 2.0}]
set top_y [expr {$rows * $pitch_y}]
set right_x [expr {$columns * $pitch_x}]

# rows 0, 1, 30 and 31 and columns 0 and 31 hold dummies only
set first_column 1
set last_column 30

# side of each active row, mirrored about the centre so that both sides share the array's centre
set pattern {p n n p p n n p p n n p p n}
for {set k 0} {$k < 14} {incr k} {
    set side([expr {16 + $k}]) [lindex $pattern $k]
    set side([expr {15 - $k}]) [lindex $pattern $k]
}

# unit groups per side, as unit pairs that mirror about the centre
set groups {bit3 4 bit4 8 bit5 16 bit6 32 bit7 64 fb 64 cf 16}

proc site_distance {row column} {
    global pitch_x pitch_y centre_x centre_y
    set dx [expr {($column + 0.5) * $pitch_x - $centre_x}]
    set dy [expr {($row + 0.5) * $pitch_y - $centre_y}]
    return [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}]]
}

# common-centroid placement of one side
proc place_side {which} {
    global side groups first_column last_column placement
    set pairs {}
    foreach row [lsort -integer [array names side]] {
        if {$side($row) ne $which || $row < 16} continue
        for {set column $first_column} {$column <= $last_column} {incr column} {
            lassign [site_distance $row $column] distance angle
            lappend pairs [list $distance $angle $row $column]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    # lsbs take the pairs nearest the centre, the odd unit of bit 0 pairs with a dummy
    set order [list {bit0 dummy} {bit1 bit1} {bit2 bit2} {bit2 bit2}]

    # the rest interleave by smooth weighted round robin, so every group spans every radius
    set total 0
    foreach {group count} $groups {
        set credit($group) 0
        incr total $count
    }
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        foreach {group count} $groups {
            set credit($group) [expr {$credit($group) + $count}]
            if {$best eq "" || $credit($group) > $credit($best)} {set best $group}
        }
        set credit($best) [expr {$credit($best) - $total}]
        lappend order [list $best $best]
    }
    lappend order {dummy dummy} {dummy dummy}

    foreach pair $pairs assignment $order {
        lassign $pair distance angle row column
        lassign $assignment upper lower
        set placement($row,$column) $upper
        set placement([expr {31 - $row}],[expr {31 - $column}]) $lower
    }
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set placement($row,$column) dummy
    }
}
place_side p
place_side n

proc bottom_net {row group} {
    global side
    if {$group eq "dummy"} {return avss}
    set suffix $side($row)
    if {$group eq "cf"} {return [expr {$suffix eq "p" ? "va_n" : "va_p"}]}
    if {$group eq "fb"} {return fb_$suffix}
    return bp[string range $group 3 end]_$suffix
}

# track centres under each row, from the row's lower edge
# C_FB and V_A take the slots beside the avss track, which couple most to the strap, because there
# extra capacitance moves the gain and not the DAC's steps
array set slot {bp1 0.35 bp2 0.85 bp4 1.35 bp3 1.85 bp6 2.35 va 2.85 avss 3.85 fb 4.9 bp0 5.4 bp7 5.9 bp5 6.4}

proc track_key {net} {
    return [lindex [split $net _] 0]
}

# unit cell
proc unit {row column group} {
    global pitch_x pitch_y slot
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect m3 [expr {$x + 0.86}] [expr {$y + 0.7}] [expr {$x + 6.14}] [expr {$y + 6.54}]
    rect mimcap [expr {$x + 1.0}] [expr {$y + 1.4}] [expr {$x + 6.0}] [expr {$y + 6.4}]

    set track [expr {$y + $slot([track_key [bottom_net $row $group]])}]
    rect m2 [expr {$x + 1.1}] [expr {min($y + 0.7, $track - 0.16)}] [expr {$x + 1.5}] [expr {max($y + 1.1, $track + 0.16)}]
    rect via2 [expr {$x + 1.16}] [expr {$y + 0.76}] [expr {$x + 1.44}] [expr {$y + 1.04}]
    rect via1 [expr {$x + 1.17}] [expr {$track - 0.13}] [expr {$x + 1.43}] [expr {$track + 0.13}]

    if {$group eq "dummy"} {
        # a dummy's top plate is tied to its own bottom plate, clear of the strap
        rect m4 [expr {$x + 1.9}] [expr {$y + 0.72}] [expr {$x + 5.8}] [expr {$y + 2.3}]
        rect mimcc [expr {$x + 2.0}] [expr {$y + 1.8}] [expr {$x + 5.7}] [expr {$y + 2.2}]
        rect via3 [expr {$x + 5.34}] [expr {$y + 0.74}] [expr {$x + 5.66}] [expr {$y + 1.06}]
    } else {
        rect mimcc [expr {$x + 1.3}] [expr {$y + 3.64}] [expr {$x + 5.7}] [expr {$y + 4.04}]
    }
}

# one row: units, their tracks and the summing-node strap
proc draw_row {row} {
    global columns pitch_x pitch_y slot side placement spine first_column last_column
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set group $placement($row,$column)
        unit $row $column $group
        set bottom [bottom_net $row $group]
        set x [expr {$column * $pitch_x}]
        if {![info exists reach($bottom)]} {
            set reach($bottom) [list $x $x]
        } else {
            set reach($bottom) [list [lindex $reach($bottom) 0] $x]
        }
    }

    # tracks from the spine to the farthest unit
    foreach bottom [array names reach] {
        lassign $reach($bottom) first last
        set key [track_key $bottom]
        set half [expr {$key eq "avss" ? 0.65 : 0.16}]
        set yc [expr {$y + $slot($key)}]
        if {$bottom eq "avss"} {
            set from [expr {[lindex $spine(avss_p) 0] - 0.2}]
            set to [expr {[lindex $spine(avss_n) 0] + 0.2}]
            rect m1 $from [expr {$yc - $half}] $to [expr {$yc + $half}]
            spine_via avss_p $yc
            spine_via avss_n $yc
            continue
        }
        set xs [lindex $spine($bottom) 0]
        if {$xs < 0} {
            rect m1 [expr {$xs - 0.2}] [expr {$yc - $half}] [expr {$last + 1.6}] [expr {$yc + $half}]
            spine_via $bottom $yc
        } else {
            rect m1 [expr {$first + 1.0}] [expr {$yc - $half}] [expr {$xs + 0.2}] [expr {$yc + $half}]
            spine_via $bottom $yc
        }
    }

    if {[info exists side($row)]} {
        if {$side($row) eq "p"} {
            set from [lindex $spine(sum_p) 0]
            set to [expr {$last_column * $pitch_x + 6.0}]
        } else {
            set from [expr {$first_column * $pitch_x + 1.0}]
            set to [lindex $spine(sum_n) 0]
        }
        rect m4 $from [expr {$y + 3.54}] $to [expr {$y + 4.14}]
    }
}

# spines beside the array, P nets on the left and N nets on the right
set spine_nets {bp0 0.6 bp1 0.6 bp2 0.6 bp3 0.6 bp4 0.8 bp5 1.0 bp6 1.4 bp7 2.0 fb 2.0 va 1.0 avss 2.0}
set spine(sum_p) [list -3.6 1.4]
set spine(sum_n) [list [expr {$right_x + 3.6}] 1.4]
# the bottom-plate spines stand well clear of the summing-node spine, whose fringe reaches past its shield
set offset 14.0
foreach {key width} $spine_nets {
    set offset [expr {$offset + $width / 2.0}]
    foreach which {p n} other {n p} sign {-1 1} edge [list 0 $right_x] {
        set name ${key}_$which
        if {$key eq "va"} {set name va_$other}
        set spine($name) [list [expr {$edge + $sign * $offset}] $width]
    }
    set offset [expr {$offset + $width / 2.0 + 0.8}]
}
set spine_extent $offset

proc spine_via {name yc} {
    global spine spine_low spine_high
    set xc [lindex $spine($name) 0]
    rect m2 [expr {$xc - 0.2}] [expr {$yc - 0.17}] [expr {$xc + 0.2}] [expr {$yc + 0.17}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
    if {![info exists spine_low($name)] || $yc < $spine_low($name)} {set spine_low($name) $yc}
    if {![info exists spine_high($name)] || $yc > $spine_high($name)} {set spine_high($name) $yc}
}

proc draw_spine {name layer low high} {
    global spine
    lassign $spine($name) xc width
    rect $layer [expr {$xc - $width / 2.0}] $low [expr {$xc + $width / 2.0}] $high
}

# transistors
array set kind_layers {
    n  {ndiff ndc psubdiff psc}
    p  {pdiff pdc nsubdiff nsc}
    hn {mvndiff mvndc mvpsubdiff mvpsc}
    hp {mvpdiff mvpdc mvnsubdiff mvnsc}
}

# finger count on the 5 nm grid
proc fingers {width limit} {
    set count [expr {int(ceil($width / $limit - 1e-9))}]
    while {abs(round($width * 200.0 / $count) - $width * 200.0 / $count) > 1e-6} {incr count}
    return $count
}

# fingers up from a horizontal diffusion, gate bar and pad above it, drains to a bar above,
# sources to a bar below, which joins the band's rail when the source is the body
proc fet {x y kind width length limit tie} {
    global kind_layers
    lassign $kind_layers($kind) diffusion contact
    set count [fingers $width $limit]
    set finger [expr {double($width) / $count}]
    set pitch [expr {0.33 + $length}]
    set right [expr {$x + 0.29 + $count * $pitch}]
    set top [expr {$y + $finger}]
    rect $diffusion $x $y $right $top

    set gate_right $x
    for {set i 0} {$i < $count} {incr i} {
        set gate_x [expr {$x + 0.31 + $i * $pitch}]
        rect poly $gate_x [expr {$y - 0.13}] [expr {$gate_x + $length}] [expr {$top + 0.3}]
        set gate_right [expr {$gate_x + $length}]
    }
    rect poly [expr {$x - 0.63}] [expr {$top + 0.25}] $gate_right [expr {$top + 0.58}]
    rect pc [expr {$x - 0.55}] [expr {$top + 0.33}] [expr {$x - 0.38}] [expr {$top + 0.5}]
    rect li [expr {$x - 0.55}] [expr {$top + 0.25}] [expr {$x - 0.38}] [expr {$top + 0.58}]
    rect mcon [expr {$x - 0.55}] [expr {$top + 0.33}] [expr {$x - 0.38}] [expr {$top + 0.5}]
    rect m1 [expr {$x - 0.62}] [expr {$top + 0.26}] [expr {$x - 0.3}] [expr {$top + 0.58}]

    set drain_left ""
    for {set i 0} {$i <= $count} {incr i} {
        set column [expr {$x + 0.06 + $i * $pitch}]
        rect $contact $column [expr {$y + 0.06}] [expr {$column + 0.17}] [expr {$top - 0.06}]
        rect li $column [expr {$y - 0.02}] [expr {$column + 0.17}] [expr {$top + 0.02}]
        rect mcon $column [expr {$y + 0.06}] [expr {$column + 0.17}] [expr {$top - 0.06}]
        if {$i % 2 == 0} {
            rect m1 [expr {$column - 0.03}] [expr {$y - 0.55}] [expr {$column + 0.2}] $top
        } else {
            rect m1 [expr {$column - 0.03}] $y [expr {$column + 0.2}] [expr {$top + 1.07}]
            if {$drain_left eq ""} {set drain_left [expr {$column - 0.03}]}
            set drain_right [expr {$column + 0.2}]
        }
    }
    rect m1 $x [expr {$y - 0.55}] $right [expr {$y - 0.23}]
    rect m1 $drain_left [expr {$top + 0.75}] $drain_right [expr {$top + 1.07}]
    if {$tie} {rect m1 $x [expr {$y - 0.95}] $right [expr {$y - 0.23}]}
    return [dict create right $right gate [list [expr {$x - 0.46}] [expr {$top + 0.26}] [expr {$top + 0.58}]] \
        drain [list $drain_left $drain_right [expr {$top + 0.75}] [expr {$top + 1.07}]] \
        source [list $x $right [expr {$y - 0.55}] [expr {$y - 0.23}]]]
}

# tap strip and m1 rail along a band, and the well for pmos bands
proc band {kind x1 x2 y height} {
    global kind_layers
    lassign $kind_layers($kind) diffusion contact tap tap_contact
    rect $tap $x1 [expr {$y - 1.3}] $x2 [expr {$y - 0.96}]
    rect $tap_contact [expr {$x1 + 0.12}] [expr {$y - 1.215}] [expr {$x2 - 0.12}] [expr {$y - 1.045}]
    rect li $x1 [expr {$y - 1.3}] $x2 [expr {$y - 0.96}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 1.215}] [expr {$x2 - 0.12}] [expr {$y - 1.045}]
    rect m1 $x1 [expr {$y - 1.35}] $x2 [expr {$y - 0.9}]
    if {$kind eq "p"} {rect nwell [expr {$x1 - 0.4}] [expr {$y - 1.7}] [expr {$x2 + 0.4}] [expr {$y + $height + 0.5}]}
    if {$kind eq "hp"} {rect nwell [expr {$x1 - 0.6}] [expr {$y - 1.9}] [expr {$x2 + 0.6}] [expr {$y + $height + 0.6}]}
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vertical m2 riser at x through m1 landings, each a list {y1 y2}, from low to high
proc riser {x landings low high} {
    set spans {}
    foreach landing [lsort -real -index 0 $landings] {
        lassign $landing y1 y2
        if {[llength $spans] > 0 && $y1 - [lindex $spans end 1] < 0.5} {
            lset spans end 1 [expr {max($y2, [lindex $spans end 1])}]
        } else {
            lappend spans [list $y1 $y2]
        }
    }
    foreach span $spans {
        lassign $span y1 y2
        rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        via1_at $x [expr {($y1 + $y2) / 2.0}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    rect m2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# landing that joins a drain bar to a riser at x
proc drain_landing {device x} {
    lassign [dict get $device drain] x1 x2 y1 y2
    rect m1 [expr {min($x1, $x - 0.16)}] $y1 [expr {max($x2, $x + 0.16)}] $y2
    return [list $y1 $y2]
}

proc gate_landing {device} {
    return [lrange [dict get $device gate] 1 2]
}

# bottom-plate drivers, as in the schematic: two slow inverters, pre-driver and driver per bit
set predriver {{0.42 1.05} {0.42 1.05} {0.42 1.05} {0.42 1.05} {0.62 1.55} {1.25 3.12} {2.5 6.25} {5.0 12.5}}
set driver {{0.42 1.05} {0.42 1.05} {0.62 1.55} {1.25 3.12} {2.5 6.25} {5.0 12.5} {10.0 25.0} {20.0 50.0}}

proc driver_slice {x bit} {
    global predriver driver base_n base_avdd base_vref
    set stages [list [list 0.5 0.42 1.0 $base_avdd] [list 0.5 0.42 1.0 $base_avdd] \
        [list 0.15 {*}[lindex $predriver $bit] $base_avdd] [list 0.15 {*}[lindex $driver $bit] $base_vref]]
    set previous {}
    set column $x
    foreach stage $stages {
        lassign $stage length wn wp base_p
        set n [fet $column $base_n n $wn $length 2.5 1]
        set p [fet $column $base_p p $wp $length 2.5 1]
        set gate_x [expr {$column - 0.46}]
        set landings [list [gate_landing $n] [gate_landing $p]]
        if {$previous eq ""} {
            set input_x $gate_x
            riser $gate_x $landings [expr {$base_n - 4.0}] [expr {$base_n - 4.0}]
        } else {
            lassign $previous n_previous p_previous
            lappend landings [drain_landing $n_previous $gate_x] [drain_landing $p_previous $gate_x]
            riser $gate_x $landings 1e9 -1e9
        }
        set previous [list $n $p]
        set column [expr {max([dict get $n right], [dict get $p right]) + 1.4}]
    }
    set output_x [expr {$column - 0.6}]
    lassign $previous n_last p_last
    set landings [list [drain_landing $n_last $output_x] [drain_landing $p_last $output_x]]
    return [list $input_x $output_x $landings [expr {$column + 0.6}]]
}

# feedback chopper: level shifter, two pvdd buffers per phase and four transmission gates
# each column: n device, p device, their gates, the shared drain and source (tie: on the rails)
set chopper_columns {
    {{hn 4 0.5 2.5}   {hp 0.42 1.0 2.5} chop ls_y ls_x tie}
    {{hn 4 0.5 2.5}   {hp 0.42 1.0 2.5} inb ls_x ls_y tie}
    {{hn 1 0.5 2.5}   {hp 2 0.5 2.5}    ls_x ls_x lsh tie}
    {{hn 1 0.5 2.5}   {hp 2 0.5 2.5}    ls_y ls_y lshb tie}
    {{hn 2 0.5 2.5}   {hp 4 0.5 2.5}    lsh lsh gon_b tie}
    {{hn 10 0.5 2.5}  {hp 20 0.5 2.5}   gon_b gon_b gon tie}
    {{hn 2 0.5 2.5}   {hp 4 0.5 2.5}    lshb lshb goff_b tie}
    {{hn 10 0.5 2.5}  {hp 20 0.5 2.5}   goff_b goff_b goff tie}
    {{hn 40 0.5 5.0}  {hp 80 0.5 5.0}   goff gon fb_p outn}
    {{hn 40 0.5 5.0}  {hp 80 0.5 5.0}   gon goff fb_p outp}
    {{hn 40 0.5 5.0}  {hp 80 0.5 5.0}   goff gon fb_n outp}
    {{hn 40 0.5 5.0}  {hp 80 0.5 5.0}   gon goff fb_n outn}
}

proc add_riser {net x landings} {
    global chopper_risers
    lappend chopper_risers [list $net $x $landings]
}

proc chopper_column {x column} {
    global base_hn base_hp
    lassign $column n_device p_device n_gate p_gate drain source
    lassign $n_device kind width length limit
    set n [fet $x $base_hn $kind $width $length $limit [expr {$source eq "tie"}]]
    set p_x [expr {$n_gate eq $p_gate ? $x : $x + 1.0}]
    lassign $p_device kind width length limit
    set p [fet $p_x $base_hp $kind $width $length $limit [expr {$source eq "tie"}]]
    set right [expr {max([dict get $n right], [dict get $p right])}]

    if {$n_gate eq $p_gate} {
        add_riser $n_gate [expr {$x - 0.46}] [list [gate_landing $n] [gate_landing $p]]
    } else {
        add_riser $n_gate [expr {$x - 0.46}] [list [gate_landing $n]]
        add_riser $p_gate [expr {$p_x - 0.46}] [list [gate_landing $p]]
    }
    set drain_x [expr {$right + 0.6}]
    add_riser $drain $drain_x [list [drain_landing $n $drain_x] [drain_landing $p $drain_x]]
    if {$source ne "tie"} {
        set source_x [expr {$x + 1.6}]
        add_riser $source $source_x [list [lrange [dict get $n source] 2 3] [lrange [dict get $p source] 2 3]]
    }
    return [expr {$drain_x + 1.6}]
}

proc stack_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1_at $x $y
    via2_at $x $y
}

cellname rename (UNNAMED) cdac_array

# array
for {set row 0} {$row < $rows} {incr row} {
    draw_row $row
}

# avss on metal 2 over the tracks wherever no bottom plate covers them, in every gap between columns
# and between rows, with a notch where a unit's stub reaches into the gap
for {set column 1} {$column < $columns} {incr column} {
    set xc [expr {$column * $pitch_x}]
    rect m2 [expr {$xc - 0.8}] 0 [expr {$xc + 0.8}] $top_y
    for {set row 0} {$row < $rows} {incr row} {
        via1_at $xc [expr {$row * $pitch_y + $slot(avss)}]
    }
}

proc stub_span {row column} {
    global pitch_y slot placement
    set slot_y $slot([track_key [bottom_net $row $placement($row,$column)]])
    set y [expr {$row * $pitch_y}]
    return [list [expr {$y + min(0.7, $slot_y - 0.16)}] [expr {$y + max(1.1, $slot_y + 0.16)}]]
}

for {set row 1} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    set bottom [expr {$y - 0.95}]
    set top [expr {$y + 0.55}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set left [expr {$column == 0 ? 0 : $x - 0.8}]
        set upper [lindex [stub_span $row $column] 0]
        set lower [lindex [stub_span [expr {$row - 1}] $column] 1]
        if {$upper < $top + 0.14 || $lower > $bottom - 0.14} {
            rect m2 $left $bottom [expr {$x + 0.85}] $top
            rect m2 [expr {$x + 1.75}] $bottom [expr {$x + 7.0}] $top
        } else {
            rect m2 $left $bottom [expr {$x + 7.0}] $top
        }
    }
}

foreach name {sum_p sum_n} which {p n} {
    set low 1e9
    set high -1e9
    foreach row [array names side] {
        if {$side($row) ne $which} continue
        set low [expr {min($low, $row * $pitch_y + 3.54)}]
        set high [expr {max($high, $row * $pitch_y + 4.14)}]
    }
    draw_spine $name m4 $low $high
    lassign $spine($name) xc
    label_port $name m4 [expr {$xc - 0.5}] [expr {$high - 0.6}] [expr {$xc + 0.5}] $high

    # avss under the spine, so that neither the bottom-plate spines beside it nor the tracks that
    # cross below it couple onto the summing node
    set inner [expr {$xc < 0 ? -0.4 : $right_x + 0.4}]
    rect m3 [expr {min($xc - 1.3, $inner)}] [expr {$low - 1.0}] [expr {max($xc + 1.3, $inner)}] [expr {$high + 1.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$row * $pitch_y + $slot(avss)}]
        if {$yc > $low - 1.0 && $yc < $high + 1.0} {stack_at $xc $yc}
    }
}

foreach name {va_n va_p} {
    draw_spine $name m3 [expr {$spine_low($name) - 0.3}] [expr {$spine_high($name) + 1.0}]
    lassign $spine($name) xc
    label_port $name m3 [expr {$xc - 0.4}] $spine_high($name) [expr {$xc + 0.4}] [expr {$spine_high($name) + 1.0}]
}

# bottom-plate runs below the array, the innermost spine turning highest
set run_top -2.0
foreach {key width} $spine_nets {
    if {![string match bp* $key]} continue
    set run($key) [expr {$run_top - $width / 2.0}]
    set run_top [expr {$run_top - $width - 0.8}]
}
set base_vref [expr {$run_top - 5.6}]
set base_avdd [expr {$base_vref - 6.2}]
set base_n [expr {$base_avdd - 5.5}]

# driver slices, bit 7 nearest its spine on each side
set spine(avdd) [list [expr {$right_x + $spine_extent + 1.5}] 1.5]
set x 1.0
foreach which {p n} order {{7 6 5 4 3 2 1 0} {0 1 2 3 4 5 6 7}} {
    if {$which eq "n"} {set x 118.0}
    foreach bit $order {
        lassign [driver_slice $x $bit] input_x output_x landings x
        set name bp${bit}_$which
        set width [lindex $spine($name) 1]
        riser $output_x $landings 1e9 [expr {$run(bp$bit) + 0.2}]
        via2_at $output_x $run(bp$bit)
        set xs [lindex $spine($name) 0]
        rect m3 [expr {min($xs, $output_x) - 0.2}] [expr {$run(bp$bit) - $width / 2.0}] \
            [expr {max($xs, $output_x) + 0.2}] [expr {$run(bp$bit) + $width / 2.0}]
        draw_spine $name m3 [expr {$run(bp$bit) - $width / 2.0}] [expr {$spine_high($name) + 0.3}]
        label_port dac_$which$bit m2 [expr {$input_x - 0.2}] [expr {$base_n - 4.0}] [expr {$input_x + 0.2}] [expr {$base_n - 3.5}]
    }
}
set driver_right [expr {$x + 1.0}]

# driver bands and rails
set avss_left [lindex $spine(avss_p) 0]
set avss_right [lindex $spine(avss_n) 0]
set avdd_x [lindex $spine(avdd) 0]
band n [expr {$avss_left - 0.6}] [expr {$avss_right + 0.6}] $base_n 2.5
band p -1.0 $driver_right $base_avdd 2.5
band p -1.0 $driver_right $base_vref 2.5
rect m1 $driver_right [expr {$base_avdd - 1.35}] [expr {$avdd_x + 0.6}] [expr {$base_avdd - 0.9}]
foreach xs [list $avss_left $avss_right] {
    stack_at $xs [expr {$base_n - 1.125}]
}
stack_at $avdd_x [expr {$base_avdd - 1.125}]
label_port avss m1 0 [expr {$base_n - 1.35}] 2.0 [expr {$base_n - 0.9}]
label_port avdd m1 0 [expr {$base_avdd - 1.35}] 2.0 [expr {$base_avdd - 0.9}]
label_port vref m1 0 [expr {$base_vref - 1.35}] 2.0 [expr {$base_vref - 0.9}]

# chopper above the array, the level shifter's 1.8 V input inverter at its left end
set base_hn [expr {$top_y + 4.5}]
set base_hp [expr {$base_hn + 9.0}]
set chopper_risers {}
set lv_x 40.0
set n [fet $lv_x $base_hn n 1 0.15 2.5 1]
set p [fet $lv_x $base_hp p 2 0.15 2.5 1]
add_riser chop [expr {$lv_x - 0.46}] [list [gate_landing $n] [gate_landing $p]]
set drain_x [expr {max([dict get $n right], [dict get $p right]) + 0.6}]
add_riser inb $drain_x [list [drain_landing $n $drain_x] [drain_landing $p $drain_x]]
band n [expr {$lv_x - 2.0}] [expr {$drain_x + 1.0}] $base_hn 2.5
band p [expr {$lv_x - 2.0}] [expr {$drain_x + 1.0}] $base_hp 2.5
add_riser avdd [expr {$lv_x - 1.5}] [list [list [expr {$base_hp - 1.35}] [expr {$base_hp - 0.9}]]]

set hv_x [expr {$lv_x + 10.0}]
set x $hv_x
foreach column $chopper_columns {
    set x [chopper_column $x $column]
}
band hn [expr {$hv_x - 1.5}] $x $base_hn 5.0
band hp [expr {$hv_x - 1.5}] $x $base_hp 5.0
rect m1 [expr {$avss_left - 0.6}] [expr {$base_hn - 1.35}] [expr {$avss_right + 0.6}] [expr {$base_hn - 0.9}]
foreach xs [list $avss_left $avss_right] {
    stack_at $xs [expr {$base_hn - 1.125}]
    draw_spine [expr {$xs < 0 ? "avss_p" : "avss_n"}] m3 [expr {$base_n - 1.5}] [expr {$base_hn - 0.7}]
}
label_port pvdd m1 $hv_x [expr {$base_hp - 1.35}] [expr {$hv_x + 2.0}] [expr {$base_hp - 0.9}]

# buses above the chopper, avdd topmost because it crosses the right-hand spines
set buses {chop inb ls_x ls_y lsh lshb gon_b goff_b gon goff outp outn fb_p fb_n avdd}
set bus_y [expr {$base_hp + 7.5}]
foreach net $buses {
    set width [expr {[lsearch {outp outn fb_p fb_n} $net] >= 0 ? 1.2 : 0.6}]
    set bus_y [expr {$bus_y + $width / 2.0}]
    set bus($net) [list $bus_y $width]
    set bus_y [expr {$bus_y + $width / 2.0 + 0.8}]
}
foreach item $chopper_risers {
    lassign $item net x landings
    lassign $bus($net) y
    riser $x $landings 1e9 [expr {$y + 0.2}]
    via2_at $x $y
    lappend bus_x($net) $x
}
foreach spine_net {fb_p fb_n avdd} {
    lappend bus_x($spine_net) [lindex $spine($spine_net) 0]
}
foreach net $buses {
    lassign $bus($net) y width
    set xs [lsort -real $bus_x($net)]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $width / 2.0}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $width / 2.0}]
}
foreach net {chop outp outn} {
    lassign $bus($net) y width
    set left [expr {[lindex [lsort -real $bus_x($net)] 0] - 0.3}]
    label_port $net m3 $left [expr {$y - $width / 2.0}] [expr {$left + 1.0}] [expr {$y + $width / 2.0}]
}
foreach name {fb_p fb_n} {
    lassign $bus($name) y width
    draw_spine $name m3 [expr {$spine_low($name) - 0.3}] [expr {$y + $width / 2.0}]
}
draw_spine avdd m3 [expr {$base_avdd - 1.5}] [expr {[lindex $bus(avdd) 0] + 0.3}]

# group map for the plot, and each group's centroid against the array's centre
set map [open cdac_array.groups w]
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line {}
    for {set column 0} {$column < $columns} {incr column} {
        set group $placement($row,$column)
        lappend line [expr {$group eq "dummy" ? $group : "${group}_$side($row)"}]
        if {$group ne "dummy"} {
            set key ${group}_$side($row)
            lappend centroid_x($key) [expr {($column + 0.5) * $pitch_x - $centre_x}]
            lappend centroid_y($key) [expr {($row + 0.5) * $pitch_y - $centre_y}]
        }
    }
    puts $map $line
}
close $map
foreach key [lsort [array names centroid_x]] {
    set count [llength $centroid_x($key)]
    puts [format "centroid %-7s %3d units  dx %6.3f um  dy %6.3f um" $key $count \
        [expr {[tcl::mathop::+ {*}$centroid_x($key)] / $count}] [expr {[tcl::mathop::+ {*}$centroid_y($key)] / $count}]]
}

gds write cdac_array.gds
quit -noprompt
