# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/woltam_core.tcl

set output build/layout
file mkdir $output
random seed 1

# wiring grid, um
set strap_width 0.24
set track_width 0.24
set track_pitch 0.6
set device_gap 0.6
set half_gap 0.8
set channel_margin 0.6
set row_start 4.0
set tap_strap 3.0

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells from the kit's generators

proc mos_cell {type width length fingers} {
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    return [magic::gencell_makecell sg13g2::$model w $width l $length nf $fingers \
        guard 0 topc 1 botc 0 doports 0 conn_gates 0 viagate 0]
}

proc rppd_cell {width length} {
    return [magic::gencell_makecell sg13g2::rppd w $width l $length nx 1 bar 0 guard 0]
}

# the generator stops at 30 um a side, the kit's rules do not
proc mim_cell {width length} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $width l $length wmax 40 lmax 40]
}

# a piece is {left right bottom top instances shapes terminals} about its own origin
# instances {cell orientation x y}, shapes {layer x1 y1 x2 y2}, terminals {net x y layer direction}

proc mos_piece {type width length fingers nets} {
    lassign $nets drain gate source
    set cell [mos_cell $type $width $length $fingers]
    set pitch [expr {$length + 0.38}]
    set half [expr {$fingers * $pitch / 2.0 + 0.15}]
    set middle -0.095
    set gate_y [expr {$width / 2.0 + 0.125}]
    set bottom [expr {min(-$width / 2.0 + $middle - ($type eq "n" ? 0.18 : 0.31), $middle - 0.7)}]
    if {$type eq "p"} {set half [expr {$half + 0.31}]}
    set terminals {}
    set shapes {}

    # sources and drains leave downwards on tails that also bring small pads to the minimum area
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $fingers / 2.0) * $pitch}]
        # even finger counts keep the source on both ends
        set net [expr {($strip + $fingers) % 2 == 0 ? $source : $drain}]
        lappend terminals [list $net $x [expr {$middle - 0.4}] m2 down]
        lappend shapes [list m1 [expr {$x - 0.15}] [expr {$middle - 0.45}] [expr {$x + 0.15}] [expr {$middle + 0.05}]]
        lappend shapes [list m2 [expr {$x - 0.1}] [expr {$middle - 0.65}] [expr {$x + 0.1}] [expr {$middle + 0.1}]]
    }

    # gates wired on Metal1 above their contact, clear of the narrow devices' drain pads
    set via_y [expr {$gate_y + 0.55}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {($finger + 0.5 - $fingers / 2.0) * $pitch}]
        lappend terminals [list $gate $x $via_y m2 up]
        lappend shapes [list m1 [expr {$x - 0.15}] [expr {$gate_y - 0.1}] [expr {$x + 0.15}] [expr {$via_y + 0.2}]]
        lappend shapes [list via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]]
        lappend shapes [list m2 [expr {$x - 0.1}] [expr {$via_y - 0.25}] [expr {$x + 0.1}] [expr {$via_y + 0.5}]]
    }
    return [list [expr {-$half}] $half $bottom [expr {$via_y + 0.6}] [list [list $cell 0 0 0]] $shapes $terminals]
}

# a bar laid horizontally, both heads wired the same way
proc rppd_piece {width length nets {direction up} {y 0}} {
    lassign $nets first second
    set cell [rppd_cell $width $length]
    set head [expr {$length / 2.0 + 0.24}]
    set reach [expr {$length / 2.0 + 0.43}]
    set half [expr {max($width, 0.5) / 2.0}]
    set terminals [list [list $first [expr {-$head}] $y m2 $direction] [list $second $head $y m2 $direction]]
    set shapes {}
    foreach x [list [expr {-$head}] $head] {
        lappend shapes [list m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    }
    return [list [expr {-$reach}] $reach [expr {$y - $half}] [expr {$y + $half}] [list [list $cell 90 0 $y]] $shapes $terminals]
}

# shorted bars above and below, 2 um longer on each side to keep their heads clear of the straps
proc rppd_matched_piece {width length nets} {
    set pitch [expr {$width + 1.0}]
    set dummy [expr {$length + 4.0}]
    set parts [list \
        [rppd_piece $width $dummy {VSS VSS} down [expr {-$pitch}]] \
        [rppd_piece $width $length $nets] \
        [rppd_piece $width $dummy {VSS VSS} up $pitch]]
    set instances {}
    set terminals {}
    set shapes {}
    foreach part $parts {
        lappend instances {*}[lindex $part 4]
        lappend shapes {*}[lindex $part 5]
        lappend terminals {*}[lindex $part 6]
    }
    set reach [lindex $parts 0 1]
    return [list [expr {-$reach}] $reach [lindex $parts 0 2] [lindex $parts 2 3] $instances $shapes $terminals]
}

# top plate brought up from TopMetal1, bottom plate down from Metal5
proc mim_piece {width length nets} {
    lassign $nets top bottom
    set cell [mim_cell $width $length]
    set edge_x [expr {$width / 2.0 + 0.6}]
    set edge_y [expr {$length / 2.0 + 0.6}]
    set top_y [expr {$edge_y + 1.3}]
    set bottom_y [expr {-$edge_y - 0.9}]
    set shapes [list \
        [list m6 -0.9 [expr {$length / 2.0 - 1.5}] 0.9 [expr {$top_y + 0.9}]] \
        [list m5 -0.45 [expr {$top_y - 0.45}] 0.45 [expr {$top_y + 0.45}]] \
        [list via5 -0.31 [expr {$top_y - 0.31}] 0.31 [expr {$top_y + 0.31}]] \
        [list m5 -0.6 [expr {$bottom_y - 0.4}] 0.6 [expr {-$edge_y + 0.1}]]]
    foreach y [list $top_y $bottom_y] {
        lappend shapes [list m4 -0.25 [expr {$y - 0.25}] 0.25 [expr {$y + 0.25}]]
        lappend shapes [list via4 -0.1 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]]
        lappend shapes [list via3 -0.1 [expr {$y - 0.1}] 0.1 [expr {$y + 0.1}]]
    }
    set terminals [list [list $top 0 $top_y m3 up] [list $bottom 0 $bottom_y m3 down]]
    return [list [expr {-$edge_x}] $edge_x [expr {$bottom_y - 0.4}] [expr {$top_y + 0.9}] \
        [list [list $cell 0 0 0]] $shapes $terminals]
}

