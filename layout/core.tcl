# =============================================================================
# core.tcl  Layout of the core, two V-to-I stages and two rings
# =============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set output $root/build/layout/core.gds

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

set gap         2.0
set wire        0.2
set pitch       0.5
set margin      0.6
set riser_pitch 0.5

# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

proc microns {text} {
    set text [string tolower $text]
    set scale [dict create u 1.0 n 1e-3 m 1e3]
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {$text * 1e6}]
}

proc read_subckt {path name} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set params [dict create]
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend plain $word
                }
            }
            # m parallel units are drawn as m devices, which LVS merges
            set units 1
            if {[dict exists $params m]} {
                set units [dict get $params m]
                dict unset params m
            }
            for {set unit 1} {$unit <= $units} {incr unit} {
                set inst [expr {$units > 1 ? "${first}_$unit" : $first}]
                lappend devices [dict create inst $inst model [lindex $plain end] \
                    nodes [lrange $plain 0 end-1] params $params]
            }
        }
    }
    return $devices
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

# One generated cell for each model and size. Its size and the terminal points
# relative to its lower-left corner come from a probe instance in a scratch cell.

set cells [dict create]

proc device_cell {model w l} {
    global cells
    set key "$model $w $l"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    load scratch
    box 0 0 0 0
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set vias [expr {$w < 0.58 || $l < 0.42 ? 0 : 100}]
            magic::gencell sg13g2::$model probe w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 \
                set_y_to_guard 1.0 viasrc $vias viadrn $vias viagate $vias
            set labels {D S G B}
        }
        rppd {
            magic::gencell sg13g2::rppd probe w $w l $l nx 1 m 1 guard 0 bar 0 snake 0
            set labels {R1 R2}
        }
        cap_cmim {
            magic::gencell sg13g2::cap_cmim probe w $w l $l
            set labels {C1 C2}
        }
    }
    select cell probe
    lassign [box values] left bottom right top
    set name [lindex [lindex [lindex [what -list] 2] 0] 1]
    set points [dict create]
    foreach label $labels {
        findlabel probe/$label
        lassign [box values] x y
        dict set points $label [list [snap [expr {$x - $left}]] [snap [expr {$y - $bottom}]]]
    }
    select cell probe
    delete
    set found [dict create name $name own [expr {$model in {sg13_lv_nmos sg13_lv_pmos} && $vias == 0}] width [snap [expr {$right - $left}]] \
        height [snap [expr {$top - $bottom}]] points $points]
    dict set cells $key $found
    return $found
}