# a row is {kind body entries ?options?}, kind n, p or c for passives, bottom row first; option right ends it
# flush with the widest row, flip turns its devices upside down
# entry NAME draws the whole device, NAME*k k fingers of it, dummy:NAME one shorted finger of its size,
# gap:W leaves W um free for spines

# a MOS piece turned upside down, its gates facing the channel below and its sources and drains the one above
proc flip_piece {piece} {
    lassign $piece left right bottom top instances shapes terminals
    set instances [lmap item $instances {lset item 1 v}]
    set shapes [lmap item $shapes {
        lassign $item layer x1 y1 x2 y2
        list $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
    }]
    set terminals [lmap item $terminals {
        lassign $item net x y layer direction
        list $net $x [expr {-$y}] $layer [expr {$direction eq "up" ? "down" : "up"}]
    }]
    return [list $left $right [expr {-$top}] [expr {-$bottom}] $instances $shapes $terminals]
}

proc row_pieces {body entries devices {flip 0}} {
    upvar drawn drawn
    set pieces {}
    foreach entry $entries {
        set count 0
        if {[regexp {^gap:(.+)$} $entry -> width]} {
            lappend pieces [list [expr {-$width / 2.0}] [expr {$width / 2.0}] 0.0 0.0 {} {} {}]
            continue
        }
        if {[regexp {^dummy:(.+)$} $entry -> name]} {
            lassign [dict get $devices $name] type nets width length fingers
            set piece [mos_piece $type [expr {double($width) / $fingers}] $length 1 [list $body $body $body]]
            lappend pieces [expr {$flip ? [flip_piece $piece] : $piece}]
            continue
        }
        if {![regexp {^([^*]+)\*([0-9]+)$} $entry -> name count]} {
            set name $entry
        }
        set spec [dict get $devices $name]
        lassign $spec type nets width length fingers
        switch $type {
            n - p {
                if {$count == 0} {set count $fingers}
                if {[lindex $nets 3] ne $body} {
                    error "$name: body [lindex $nets 3] in a row tied to $body"
                }
                # short gates cannot share a diffusion, since their contact heads would touch
                set step [expr {$length < 0.5 ? 1 : $count}]
                for {set done 0} {$done < $count} {incr done $step} {
                    set piece [mos_piece $type [expr {double($width) / $fingers}] $length $step $nets]
                    lappend pieces [expr {$flip ? [flip_piece $piece] : $piece}]
                }
                dict incr drawn $name $count
            }
            rppd {lappend pieces [rppd_piece $width $length $nets]}
            rppd_matched {lappend pieces [rppd_matched_piece $width $length $nets]}
            mim {lappend pieces [mim_piece $width $length $nets]}
        }
    }
    return $pieces
}

proc add_track {channel half net x} {
    upvar tracks tracks
    set key [list $channel $half $net]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

# Magic writes rppd without EXTBlock (111/0), so KLayout copies it from the SalBlock of each bar
proc add_extblock {path} {
    global env
    exec $env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.shapes(salblock))
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(sys.argv[1], options)
} $path
}

# nets named in order come first in their channel half, in that order, the rest follow by name
proc compare_order {order first second} {
    set rank_first [lsearch -exact $order [lindex $first 2]]
    set rank_second [lsearch -exact $order [lindex $second 2]]
    if {$rank_first < 0} {set rank_first [llength $order]}
    if {$rank_second < 0} {set rank_second [llength $order]}
    if {$rank_first != $rank_second} {return [expr {$rank_first - $rank_second}]}
    return [string compare [lindex $first 2] [lindex $second 2]]
}

# a terminal facing up meets the low half of the channel above its row, one facing down the high half below
proc terminal_track {track_y row_index net direction} {
    if {$direction eq "up"} {
        return [dict get $track_y [list [expr {$row_index + 1}] low $net]]
    }
    return [dict get $track_y [list $row_index high $net]]
}

proc compare_tracks {track_y first second} {
    return [expr {[dict get $track_y $first] < [dict get $track_y $second] ? -1 : 1}]
}

# a tap strip along a row from left to right, centred on y: implant, Metal1 and a row of contacts
proc strip_shapes {implant contact left right y} {
    return [list \
        [list $implant [expr {$left - 0.07}] [expr {$y - 0.22}] [expr {$right + 0.07}] [expr {$y + 0.22}]] \
        [list m1 [expr {$left - 0.05}] [expr {$y - 0.15}] [expr {$right + 0.05}] [expr {$y + 0.15}]] \
        [list $contact $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]]]
}

proc rows_right {placed first last} {
    set right 0.0
    foreach row [lrange $placed $first $last] {set right [expr {max($right, [lindex $row 5])}]}
    return $right
}

proc draw_cell {cell devices rows ports {order {}} {groups {}} {local {}} {shared {}}} {
    global strap_width track_width track_pitch device_gap half_gap channel_margin row_start tap_strap output

    foreach {name spec} $devices {set unplaced($name) 1}
    set drawn [dict create]

    # place pieces along each row; a MOS row gets its tap strip and its own terminal
    set placed {}
    foreach row $rows {
        lassign $row kind body entries options
        foreach entry $entries {
            regexp {^(?:dummy:)?([^*]+)} $entry -> name
            if {![string match dummy:* $entry] && ![string match gap:* $entry]} {unset -nocomplain unplaced($name)}
        }
        set x $row_start
        set instances {}
        set shapes {}
        set terminals {}
        set low 0.0
        set high 0.0
        foreach piece [row_pieces $body $entries $devices [expr {"flip" in $options}]] {
            lassign $piece left right bottom top piece_instances piece_shapes piece_terminals
            set origin [expr {$x - $left}]
            foreach instance $piece_instances {
                lassign $instance name orientation dx dy
                lappend instances [list $name $orientation [expr {$origin + $dx}] $dy]
            }
            foreach shape $piece_shapes {
                lassign $shape layer x1 y1 x2 y2
                lappend shapes [list $layer [expr {$origin + $x1}] $y1 [expr {$origin + $x2}] $y2]
            }
            foreach terminal $piece_terminals {
                lassign $terminal net tx ty layer direction
                lappend terminals [list $net [expr {$origin + $tx}] $ty $layer $direction]
            }
            set x [expr {$x + $right - $left + $device_gap}]
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }
        set right [expr {$x - $device_gap}]
        if {$kind in {n p}} {
            set low [expr {$low - 1.4}]
            set tap_y [expr {$low + 0.6}]
            set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
            set implant [expr {$kind eq "n" ? "psd" : "nsd"}]
            set tap_left [expr {$tap_strap - 0.3}]
            lappend shapes {*}[strip_shapes $implant $contact $tap_left $right $tap_y]
            lappend shapes [list m2 [expr {$tap_strap - 0.15}] [expr {$tap_y - 0.3}] [expr {$tap_strap + 0.15}] [expr {$tap_y + 0.3}]]
            lappend shapes [list via1 [expr {$tap_strap - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_strap + 0.1}] [expr {$tap_y + 0.1}]]
            lappend terminals [list $body $tap_strap $tap_y m2 down]
            # the kit's latch-up rules LU.a and LU.b keep every part of a device's active within 20 um of a
            # tie, so a row reaching farther from its strip gets a second one above, joined on Metal1 at the left
            if {$high - $tap_y > 20.0} {
                set top_y [expr {$high + 0.8}]
                set high [expr {$high + 1.4}]
                lappend shapes {*}[strip_shapes $implant $contact $tap_left $right $top_y]
                lappend shapes [list m1 [expr {$tap_left - 0.05}] $tap_y [expr {$tap_left + 0.25}] $top_y]
            }
            if {$kind eq "p"} {
                lappend shapes [list nwell [expr {$tap_left - 0.5}] [expr {$low + 0.1}] [expr {$right + 0.6}] [expr {$high + 0.3}]]
            }
        }
        lappend placed [list $instances $shapes $terminals $low $high $right [expr {"right" in $options}]]
    }

    # rows marked right end flush with the widest row
    set widest [rows_right $placed 0 end]
    set aligned {}
    foreach row $placed {
        lassign $row instances shapes terminals low high right align
        if {$align} {
            set shift [expr {$widest - $right}]
            set instances [lmap item $instances {lset item 2 [expr {[lindex $item 2] + $shift}]}]
            set shapes [lmap item $shapes {
                lset item 1 [expr {[lindex $item 1] + $shift}]
                lset item 3 [expr {[lindex $item 3] + $shift}]
            }]
            set terminals [lmap item $terminals {lset item 1 [expr {[lindex $item 1] + $shift}]}]
            set right $widest
        }
        lappend aligned [list $instances $shapes $terminals $low $high $right]
    }
    set placed $aligned
    if {[array size unplaced] > 0} {error "$cell: not placed: [array names unplaced]"}
    dict for {name count} $drawn {
        if {$count != [lindex [dict get $devices $name] 4]} {
            error "$name: $count fingers drawn, [lindex [dict get $devices $name] 4] in the table"
        }
    }

    # up terminals go to the lower half of the channel above, down terminals to the upper half below
    set tracks [dict create]
    set row_index 0
    foreach row $placed {
        foreach terminal [lindex $row 2] {
            lassign $terminal net x y layer direction
            if {$direction eq "up"} {
                add_track [expr {$row_index + 1}] low $net $x
            } else {
                add_track $row_index high $net $x
            }
        }
        incr row_index
    }

    # channel heights and row origins, the nets of a group at their own pitch from every neighbour
    set spacing [dict create]
    set shield_of [dict create]
    set shield_tracks {}
    foreach group $groups {
        lassign $group pitch nets shield
        foreach net $nets {
            dict set spacing $net $pitch
            if {$shield ne ""} {dict set shield_of $net $shield}
        }
    }
    set row_count [llength $placed]
    set y 0.0
    set row_y {}
    set track_y [dict create]
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set y [expr {$y + $channel_margin}]
        foreach half {low high} {
            set previous $track_pitch
            set shielded 0
            set slots [dict create]
            foreach key [lsort -command [list compare_order $order] [dict keys $tracks [list $channel $half *]]] {
                set net [lindex $key 2]
                set class [lsearch -exact [lmap list $shared {expr {$net in $list}}] 1]
                if {$class >= 0 && [dict exists $slots $class]} {
                    dict set track_y $key [dict get $slots $class]
                    continue
                }
                if {$class >= 0} {dict set slots $class $y}
                set pitch [expr {[dict exists $spacing $net] ? [dict get $spacing $net] : $track_pitch}]
                set y [expr {$y + max($pitch, $previous) - $track_pitch}]
                if {[dict exists $shield_of $net] && !$shielded} {
                    lappend shield_tracks [list $channel $half $net $y]
                    set y [expr {$y + $pitch}]
                }
                dict set track_y $key $y
                set y [expr {$y + $track_pitch}]
                set shielded [dict exists $shield_of $net]
                if {$shielded} {
                    set y [expr {$y + $pitch - $track_pitch}]
                    lappend shield_tracks [list $channel $half $net $y]
                    set y [expr {$y + $track_pitch}]
                }
                set previous $pitch
            }
            set y [expr {$y + $previous - $track_pitch}]
            if {$half eq "low"} {set y [expr {$y + $half_gap}]}
        }
        set y [expr {$y + $channel_margin}]
        if {$channel < $row_count} {
            lassign [lindex $placed $channel] instances shapes terminals low high
            set origin [expr {$y - $low}]
            lappend row_y $origin
            set y [expr {$origin + $high + 0.6}]
        }
    }
    set cell_top $y

    # straps from the terminals to their tracks
    set straps {}
    set row_index 0
    foreach row $placed origin $row_y {
        foreach terminal [lindex $row 2] {
            lassign $terminal net sx sy layer direction
            set sy [expr {$origin + $sy}]
            set track [terminal_track $track_y $row_index $net $direction]
            lappend straps [list $net $sx [expr {min($sy, $track)}] [expr {max($sy, $track)}]]
        }
        incr row_index
    }

    # a spine joins the tracks of a net right of every row it passes and clear of the straps of the rows it
    # meets, ports run on to the nearer edge, and a local net takes the first free place right of its own
    # leftmost terminal
    set net_tracks [dict create]
    foreach key [dict keys $tracks] {dict lappend net_tracks [lindex $key 2] $key}
    set extents [dict create]
    foreach net [concat $order $ports [lsort [dict keys $net_tracks]]] {
        if {[dict exists $extents $net]} continue
        if {![dict exists $net_tracks $net]} {
            if {$net in $ports} {error "$cell: port $net is not wired"}
            continue
        }
        set keys [dict get $net_tracks $net]
        if {[llength $keys] < 2 && $net ni $ports} continue
        set keys [lsort -command [list compare_tracks $track_y] $keys]
        lassign [lindex $keys 0] channel half
        set first [expr {$half eq "low" ? max($channel - 1, 0) : $channel}]
        set y1 [dict get $track_y [lindex $keys 0]]
        lassign [lindex $keys end] channel half
        set last [expr {$half eq "high" ? min($channel, $row_count - 1) : $channel - 1}]
        set y2 [dict get $track_y [lindex $keys end]]
        if {$net in $ports} {
            set up [rows_right $placed $first [expr {$row_count - 1}]]
            set down [rows_right $placed 0 $last]
            if {$down < $up} {
                set y1 0.0
                set reach $down
            } else {
                set y2 $cell_top
                set reach $up
            }
        } elseif {$net in $local} {
            set reach [expr {[tcl::mathfunc::min {*}[lmap strap $straps {expr {[lindex $strap 0] eq $net ? [lindex $strap 1] : 1e9}}]] - 1.5}]
        } else {
            set low_channel [lindex $keys 0 0]
            set high_channel [lindex $keys end 0]
            if {$low_channel < $high_channel} {
                set reach [rows_right $placed $low_channel [expr {$high_channel - 1}]]
            } else {
                set reach [rows_right $placed $first $last]
            }
        }
        foreach shield $shield_tracks {
            if {[dict get $shield_of [lindex $shield 2]] eq $net} {
                set y1 [expr {min($y1, [lindex $shield 3])}]
                set y2 [expr {max($y2, [lindex $shield 3])}]
            }
        }
        dict set extents $net [list $y1 $y2 $reach]
    }

    # every net of a group gets a spine of the same span
    foreach group $groups {
        set span {}
        foreach net [lindex $group 1] {
            lassign [dict get $extents $net] y1 y2 reach
            if {$span eq {}} {set span [list $y1 $y2 $reach]}
            lassign $span low high right
            set span [list [expr {min($low, $y1)}] [expr {max($high, $y2)}] [expr {max($right, $reach)}]]
        }
        foreach net [lindex $group 1] {dict set extents $net $span}
    }

    set spines [dict create]
    set taken {}
    dict for {net extent} $extents {
        lassign $extent y1 y2 reach
        set x [expr {ceil(($reach + 1.5) / $track_pitch) * $track_pitch}]
        set pitch [expr {[dict exists $spacing $net] ? [dict get $spacing $net] : $track_pitch}]
        while {1} {
            set free 1
            foreach used $taken {
                lassign $used ux uy1 uy2 used_pitch
                if {abs($ux - $x) < max($pitch, $used_pitch) - 0.01 && $y1 < $uy2 + 1.0 && $y2 > $uy1 - 1.0} {set free 0; break}
            }
            foreach strap $straps {
                lassign $strap strap_net sx sy1 sy2
                # a strap of the spine's own net may share its place but not sit beside it, where the two
                # would leave a notch under the Metal3 spacing
                set apart [expr {abs($sx - $x)}]
                set near [expr {$strap_net ne $net ? $apart < 0.6 : $apart > 0.01 && $apart < 0.46}]
                if {$near && $y1 < $sy2 + 0.5 && $y2 > $sy1 - 0.5} {set free 0; break}
            }
            if {$free} break
            set x [expr {$x + $track_pitch}]
        }
        lappend taken [list $x $y1 $y2 $pitch]
        dict set spines $net [list $x $y1 $y2]
    }

    load $cell
    set half_strap [expr {$strap_width / 2.0}]
    set half_track [expr {$track_width / 2.0}]

    # devices, taps, wells, straps
    set row_index 0
    foreach row $placed origin $row_y {
        lassign $row instances shapes terminals
        foreach instance $instances {
            lassign $instance name orientation px py
            set py [expr {$origin + $py}]
            box values [snap $px] [snap $py] [snap $px] [snap $py]
            if {$orientation == 0} {
                getcell $name child 0 0
            } else {
                getcell $name $orientation child 0 0
            }
        }
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            rect $layer $x1 [expr {$origin + $y1}] $x2 [expr {$origin + $y2}]
        }
        foreach terminal $terminals {
            lassign $terminal net sx sy layer direction
            set sy [expr {$origin + $sy}]
            set track [terminal_track $track_y $row_index $net $direction]
            rect m3 [expr {$sx - $half_strap}] [expr {min($sy, $track) - 0.16}] [expr {$sx + $half_strap}] [expr {max($sy, $track) + 0.16}]
            if {$layer eq "m2"} {square via2 $sx $sy 0.2}
            lappend track_vias [list $sx $track]
        }
        incr row_index
    }

    # tracks and spines, the tracks of a group all as long as the longest in their channel
    set group_of [dict create]
    foreach group $groups {
        foreach net [lindex $group 1] {dict set group_of $net [lindex $group 1]}
    }
    set level [dict create]
    dict for {key span} $tracks {
        lassign $key channel half net
        lassign $span x1 x2
        set ty [dict get $track_y $key]
        set members [expr {[dict exists $group_of $net] ? [dict get $group_of $net] : [list $net]}]
        foreach member $members {
            set other [list $channel $half $member]
            if {[dict exists $tracks $other]} {
                lassign [dict get $tracks $other] other_x1 other_x2
                set x1 [expr {min($x1, $other_x1)}]
                set x2 [expr {max($x2, $other_x2)}]
            }
            if {[dict exists $spines $member]} {
                set spine_x [lindex [dict get $spines $member] 0]
                set x1 [expr {min($x1, $spine_x)}]
                set x2 [expr {max($x2, $spine_x)}]
            }
        }
        rect m2 [expr {$x1 - 0.3}] [expr {$ty - $half_track}] [expr {$x2 + 0.3}] [expr {$ty + $half_track}]
        dict set drawn_span $key [list $x1 $x2]
        dict lappend level [list $channel $half $ty] [list $x1 $x2 $net]
    }

    # nets that share a track level must keep apart along it
    dict for {place spans} $level {
        set spans [lsort -real -index 0 $spans]
        foreach first [lrange $spans 0 end-1] second [lrange $spans 1 end] {
            if {[lindex $second 0] - [lindex $first 1] < 1.0} {
                error "$cell: [lindex $first 2] and [lindex $second 2] meet on the track at [lindex $place 2]"
            }
        }
    }

    # shields run beside the group's tracks and on to their own net's spine
    foreach shield $shield_tracks {
        lassign $shield channel half net ty
        lassign [dict get $drawn_span [list $channel $half $net]] x1 x2
        lassign [dict get $spines [dict get $shield_of $net]] sx sy1 sy2
        if {$ty < $sy1 || $ty > $sy2} {error "$cell: shield at $ty misses the spine of [dict get $shield_of $net]"}
        rect m2 [expr {min($x1, $sx) - 0.3}] [expr {$ty - $half_track}] [expr {max($x2, $sx) + 0.3}] [expr {$ty + $half_track}]
        lappend track_vias [list $sx $ty]
    }
    # the spines of a shielded group, which sit one pitch apart, get a shield spine on each side, tied to every
    # shield track that it crosses
    foreach group $groups {
        lassign $group pitch nets shield
        if {$shield eq ""} continue
        set xs [lsort -real [lmap net $nets {lindex [dict get $spines $net] 0}]]
        foreach first [lrange $xs 0 end-1] second [lrange $xs 1 end] {
            if {abs($second - $first - $pitch) > 0.01} {error "$cell: the spines of [lindex $nets 0]'s group are not one pitch apart"}
        }
        lassign [dict get $spines [lindex $nets 0]] - y1 y2
        set crossed {}
        foreach item $shield_tracks {
            if {[lindex $item 2] in $nets} {
                set ty [lindex $item 3]
                lappend crossed $ty
                set y1 [expr {min($y1, $ty)}]
                set y2 [expr {max($y2, $ty)}]
            }
        }
        foreach x [concat [expr {[lindex $xs 0] - $pitch / 2.0}] [lmap x $xs {expr {$x + $pitch / 2.0}}]] {
            rect m3 [expr {$x - $half_strap}] [expr {$y1 - 0.16}] [expr {$x + $half_strap}] [expr {$y2 + 0.16}]
            foreach ty $crossed {lappend track_vias [list $x $ty]}
        }
    }
    dict for {net spine} $spines {
        lassign $spine sx y1 y2
        rect m3 [expr {$sx - $half_strap}] [expr {$y1 - 0.16}] [expr {$sx + $half_strap}] [expr {$y2 + 0.16}]
        foreach key [dict get $net_tracks $net] {lappend track_vias [list $sx [dict get $track_y $key]]}
    }
    foreach point $track_vias {
        lassign $point vx vy
        square via2 $vx $vy 0.2
    }

    # ports at the spine ends on the cell edge, in the order of the schematic
    set index 0
    foreach net $ports {
        lassign [dict get $spines $net] sx y1 y2
        set y [expr {$y1 == 0.0 ? 0.0 : $cell_top - 0.4}]
        box values [snap [expr {$sx - $half_strap}]] [snap $y] [snap [expr {$sx + $half_strap}]] [snap [expr {$y + 0.4}]]
        label $net c m3
        port make [incr index]
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.1f x %.1f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $output/$cell.gds
    add_extblock $output/$cell.gds
}