# terminal points as {net x y direction access}, relative to the lower left
proc terminals {model nodes points height own} {
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign [dict get $points D] dx
            lassign $nodes drain gate source bulk
            lassign [dict get $points B] bx by
            set contact [expr {$own ? "own" : "sd"}]
            return [list \
                [list $drain  {*}[dict get $points D] up   $contact] \
                [list $source {*}[dict get $points S] up   $contact] \
                [list $gate   {*}[dict get $points G] down [expr {$own ? "own" : "m2"}]] \
                [list $bulk   [expr {$dx - 0.3}] $by  down m1]]
        }
        rppd {
            return [list \
                [list [lindex $nodes 0] {*}[dict get $points R1] up   m2] \
                [list [lindex $nodes 1] {*}[dict get $points R2] down m2]]
        }
        cap_cmim {
            lassign [dict get $points C1] cx cy
            set stack [expr {$height + 0.7}]
            return [list \
                [list [lindex $nodes 0] $cx $stack up top] \
                [list [lindex $nodes 1] [expr {2 * $cx - 0.3}] $stack up bottom]]
        }
    }
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc horizontal {layer y x1 x2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

# MIM top plate out on TopMetal1, both plates down to Metal2
proc cap_tabs {x y width height} {
    set cx [expr {$x + $width / 2}]
    set plate [expr {$y + $height}]
    set stack [expr {$plate + 0.7}]
    rect metal6 [expr {$cx - 0.82}] [expr {$y + $height / 2}] [expr {$cx + 0.82}] [expr {$stack + 0.66}]
    square via5 $cx $stack 0.31
    foreach layer {metal4 metal3} { square $layer $cx $stack 0.2 }
    foreach layer {via4 via3 via2} { square $layer $cx $stack 0.1 }

    set bx [expr {$x + $width - 0.3}]
    rect metal5 [expr {$bx - 0.3}] [expr {$plate - 0.3}] [expr {$bx + 0.3}] [expr {$stack + 0.3}]
    foreach layer {metal4 metal3} { square $layer $bx $stack 0.2 }
    foreach layer {via4 via3 via2} { square $layer $bx $stack 0.1 }
}

# -----------------------------------------------------------------------------
# Rows and channels
# -----------------------------------------------------------------------------

# Each row has a channel below it for gates and bulk ties and one above it for
# drains and sources (swapped in a flipped row). A net has one track in each
# channel it uses, shared only with nets that do not overlap it, and a Metal4
# riser joins its tracks where it uses several channels. Metal2 runs only vertically from a
# terminal to its track, Metal3 only horizontally and Metal4 only vertically,
# so wires of different nets can cross but never touch.

proc layout_rows {rows exports export_x} {
    global gap pitch margin riser_pitch

    # terminals and channels
    set terms {}
    set rowheight {}
    foreach row $rows {
        set index [llength $rowheight]
        set height 0
        foreach device [dict get $row devices] {
            set height [expr {max($height, [dict get $device height])}]
        }
        lappend rowheight $height
        foreach device [dict get $row devices] {
            foreach term [dict get $device terms] {
                lassign $term net x y direction
                set flip [dict get $row flip]
                set up [expr {($direction eq "up") != $flip}]
                lappend terms [list $net [expr {[dict get $device x] + $x}] \
                    [expr {2 * $index + $up}] $index $device $term]
            }
        }
    }
    set channels [expr {2 * [llength $rows]}]

    set used [dict create]
    foreach term $terms {
        lassign $term net x channel
        dict lappend used $net [list $channel $x]
    }

    # risers, exports first at their own columns
    set risers [dict create]
    set taken {}
    foreach net $exports column $export_x {
        if {![dict exists $used $net]} continue
        dict set risers $net [list $column 0 [expr {$channels - 1}]]
        lappend taken [list $column 0 [expr {$channels - 1}]]
    }
    foreach net [lsort [dict keys $used]] {
        if {[dict exists $risers $net]} continue
        set spots [dict get $used $net]
        set low  [tcl::mathfunc::min {*}[lmap spot $spots {lindex $spot 0}]]
        set high [tcl::mathfunc::max {*}[lmap spot $spots {lindex $spot 0}]]
        if {$low == $high} continue
        set xs [lmap spot $spots {lindex $spot 1}]
        set centre [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 / $riser_pitch)}]
        for {set step 0} {1} {incr step} {
            set column [expr {($centre + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $riser_pitch}]
            set free 1
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($ox - $column) < $riser_pitch - 1e-6 && $olow <= $high && $low <= $ohigh} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set risers $net [list $column $low $high]
        lappend taken [list $column $low $high]
    }

    # spans of each net in each channel, then tracks packed left to right
    set spans [dict create]
    foreach term $terms {
        lassign $term net x channel
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] left right
            dict set spans $key [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    foreach key [dict keys $spans] {
        lassign $key channel net
        lassign [dict get $spans $key] left right
        if {[dict exists $risers $net]} {
            set column [lindex [dict get $risers $net] 0]
            set left [expr {min($left, $column)}]
            set right [expr {max($right, $column)}]
        }
        if {$right - $left < 1.0} {
            set right [expr {$left + 1.0}]
        }
        dict set spans $key [list $left $right]
    }
    set track [dict create]
    set count [lrepeat $channels 0]
    for {set channel 0} {$channel < $channels} {incr channel} {
        set here {}
        dict for {key span} $spans {
            if {[lindex $key 0] == $channel} {
                lappend here [list [lindex $key 1] {*}$span]
            }
        }
        set ends {}
        foreach item [lsort -real -index 1 $here] {
            lassign $item net left right
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + 0.8 > $left} {
                incr slot
            }
            if {$slot == [llength $ends]} {
                lappend ends $right
            } else {
                lset ends $slot $right
            }
            dict set track [list $channel $net] $slot
        }
        lset count $channel [llength $ends]
    }

    # heights
    set y 0.0
    set base {}
    set rowy {}
    for {set channel 0} {$channel < $channels} {incr channel} {
        if {$channel % 2 == 1} {
            set y [expr {$y + [lindex $rowheight [expr {$channel / 2}]]}]
        }
        lappend base $y
        set y [expr {$y + 2 * $margin + max([lindex $count $channel] - 1, 0) * $pitch}]
        if {$channel % 2 == 0} {
            lappend rowy $y
        }
    }

    # devices
    set placed {}
    foreach row $rows y $rowy {
        foreach device [dict get $row devices] {
            set x [dict get $device x]
            set cell [dict get $device cell]
            box [snap [expr {$x - [dict get $device offx]}]]um [snap [expr {$y - [dict get $device offy]}]]um \
                [snap [expr {$x - [dict get $device offx]}]]um [snap [expr {$y - [dict get $device offy]}]]um
            getcell $cell
            identify [dict get $device inst]
            if {[dict get $row flip]} {
                upsidedown
            }
            if {[dict get $device model] eq "cap_cmim"} {
                cap_tabs $x $y [dict get $device width] [dict get $device bodyheight]
            }

        }
    }

    # stubs, tracks and risers
    set tracky [dict create]
    dict for {key slot} $track {
        lassign $key channel net
        dict set tracky $key [snap [expr {[lindex $base $channel] + $margin + $slot * $pitch}]]
    }
    foreach term $terms {
        lassign $term net x channel index device spec
        lassign $spec - - dy direction access
        set row [lindex $rows $index]
        set y0 [lindex $rowy $index]
        set height [dict get $device height]
        set ty [expr {[dict get $row flip] ? $y0 + $height - $dy : $y0 + $dy}]
        set target [dict get $tracky [list $channel $net]]
        if {$access eq "m1"} {
            square metal1 $x $ty 0.15
            square via1 $x $ty 0.1
        }
        set sign [expr {$target > $ty ? 1 : -1}]
        if {$access eq "sd"} {
            rect metal1 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] [expr {$ty + $sign * 0.35}]
        }
        if {$access eq "own"} {
            rect metal1 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] [expr {$ty + $sign * 0.45}]
            set ty [expr {$ty + $sign * 0.3}]
            square via1 $x $ty 0.1
        }
        vertical metal2 $x $ty $target
        square via2 $x $target 0.1
    }
    dict for {key span} $spans {
        horizontal metal3 [dict get $tracky $key] {*}$span
    }
    dict for {net riser} $risers {
        lassign $riser column low high
        set ys {}
        dict for {key y} $tracky {
            if {[lindex $key 1] eq $net} {
                lappend ys $y
                square via3 $column $y 0.1
            }
        }
        if {$net in $exports} {
            lappend ys [lindex $base 0] [expr {[lindex $base end] + 2 * $margin}]
        }
        vertical metal4 $column [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    set top [expr {[lindex $base end] + 2 * $margin + max([lindex $count end] - 1, 0) * $pitch}]
    return [dict create risers $risers tracky $tracky spans $spans height $top]
}

# a device record for a row, at x of its lower-left corner
proc device {inst model nodes params x} {
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    set cell [device_cell $model $w $l]
    set height [dict get $cell height]
    set record [dict create inst $inst model $model cell [dict get $cell name] x [snap $x] \
        width [dict get $cell width] height $height bodyheight $height offx 0 offy 0 \
        terms [terminals $model $nodes [dict get $cell points] $height [dict get $cell own]]]
    if {$model eq "cap_cmim"} {
        dict set record height [expr {$height + 1.5}]
    }
    return $record
}

proc width_of {model params} {
    set cell [device_cell $model [microns [dict get $params w]] [microns [dict get $params l]]]
    return [dict get $cell width]
}

# -----------------------------------------------------------------------------
# Generated cells and their offsets
# -----------------------------------------------------------------------------

# getcell puts the generator's fixed box, not the drawn one, at the box corner:
# find that shift once per cell.
proc measure_offsets {} {
    global cells
    load scratch
    dict for {key cell} $cells {
        box 0 0 0 0
        getcell [dict get $cell name]
        identify measure
        lassign [box values] left bottom
        dict set cell offx [snap $left]
        dict set cell offy [snap $bottom]
        dict set cells $key $cell
        select cell measure
        delete
    }
}

proc with_offsets {record} {
    global cells
    dict for {key cell} $cells {
        if {[dict get $cell name] eq [dict get $record cell]} {
            dict set record offx [dict get $cell offx]
            dict set record offy [dict get $cell offy]
        }
    }
    return $record
}

proc finish_rows {rows} {
    return [lmap row $rows {
        dict set row devices [lmap device [dict get $row devices] {with_offsets $device}]
        set row
    }]
}

# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------

set ring [read_subckt $root/spice/ring.spice ring]
set stages 15

set roles {
    {^xload(\d+)$}             0 0
    {^x(?:clamp|dummy)(\d+)$}  1 0
    {^xinvert_n(\d+)$}         2 0
    {^xstarve_n(\d+)$}         3 1
    {^xinvert_p(\d+)$}         4 0
    {^xstarve_p(\d+)$}         5 1
    {^x(?:preset|dummy_p)(\d+)$} 6 0
}

# Stages alternate from both ends so that every tap wire spans at most two
# columns, the closing one from the last stage included.
set order {}
for {set k 0} {$k < ($stages + 1) / 2} {incr k} {
    lappend order $k
    if {$stages - 1 - $k > $k} {
        lappend order [expr {$stages - 1 - $k}]
    }
}
set column_of [dict create]
set position 0
foreach k $order {
    dict set column_of $k $position
    incr position
}

set column_width 0
foreach dev $ring {
    foreach {pattern row flip} $roles {
        if {[regexp $pattern [dict get $dev inst]]} {
            set column_width [expr {max($column_width, [width_of [dict get $dev model] [dict get $dev params]])}]
        }
    }
}
set column_pitch [snap [expr {$column_width + $gap}]]

set ring_rows {}
foreach {pattern row flip} $roles {
    lappend ring_rows [dict create flip $flip devices {}]
}
set cursor [lrepeat 7 [expr {$stages * $column_pitch + $gap}]]
foreach dev $ring {
    set inst [dict get $dev inst]
    set model [dict get $dev model]
    set params [dict get $dev params]
    set nodes [dict get $dev nodes]
    set width [width_of $model $params]
    set row -1
    foreach {pattern index flip} $roles {
        if {[regexp $pattern $inst -> stage]} {
            set row $index
            set x [expr {[dict get $column_of $stage] * $column_pitch + ($column_pitch - $width) / 2}]
        }
    }
    if {$row < 0} {
        set allowed [expr {$model eq "sg13_lv_nmos" ? {1 2 3} : {4 5 6}}]
        set row [lindex $allowed 0]
        foreach index $allowed {
            if {[lindex $cursor $index] < [lindex $cursor $row]} {
                set row $index
            }
        }
        set x [lindex $cursor $row]
        lset cursor $row [expr {$x + $width + $gap}]
    }
    set record [lindex $ring_rows $row]
    dict lappend record devices [device $inst $model $nodes $params $x]
    lset ring_rows $row $record
}

set ring_exports {vdd rail vss en itune}
set ring_edge [expr {[tcl::mathfunc::max {*}$cursor] + 1.0}]
set ring_export_x [lmap net $ring_exports {
    expr {$ring_edge + [lsearch $ring_exports $net] * $riser_pitch}
}]

# -----------------------------------------------------------------------------
# V-to-I stages
# -----------------------------------------------------------------------------

set v2i [read_subckt $root/spice/v2i.spice v2i]
set stage_ports {
    a {vdd vdd vss vss en en inp inp inn inn ibias ibias_a iplus itune_a iminus itune_b}
    b {vdd vdd vss vss en en inp inn inn inp ibias ibias_b iplus itune_b iminus itune_a}
}

proc stage_net {stage net} {
    global stage_ports
    set ports [dict get $stage_ports $stage]
    return [expr {[dict exists $ports $net] ? [dict get $ports $net] : "${stage}_$net"}]
}

set middle_roles {
    {^x(?:enable_n|buffer_n|ref_top|ref_diode|ref_copy\d|ref_cas|off_(?:bias|mid|tail|gate_\w|drain_\w|source_\w))$} 0
    {^xpair_[pn]$}                                      1
    {^xdegeneration$}                                   2
    {^xsink_\w$}                                        3
    {^x(?:tail_\w+|shift_\w)$}                          4
    {^x(?:enable_p|buffer_p|ref_p|drive|off_drive|switch_\w+)$} 5
    {^xmirror_\w+_p\d+$}                                6
    {^xmirror_\w+_n\d+$}                                7
}

# row lists of {inst model nodes params}
set middle_lists [lrepeat 10 {}]
foreach stage {a b} {
    foreach dev $v2i {
        set inst [dict get $dev inst]
        set nodes [lmap net [dict get $dev nodes] {stage_net $stage $net}]
        set row -1
        foreach {pattern index} $middle_roles {
            if {[regexp $pattern $inst]} {
                set row $index
                break
            }
        }
        if {$row < 0} {
            error "no row for $inst of v2i"
        }
        if {$row >= 6} {
            set row [expr {$row + ($stage eq "b" ? 2 : 0)}]
        }
        lset middle_lists $row [concat [lindex $middle_lists $row] \
            [list [list ${stage}_$inst [dict get $dev model] $nodes [dict get $dev params]]]]
    }
}

# Input pairs: each device in two halves, in the order Ap Bn An Bp Bp An Bn Ap,
# so that all four share one centroid, with a dummy at each end.
set pairs [dict create]
foreach item [lindex $middle_lists 1] {
    lassign $item inst model nodes params
    dict set pairs $inst [list $model $nodes $params]
}
lassign [dict get $pairs a_xpair_p] model - params
set half [dict replace $params w "[snap [expr {[microns [dict get $params w]] / 2}]]u"]
set pair_row [list [list dummy_pair_left $model {vss vss vss vss} $half]]
set unit 0
foreach name {a_xpair_p b_xpair_n a_xpair_n b_xpair_p b_xpair_p a_xpair_n b_xpair_n a_xpair_p} {
    lassign [dict get $pairs $name] model nodes params
    lappend pair_row [list ${name}_[incr unit] $model $nodes $half]
}
lappend pair_row [list dummy_pair_right $model {vss vss vss vss} $half]
lset middle_lists 1 $pair_row

# Degeneration: each resistor as b + 1 straight bars in series, the two
# resistors interleaved A B B A with a dummy bar at each end. An odd count
# leaves one A B pair, placed near the centre. Bars alternate in direction so
# that each joint stays in one channel.
set resistors [dict create]
foreach item [lindex $middle_lists 2] {
    lassign $item inst model nodes params
    dict set resistors [string index $inst 0] [list $nodes $params]
}
lassign [dict get $resistors a] - params
set bars [expr {([dict exists $params b] ? int([dict get $params b]) : 0) + 1}]
set bar [dict remove $params b]
set pattern {}
for {set k 0} {$k < $bars / 2} {incr k} {
    lappend pattern a b b a
}
if {$bars % 2} {
    set pattern [linsert $pattern [expr {4 * ($bars / 4)}] a b]
}
set bar_row [list [list dummy_bar_left rppd {vss vss vss} $bar]]
set count [dict create a 0 b 0]
foreach stage $pattern {
    dict incr count $stage
    set k [dict get $count $stage]
    lassign [lindex [dict get $resistors $stage] 0] first last
    set from [expr {$k == 1 ? $first : "${stage}_degeneration[expr {$k - 1}]"}]
    set to   [expr {$k == $bars ? $last : "${stage}_degeneration$k"}]
    set nodes [expr {$k % 2 ? [list $from $to vss] : [list $to $from vss]}]
    lappend bar_row [list ${stage}_xdegeneration_$k rppd $nodes $bar]
}
lappend bar_row [list dummy_bar_right rppd {vss vss vss} $bar]

# sense resistors at the ends of the bar row
set core [read_subckt $root/spice/core.spice core]
foreach dev $core {
    if {[dict get $dev model] eq "rppd"} {
        set nodes [dict get $dev nodes]
        set item [list [dict get $dev inst] rppd $nodes [dict get $dev params]]
        if {[string match *_a [dict get $dev inst]]} {
            set bar_row [linsert $bar_row 0 $item]
        } else {
            lappend bar_row $item
        }
    }
}
lset middle_lists 2 $bar_row

# Matched rows of whole devices in the order Ap An Bp Bn, with a dummy of the
# same size on the rail at each end. Ring A sums Ap with Bn at the outer places
# and ring B sums An with Bp at the inner ones, so both rings share the row's
# centre. Each device keeps its schematic's W, because in the kit's PSP model
# two halves in parallel carry 9 to 14% less than the whole device. The rest
# of each stage sits at its own end of the row.
proc centred {items kind rail} {
    set found [dict create]
    foreach item $items {
        dict set found [lindex $item 0] [lrange $item 1 end]
    }
    set row {}
    foreach name [list a_x${kind}_p a_x${kind}_n b_x${kind}_p b_x${kind}_n] {
        lassign [dict get $found $name] model nodes params
        lappend row [list $name $model $nodes $params]
    }
    set dummy [list $model [lrepeat 4 $rail] $params]
    return [list [list dummy_${kind}_left {*}$dummy] {*}$row \
        [list dummy_${kind}_right {*}$dummy]]
}

foreach {row kinds rail} {
    0 {}                     vss
    3 {sink}                 vss
    4 {tail shift}           vss
    5 {switch_in switch_out} vdd
} {
    set items [lindex $middle_lists $row]
    set names {}
    set matched {}
    foreach kind $kinds {
        lappend names a_x${kind}_p a_x${kind}_n b_x${kind}_p b_x${kind}_n
        lappend matched {*}[centred $items $kind $rail]
    }
    set rest [lmap item $items {
        if {[lindex $item 0] in $names} continue
        set item
    }]
    set a [lsearch -all -inline -index 0 $rest a_*]
    set b [lsearch -all -inline -index 0 $rest b_*]
    lset middle_lists $row [concat $a $matched [lreverse $b]]
}

# Mirror rows, one group each, stacked Ap An Bp Bn. A mirror's ratio depends
# only on its own units, so each row spreads its output units among its input
# units on one centroid, with a dummy on vdd at each end.
foreach row {6 7 8 9} {
    set items [lindex $middle_lists $row]
    set inputs  [lsearch -all -inline -index 0 $items *_xmirror_in_*]
    set outputs [lsearch -all -inline -index 0 $items *_xmirror_out_*]
    set total [llength $items]
    set slots [lmap k [lsearch -all $outputs *] {
        expr {int(($k + 0.5) * $total / [llength $outputs])}
    }]
    set ordered {}
    for {set slot 0} {$slot < $total} {incr slot} {
        if {$slot in $slots} {
            set outputs [lassign $outputs item]
        } else {
            set inputs [lassign $inputs item]
        }
        lappend ordered $item
    }
    lassign [lindex $ordered 0] - model - params
    set dummy [list $model {vdd vdd vdd vdd} $params]
    lset middle_lists $row [list [list dummy_mirror${row}_left {*}$dummy] {*}$ordered \
        [list dummy_mirror${row}_right {*}$dummy]]
}

set middle_rows {}
set middle_width 0
foreach items $middle_lists {
    set row [dict create flip 0 devices {}]
    set x 0.0
    foreach item $items {
        lassign $item inst model nodes params
        dict lappend row devices [device $inst $model $nodes $params $x]
        set x [expr {$x + [width_of $model $params] + $gap}]
    }
    dict set row span $x
    set middle_width [expr {max($middle_width, $x)}]
    lappend middle_rows $row
}

# centre the rows, leaving room for the exported risers on the left
set middle_exports {vdd rail vss en tune_a tune_b}
set export_room [expr {[llength $middle_exports] * $riser_pitch + 1.0}]
set middle_rows [lmap row $middle_rows {
    set shift [expr {$export_room + ($middle_width - [dict get $row span]) / 2}]
    dict set row devices [lmap device [dict get $row devices] {
        dict set device x [snap [expr {[dict get $device x] + $shift}]]
    }]
    set row
}]
set middle_export_x [lmap net $middle_exports {
    expr {0.5 + [lsearch $middle_exports $net] * $riser_pitch}
}]

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

measure_offsets

load core_ring
set ring_drawn [layout_rows [finish_rows $ring_rows] $ring_exports $ring_export_x]

load core
set middle_drawn [layout_rows [finish_rows $middle_rows] $middle_exports $middle_export_x]
set middle_height [dict get $middle_drawn height]

# Rings stacked left of the stages, ring B the mirror image of ring A about the
# core's axis at the stages' mid height, so that every tap of ring B is routed
# as the same tap of ring A and both rows of load capacitors face the axis.
load core_ring
select top cell
lassign [box values] rx0 ry0 rx1 ry1
load core
set ring_height [expr {$ry1 - $ry0}]
set axis  [snap [expr {$middle_height / 2}]]
set left  [snap [expr {-($rx1 - $rx0) - $gap}]]
set upper [snap [expr {$axis + $gap / 2}]]
set lower [snap [expr {$axis - $gap / 2 - $ring_height}]]

proc place_ring {name x y mirrored} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell core_ring
    identify $name
    if {$mirrored} {
        upsidedown
    }
    lassign [box values] x0 y0
    move e [snap [expr {$x - $x0}]]um
    move n [snap [expr {$y - $y0}]]um
}
place_ring xringa $left $upper 0
place_ring xringb $left $lower 1