# woltam_bias
# name {type {drain gate source body} w l fingers}, {type {plus minus} w l} for rppd and mim

set devices {
    MNC0 {n {IBIAS VCN N0 VSS} 32 2 4}
    MN0  {n {N0 IBIAS VSS VSS} 8 8 4}
    MNC1 {n {IB1 VCN N1 VSS} 8 2 1}
    MN1  {n {N1 IBIAS VSS VSS} 2 8 1}
    MNC2 {n {IU VCN N2 VSS} 128 2 16}
    MN2  {n {N2 IBIAS VSS VSS} 32 8 16}
    MNC3 {n {PG VCN N3 VSS} 32 2 4}
    MN3  {n {N3 IBIAS VSS VSS} 8 8 4}
    MN4  {n {VCP IBIAS VSS VSS} 2 8 1}
    MN5  {n {LVL IBIAS VSS VSS} 4 8 2}
    MNB  {n {VCN VCN VSS VSS} 1 8 1}
    MSU  {n {IBIAS IBIAS VCN VSS} 1 1 1}
    MB   {n {VDD LVLG LVL VSS} 8 1 1}
    M1R  {n {VFG VFG LVL VSS} 8 1 1}
    MP0  {p {P0 PG VDD VDD} 16 8 4}
    MPC0 {p {PG VCP P0 VDD} 64 2 4}
    MP1  {p {P1 PG VDD VDD} 16 8 4}
    MPC1 {p {IR VCP P1 VDD} 64 2 4}
    MP2  {p {P2 PG VDD VDD} 4 8 1}
    MPC2 {p {VFG VCP P2 VDD} 16 2 1}
    MP3  {p {P3 PG VDD VDD} 4 8 1}
    MPC3 {p {LVLG VCP P3 VDD} 16 2 1}
    MP4  {p {VCN PG VDD VDD} 4 8 1}
    MPB  {p {VCP VCP VDD VDD} 2 8 1}
    MPL  {p {VSS VSS LVLG LVLG} 10.5 4 1}
    XCF  {mim {VFG VSS} 18.3 18.3}
}

# mirrors and cascodes each in a row symmetric about its middle, the NMOS mirror at L = 8 um folded into two
# alike rows with MN5 on the diagonal
set rows {
    {n VSS {dummy:MN0 MN2*2 MN0*1 MN3*1 MN2*2 MN5*1 MN1 MN2*2 MN3*1 MN0*1 MN2*2 dummy:MN0 MNB}}
    {n VSS {dummy:MN0 MN2*2 MN0*1 MN3*1 MN2*2 MN4 MN5*1 MN2*2 MN3*1 MN0*1 MN2*2 dummy:MN0}}
    {n VSS {dummy:MNC0 MNC2*2 MNC0*1 MNC3*1 MNC2*2 MNC0*1 MNC3*1 MNC2*2 MNC2*2 MNC1 MNC2*2 MNC2*2 MNC3*1 MNC0*1 MNC2*2 MNC3*1 MNC0*1 MNC2*2 dummy:MNC0 MB M1R MSU}}
    {p VDD {dummy:MP0 MP0*1 MP1*1 MP0*1 MP1*1 MP2 MP4 MP3 MP1*1 MP0*1 MP1*1 MP0*1 dummy:MP0 MPB}}
    {p VDD {dummy:MPC0 MPC0*1 MPC1*1 MPC0*1 MPC1*1 MPC2 MPC3 MPC1*1 MPC0*1 MPC1*1 MPC0*1 dummy:MPC0}}
    {p LVLG {MPL}}
    {c {} {XCF}}
}
draw_cell woltam_bias $devices $rows {VDD VSS IBIAS VFG IB1 IU IR}