# ring coordinates to core coordinates
proc ring_x   {x} { global left rx0;  return [snap [expr {$left - $rx0 + $x}]] }
proc ring_a_y {y} { global upper ry0; return [snap [expr {$upper - $ry0 + $y}]] }
proc ring_b_y {y} { global lower ry1; return [snap [expr {$lower + $ry1 - $y}]] }

# -----------------------------------------------------------------------------
# Straps between rings and stages
# -----------------------------------------------------------------------------

proc label_at {name x y layer} {
    square $layer $x $y 0.1
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# The exported risers of the two rings lie in line. Metal4 joins those of the
# shared nets across the gap, and Metal5 straps join them to the stages'
# risers, the shared nets at the axis and the tuning nets at equal distances
# above and below it.
set middle_risers [dict get $middle_drawn risers]
set ring_risers [dict get $ring_drawn risers]
set strap_offsets {
    vdd    -1.5  rail   -0.5  vss    0.5  en     1.5
    tune_a  2.5  tune_b -2.5
}
foreach port $ring_exports {
    set x [ring_x [lindex [dict get $ring_risers $port] 0]]
    if {$port ne "itune"} {
        vertical metal4 $x [expr {$lower + $ring_height - 0.5}] [expr {$upper + 0.5}]
    }
}
dict for {net offset} $strap_offsets {
    set y [snap [expr {$axis + $offset}]]
    set port [expr {[string match tune_* $net] ? "itune" : $net}]
    set xs [list [ring_x [lindex [dict get $ring_risers $port] 0]]]
    if {[dict exists $middle_risers $net]} {
        lappend xs [lindex [dict get $middle_risers $net] 0]
    }
    foreach x $xs {
        square via4 $x $y 0.1
    }
    # a net with one riser still gets a strap long enough for M5.d
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 1.0)}]
    horizontal metal5 $y $x0 $x1
    if {$net in {vdd rail vss en}} {
        label_at $net [lindex $xs end] $y metal5
    }
}

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