# woltam_vtoi
set devices {
    XRIN {rppd_matched {VIN X} 1 128.2}
    MPD  {p {IB1 IB1 VDD VDD} 4.5 8 1}
    MPS  {p {D1 IB1 VDD VDD} 4.5 8 1}
    MPS2 {p {D1 IB1 VDD VDD} 0.5 8 1}
    MPX  {p {NX IB1 VDD VDD} 0.5 8 1}
    M1   {n {D1 VFG X VSS} 8 1 1}
    M2   {n {X GATE VSS VSS} 40 8 2}
    MM   {n {Y GATE VSS VSS} 40 8 2}
    MC   {n {IM CASGATE Y VSS} 24 1 4}
    MNX  {n {NX NX VSS VSS} 4 8 1}
    MNS  {n {DRV NX VSS VSS} 4 8 1}
    MLS  {p {DRV VSS D1 D1} 1.5 10 1}
    MPT  {p {TAIL IB1 VDD VDD} 2 4 1}
    MPA  {p {CASDRV Y TAIL VDD} 4 1 1}
    MPB  {p {LOAD X TAIL VDD} 4 1 1}
    MNA  {n {CASDRV LOAD VSS VSS} 1 6 1}
    MNB  {n {LOAD LOAD VSS VSS} 1 6 1}
    XCC  {mim {GATE VSS} 20 20}
    XCFF {mim {D1 DRV} 14.1 14.1}
}

# M2 and MM in 20 um halves to interleave them, MLS in a well of its own on D1
set rows {
    {n VSS {dummy:M2 M2*1 MM*1 MM*1 M2*1 dummy:M2 M1 MC dummy:MNA MNA MNB dummy:MNA dummy:MNX MNX MNS dummy:MNX}}
    {p VDD {dummy:MPD MPD MPS dummy:MPD MPT dummy:MPA MPA MPB dummy:MPA dummy:MPX MPS2 MPX dummy:MPX}}
    {p D1 {MLS}}
    {c {} {XRIN}}
    {c {} {XCC XCFF}}
}
draw_cell woltam_vtoi $devices $rows {VDD VSS VIN IM DRV GATE VFG IB1 CASDRV CASGATE}

# woltam_idc

set devices {
    MZS   {p {NZP PREB VDD VDD} 20 0.13 4}
    MZP   {p {VI VI NZP VDD} 20 0.13 4}
    MZN   {n {VI VI NZN VSS} 10 0.13 2}
    MZE   {n {NZN PRE VSS VSS} 10 0.13 2}
    MSTP  {p {STEP PREB VDD VDD} 2 0.13 1}
    MSTN  {n {STEP PREB VSS VSS} 1 0.13 1}
    MR0   {n {IR IR VSS VSS} 4 2 1}
    MR1   {n {SNK IR VSS VSS} 4 2 1}
    MR2   {n {SNK IR VSS VSS} 4 2 1}
    MR3   {n {SNK IR VSS VSS} 4 2 1}
    MR4   {n {SNK IR VSS VSS} 4 2 1}
    MSA   {n {PL CLKP SNK VSS} 2 0.13 1}
    MSB   {n {VDD CLKB SNK VSS} 2 0.13 1}
    MSP   {p {PL CLKP VDD VDD} 8 0.13 2}
    MIBP  {p {CLKB CLKP VDD VDD} 2 0.13 1}
    MIBN  {n {CLKB CLKP VSS VSS} 1 0.13 1}
    MDP   {p {DET DI VDD VDD} 2 1 1}
    MDN   {n {DET DI VSS VSS} 0.4 1 1}
    M2P   {p {DET2 DET VDD VDD} 1 0.13 1}
    M2N   {n {DET2 DET VSS VSS} 0.5 0.13 1}
    M3P   {p {CROSSED DET2 VDD VDD} 2 0.13 1}
    M3N   {n {CROSSED DET2 VSS VSS} 1 0.13 1}
    MDCN  {n {VI TESTB DI VSS} 1 0.13 1}
    MDCP  {p {DI TEST VI VDD} 1 0.13 1}
    MAZN  {n {DI PRE DET VSS} 0.5 0.13 1}
    MAZP  {p {DET PREB DI VDD} 0.5 0.13 1}
    MTP   {p {TESTB TEST VDD VDD} 1 0.13 1}
    MTN   {n {TESTB TEST VSS VSS} 0.5 0.13 1}
    MPP   {p {PREB PRE VDD VDD} 4 0.13 1}
    MPN   {n {PREB PRE VSS VSS} 2 0.13 1}
    MNA1P {p {TM2N TEST VDD VDD} 1 0.13 1}
    MNA2P {p {TM2N CLKP VDD VDD} 1 0.13 1}
    MNA1N {n {TM2N TEST NA1 VSS} 1 0.13 1}
    MNA2N {n {NA1 CLKP VSS VSS} 1 0.13 1}
    MTMP  {p {TM2 TM2N VDD VDD} 1 0.13 1}
    MTMN  {n {TM2 TM2N VSS VSS} 0.5 0.13 1}
    SM1   {n {VI TM2N IM VSS} 4 0.13 1}
    SM2   {n {VDUM TM2 IM VSS} 4 0.13 1}
    MDUM  {p {VDUM VDUM VDD VDD} 3.5 1 1}
    MRZS  {p {RZP PREB VDD VDD} 4 0.13 1}
    MRZP  {p {DI DI RZP VDD} 10 1 2}
    MRZN  {n {DI DI RZN VSS} 2 1 1}
    MRZE  {n {RZN PRE VSS VSS} 2 0.13 1}
    MRS1  {n {DET CLKP RS1 VSS} 1 0.13 1}
    MRS2  {n {RS1 WIN RS2 VSS} 1 0.13 1}
    MRS3  {n {RS2 PREB VSS VSS} 1 0.13 1}
    C1    {mim {VI VSS} 26.4 26.4}
    C2    {mim {VI VSS} 26.4 26.4}
    C3    {mim {VI VSS} 26.4 26.4}
    C4    {mim {VI VSS} 26.4 26.4}
    C5    {mim {VI PL} 26.4 26.4}
    C6    {mim {VI PL} 26.4 26.4}
    C7    {mim {VI STEP} 12 12}
    C8    {mim {VI DI} 12 12}
}