# stage nets at the left end of one of their tracks
set wanted {inp inn ibias_a ibias_b itune_a itune_b tune_a tune_b}
dict for {key span} [dict get $middle_drawn spans] {
    set net [lindex $key 1]
    if {$net in $wanted} {
        label_at $net [lindex $span 0] [dict get $middle_drawn tracky $key] metal3
        set wanted [lsearch -all -inline -not -exact $wanted $net]
    }
}
if {$wanted ne ""} {
    error "no track to label for $wanted"
}

# taps inside the rings
dict for {key span} [dict get $ring_drawn spans] {
    set net [lindex $key 1]
    if {[regexp {^tap(\d+)$} $net -> k] && ![info exists labelled($net)]} {
        set labelled($net) 1
        set x [ring_x [lindex $span 0]]
        set y [dict get $ring_drawn tracky $key]
        label_at tapa$k $x [ring_a_y $y] metal3
        label_at tapb$k $x [ring_b_y $y] metal3
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

load core
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir [file dirname $output]
gds write $output

# Magic writes no EXTBlock (111/0) over rppd bodies: add it as the kit's
# PCell draws it, over the body and its poly with 0.18 um to spare.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - $output << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("core")
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
block = (region(128) + region(5).interacting(region(128))).sized(180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
}
quit -noprompt