# the detector has rows of its own, so that DET, whose slew sets how fast the detector recovers near its
# threshold, stays a few microns long
set rows {
    {n VSS {MAZN MDN M2N M3N}}
    {p VDD {MAZP MDP M2P M3P}}
    {n VSS {dummy:MR0 MR1 MR2 MR0 MR3 MR4 dummy:MR0 MSTN MSA MSB MRS1 MRS2 MRS3 MIBN MTN MPN MNA1N MNA2N MTMN SM2 SM1 MZE MZN MRZE MRZN MDCN}}
    {p VDD {MSTP MSP MIBP MTP MPP MNA1P MNA2P MTMP MDUM MZS MZP MRZS MRZP MDCP}}
    {c {} {C5 C7 C8 C6 C1 C2 C3 C4}}
}

# DET between nets that hold still in normal operation, at twice the pitch, and DET2 kept from DET and DI
set order {TESTB TEST DET2 CROSSED PRE PREB VDD DET VSS DI VI IR IM}
draw_cell woltam_idc $devices $rows {VDD VSS VI IM IR CLKP PRE TEST CROSSED WIN} $order {{1.2 DET}}

# woltam_fbarray

set devices {
    MM       {p {MT GATE VDD VDD} 200 10 16}
    MMC      {p {GATE IREF MT VDD} 40 0.5 8}
    RCAS     {rppd {GATE IREF} 1 14.4}
    MDUMMYL  {p {VDD VDD VDD VDD} 50 10 4}
    MDUMMYR  {p {VDD VDD VDD VDD} 50 10 4}
}
for {set unit 0} {$unit < 7} {incr unit} {
    dict set devices MU$unit  [list p [list DRAIN$unit GATE VDD VDD] 50 10 4]
    dict set devices MC$unit  [list p [list SW$unit IREF DRAIN$unit VDD] 10 0.5 2]
    dict set devices MS$unit  [list p [list VI SELB$unit SW$unit VDD] 6 0.13 1]
    dict set devices MD$unit  [list p [list DUMP$unit SEL$unit SW$unit VDD] 6 0.13 1]
    dict set devices MDUMP$unit [list p [list VSS VSS DUMP$unit VDD] 12 1 2]
    dict set devices MPA$unit [list p [list SELB$unit WIN VDD VDD] 0.84 0.13 1]
    dict set devices MPB$unit [list p [list SELB$unit FB$unit VDD VDD] 0.84 0.13 1]
    dict set devices MNA$unit [list n [list SELB$unit WIN STACK$unit VSS] 1 0.13 1]
    dict set devices MNB$unit [list n [list STACK$unit FB$unit VSS VSS] 1 0.13 1]
    dict set devices MPI$unit [list p [list SEL$unit SELB$unit VDD VDD] 1.12 0.13 1]
    dict set devices MNI$unit [list n [list SEL$unit SELB$unit VSS VSS] 0.74 0.13 1]
}

# each unit's drivers sit in one column of the two logic rows, and its cascode, switch pair and dump device
# in the same column of a row of their own, turned upside down: SEL and SELB then reach the switch gates from
# below and never pass the drains, which leave the cascodes upwards towards the array. The cascode's drain,
# the only node that swings, is one short track. A column is 18.0 um, a whole number of track pitches, so that
# every unit's spines land in the same places about its devices.
set logic_n {gap:1.68}
set logic_p {gap:1.68}
set switches {MMC}
for {set unit 0} {$unit < 7} {incr unit} {
    lappend logic_n MNA$unit MNB$unit MNI$unit gap:13.17
    lappend logic_p MPA$unit MPB$unit MPI$unit gap:11.31
    lappend switches gap:2.21 MC$unit MS$unit MD$unit gap:2.97 MDUMP$unit
}

# units and master in two rows, one the mirror of the other, so that all share one centroid
set array {MM*2 MU0*2 MU1*2 MM*2 MU2*2 MU3*2 MU4*2 MM*2 MU5*2 MU6*2 MM*2}
set rows [list \
    [list n VSS $logic_n right] \
    [list p VDD $logic_p right] \
    [list p VDD $switches {right flip}] \
    [list p VDD [concat MDUMMYL*2 $array MDUMMYR*2]] \
    [list p VDD [concat MDUMMYL*2 [lreverse $array] MDUMMYR*2]] \
    [list c {} {RCAS} right]]

# the drains are wired alike for every unit, each between two VSS shields, so that every unit sees the
# same load whichever units switch with it. Each unit dumps into a PMOS of its own: the level of a dump
# node then depends on that unit alone, and what couples it to the drains adds the same charge for every
# unit instead of one that grows with the code.
set drains {}
set selects {}
set dumps {}
set nodes {}
for {set unit 0} {$unit < 7} {incr unit} {
    lappend drains DRAIN$unit
    lappend selects SEL$unit SELB$unit
    lappend dumps DUMP$unit
    lappend nodes SW$unit
}

# the cascodes' drains, V_i and the dump nodes nearest the switches, so that their straps stay short, the
# cascode gate line kept from SEL and SELB by VSS, and the unit gate line's spine among quiet nets, away from
# the fb ports; the local nets of all units share one track level each, so that every unit's column is drawn
# alike
set order [concat $nodes VI $dumps VDD $drains MT GATE IREF VSS $selects]
set shared {}
foreach prefix {SW SEL SELB DUMP STACK} {
    lappend shared [lmap unit {0 1 2 3 4 5 6} {string cat $prefix $unit}]
}
draw_cell woltam_fbarray $devices $rows {VDD VSS IREF WIN FB0 FB1 FB2 FB3 FB4 FB5 FB6 VI} $order \
    [list [list 1.2 $drains VSS]] [concat $selects $dumps $nodes] $shared

quit -noprompt
