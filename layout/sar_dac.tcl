# split mim dac: p array on the left, n replica mirrored on the right
# run in build/gds with the kit's magicrc, writes sar_dac.gds there

drc off
snap internal
load sar_dac -silent

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# device generators
proc generate {name args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    set cell [lindex [cellname list children sar_dac] 0]
    select cell $name
    delete
    return $cell
}
set unit [generate u0 sky130::sky130_fd_pr__cap_mim_m3_1 u0 w 3.2 l 3.2]
set trim_switch [generate s0 sky130::sky130_fd_pr__nfet_01v8 s0 w 0.42 l 0.15 guard 0 botc 0]
set top_reset [generate r0 sky130::sky130_fd_pr__nfet_01v8 r0 w 3 l 0.15 guard 0 topc 0]
set lsb_reset [generate r1 sky130::sky130_fd_pr__nfet_01v8 r1 w 1 l 0.15 guard 0 topc 0]

proc place {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
}

# unit grid, row 11 first; columns 0 and 25 and rows 0 and 11 are the dummy ring
#   # dummy on VSS      % dummy on VSS through a track      ^ msb node to VSS, so the msb row ends alike
#   9..6 msb units      5..0 lsb units      / bridge      - cd2 fixed part
#   G..A trim units (bit 6..0) on the lsb node      g..a their series units, top plate on VSS
# The msb row sits at the top edge, below the ring and above a row of dummies that holds the bridge,
# so no bottom-plate track runs under or beside the msb node or the bridge. Its units route up, every
# other unit routes down. The bridge lands on the msb node over the two ^ units. The msb row is
# symmetric about column 9, and the lsb block is point-symmetric about its own centre on that column.
# Each trim unit shares its bottom plate with the series unit below it, and that unit's own switch
# sits under the shared plate, so a trim node has no wire beyond its own unit. Every series unit of
# bits 5 to 2 has a unit on the lsb node below it, as those of bit 6 have, so their plates see alike.
set map {
    ##########################
    ^9897^9896989^7989########
    #####/###%###/############
    ##----54-0-45-GGGGGGGGGGG#
    ##---535414535ggggggggggg#
    ##---452555254GGGGGFFFFFF#
    ###--545353545gggggffffff#
    ###--545353545FFEEEEDDCAB#
    ###--452555254ffeeeeddcab#
    ###--535414535---------ab#
    ###---54---45-#####aaaaab#
    ##########################
}
set pitch_x 4.8
set pitch_y 6.2
set columns 26
set rows 12
set msb_row 10
# rows from here up are turned over, so their bottom-plate stubs face up
set turned_from 9
# the lsb node runs down the gap after column 13, between the lsb block and the trim bank
set spine_after 13
set spine_top 8
# gate and VSS lines of the trim switches leave on met3 beside the ring
set channel_gap 3.2
set channel_pitch 0.9
# every switch row carries this many met2 lines across the whole bank, its passing gate lines and VSS
# dummies, so every trim node has the same static lines under it whatever bits share its row
set pass_levels 5

# capm centre to the generator's origin, the via2 landing in the bottom-plate extension, track slots
set capm_offset 0.73
set via_centre 1.92
set track_first -1.47
set track_pitch 0.42

# buses: below the array from the top down, and the msb buses above it
set bottom_levels {VSS B5 B4 B3 B2 B1 B0 VCM}
set top_levels {B6 B7 B8 B9}
set bus_pitch 0.9
set bus_width 0.5
set bottom_first -3.8
set top_first [expr {($rows - 1) * $pitch_y + 3.8}]

proc code {row column} {
    global map rows
    return [string index [lindex $map [expr {$rows - 1 - $row}]] $column]
}

proc trim_bit {c} { return [expr {6 - [string first [string toupper $c] GFEDCBA]}] }
proc is_trim {c} { return [expr {[string first [string toupper $c] GFEDCBA] >= 0}] }

proc top_net {side c} {
    set upper [string toupper $side]
    if {$c in {# % a b c d e f g}} { return VSS }
    if {$c in {^ 9 8 7 6}} { return TOP$upper }
    return lsb$side
}

# bottom net and its route: jog (met4 to a top plate), up or down (met2 track to a bus)
proc bottom_net {side c} {
    set upper [string toupper $side]
    if {$c eq "#"} { return {VSS jog} }
    if {$c eq "/"} { return [list TOP$upper jog] }
    if {$c in {- % ^}} { return {VSS down} }
    if {$c in {9 8 7 6}} { return [list B$upper$c up] }
    if {[string is digit $c]} { return [list B$upper$c down] }
    return {trim local}
}

# trim units that share a bottom plate: a trim unit over its series unit, and the series units of bits 1 and 0
proc joined {upper lower} {
    if {![is_trim $upper] || ![is_trim $lower] || [trim_bit $upper] != [trim_bit $lower]} { return 0 }
    if {[string is upper $upper] && [string is lower $lower]} { return 1 }
    return [expr {[string is lower $upper] && [string is lower $lower] && [trim_bit $upper] <= 1}]
}

proc level_name {net} {
    if {$net in {VSS VCM}} { return $net }
    regexp {^B[PN](\d)$} $net -> bit
    return B$bit
}

proc bus {net} {
    global bottom_levels top_levels bottom_first top_first bus_pitch bus_width
    set name [level_name $net]
    set level [lsearch $bottom_levels $name]
    if {$level >= 0} {
        set high [expr {$bottom_first - $level * $bus_pitch}]
        return [list [expr {$high - $bus_width}] $high]
    }
    set low [expr {$top_first + [lsearch $top_levels $name] * $bus_pitch}]
    return [list $low [expr {$low + $bus_width}]]
}

proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y} {
    foreach layer {m1 m2 m3 m4} { rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one array with its switches; column 0 at origin, columns running in direction +1 or -1
proc draw_array {side origin direction} {
    global unit pitch_x pitch_y columns rows msb_row turned_from spine_after spine_top
    global capm_offset via_centre track_first track_pitch
    global trim_switch top_reset lsb_reset bus_pitch bus_width
    set upper [string toupper $side]
    set column_x {}
    for {set i 0} {$i < $columns} {incr i} { lappend column_x [expr {$origin + $direction * $i * $pitch_x}] }
    set spine_x [expr {[lindex $column_x $spine_after] + $direction * $pitch_x / 2.0}]

    # units, their jogs and tracks
    array unset switches
    for {set i 0} {$i < $columns} {incr i} {
        set x [lindex $column_x $i]
        set nets {}
        array unset landing
        array unset way
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$r * $pitch_y}]
            set c [code $r $i]
            set turn [expr {$r >= $turned_from ? -1 : 1}]
            if {$turn > 0} {
                place $unit 90 $x [expr {$y - $capm_offset}]
            } else {
                place $unit 270 $x [expr {$y + $capm_offset}]
            }
            if {$c in {# %}} {
                rect m4 [expr {$x - 0.25}] [expr {$y - $turn * 3.0}] [expr {$x + 0.25}] [expr {$y - $turn * 1.3}]
            }
            if {$c eq "/"} {
                # bottom plate up to the msb unit above, top plate through the next gap to the lsb row below
                rect m4 [expr {$x - 0.25}] [expr {$y + 3.0}] [expr {$x + 0.25}] [expr {$y + $pitch_y - 1.3}]
                set inward [expr {$i < 9 ? 1 : -1}]
                set gap_x [expr {$x + $direction * $inward * $pitch_x / 2.0}]
                rect m4 $x [expr {$y - 0.25}] $gap_x [expr {$y + 0.25}]
                rect m4 [expr {$gap_x - 0.2}] [expr {$y - $pitch_y - 0.25}] [expr {$gap_x + 0.2}] [expr {$y + 0.25}]
            }
            lassign [bottom_net $side $c] net route
            if {$r > 0 && [joined $c [code [expr {$r - 1}] $i]]} {
                rect m3 [expr {$x - 1.8}] [expr {$y - $pitch_y + 1.8}] [expr {$x + 1.8}] [expr {$y - 3.26}]
                if {[string is upper $c]} { lappend switches($r) [list $x [trim_bit $c]] }
            }
            if {$i > 0 && [joined [code $r [expr {$i - 1}]] $c] && [string is lower $c]} {
                set before [lindex $column_x [expr {$i - 1}]]
                rect m3 [expr {$before + $direction * 1.8}] [expr {$y - 3.26}] [expr {$x - $direction * 1.8}] [expr {$y + 1.8}]
            }
            if {$route ne "up" && $route ne "down"} { continue }
            if {$net ni $nets} { lappend nets $net }
            set way($net) $route
            set offset [expr {$track_first + $track_pitch * [lsearch $nets $net]}]
            set via_y [expr {$y - $turn * $via_centre}]
            via2 [expr {$x + $offset}] $via_y
            lappend landing($net) $via_y
        }
        if {[llength $nets] > 8} { error "column $i needs [llength $nets] tracks" }
        foreach net $nets {
            set tx [expr {$x + $track_first + $track_pitch * [lsearch $nets $net]}]
            set ys [lsort -real $landing($net)]
            lassign [bus $net] low high
            if {$way($net) eq "up"} {
                rect m2 [expr {$tx - 0.14}] [expr {[lindex $ys 0] - 0.24}] [expr {$tx + 0.14}] [expr {$high + 0.05}]
            } else {
                rect m2 [expr {$tx - 0.14}] [expr {[lindex $ys end] + 0.24}] [expr {$tx + 0.14}] [expr {$low - 0.05}]
            }
            via2 $tx [expr {($low + $high) / 2.0}]
        }
    }

    # top plate straps along each row, split at the spine gap where the spine runs
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        for {set i 0} {$i < $columns - 1} {incr i} {
            set here [top_net $side [code $r $i]]
            set next [top_net $side [code $r [expr {$i + 1}]]]
            if {$here eq $next && !($i == $spine_after && $r <= $spine_top)} {
                rect m4 [lindex $column_x $i] [expr {$y - 0.25}] [lindex $column_x [expr {$i + 1}]] [expr {$y + 0.25}]
            }
        }
        foreach i [list $spine_after [expr {$spine_after + 1}]] {
            if {$r <= $spine_top && [top_net $side [code $r $i]] eq "lsb$side"} {
                rect m4 [lindex $column_x $i] [expr {$y - 0.25}] $spine_x [expr {$y + 0.25}]
            }
        }
    }

    # dummy ring columns
    foreach i [list 0 [expr {$columns - 1}]] {
        set x [lindex $column_x $i]
        for {set r 0} {$r < $rows - 1} {incr r} {
            if {[code $r $i] eq "#" && [code [expr {$r + 1}] $i] eq "#"} {
                rect m4 [expr {$x - 0.25}] [expr {$r * $pitch_y}] [expr {$x + 0.25}] [expr {($r + 1) * $pitch_y}]
            }
        }
    }

    # bottom ring row to the VSS bus
    lassign [bus VSS] low high
    for {set i 0} {$i < $columns} {incr i} {
        set x [lindex $column_x $i]
        rect m4 [expr {$x - 0.25}] -3.0 [expr {$x + 0.25}] [expr {$low + 0.05}]
        via3 $x [expr {($low + $high) / 2.0}]
    }

    # trim switches under the shared plates, one row of them above each row of series units
    global channel_gap channel_pitch pass_levels
    set ring_x [lindex $column_x end]
    set vss_x [expr {$ring_x + $direction * $channel_gap}]
    set gates [expr {$side eq "p" ? {TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} : {VDDA VSS VSS VSS VSS VSS VSS}}]
    set lines [expr {$side eq "p" ? {VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} : {VSS VDDA}}]
    array unset reach
    foreach r [lsort -integer [array names switches]] {
        set row_y [expr {($r - 1) * $pitch_y + 2.37}]
        set found [lsort -real -index 0 $switches($r)]
        if {$direction < 0} { set found [lreverse $found] }
        foreach item $found {
            lassign $item x bit
            place $trim_switch {} $x $row_y
            # drain straight up into the shared plate, source down to the tap
            rect m1 [expr {$x - 0.38}] [expr {$row_y - 0.42}] [expr {$x - 0.06}] [expr {$row_y - 0.06}]
            rect via1 [expr {$x - 0.35}] [expr {$row_y - 0.37}] [expr {$x - 0.09}] [expr {$row_y - 0.11}]
            rect m2 [expr {$x - 0.44}] [expr {$row_y - 0.46}] [expr {$x - 0.0}] [expr {$row_y - 0.02}]
            via2 [expr {$x - 0.22}] [expr {$row_y - 0.24}]
            rect m1 [expr {$x + 0.105}] [expr {$row_y - 1.0}] [expr {$x + 0.335}] [expr {$row_y - 0.3}]
        }

        # gate segments run out to the channel, all but the last over the others on met2
        set segments {}
        foreach item $found {
            lassign $item x bit
            set gate [lindex $gates [expr {6 - $bit}]]
            if {[llength $segments] && [lindex $segments end 0] eq $gate} {
                lset segments end 2 $x
            } else {
                lappend segments [list $gate $x $x]
            }
        }
        set bank_start [expr {[lindex $found 0 0] - $direction * 2.1}]
        if {[llength $segments] - 1 > $pass_levels} { error "row $r needs [expr {[llength $segments] - 1}] passing lines" }
        set level 0
        foreach segment $segments {
            lassign $segment gate first last
            set line_x [expr {$ring_x + $direction * ($channel_gap + $channel_pitch * [lsearch $lines $gate])}]
            rect m1 [expr {$first - $direction * 0.3}] [expr {$row_y + 0.215}] [expr {$last + $direction * 0.3}] [expr {$row_y + 0.445}]
            if {$segment ne [lindex $segments end]} {
                set pass_y [expr {$row_y + 1.0 + 0.6 * $level}]
                set turn_x [expr {$last + $direction * 0.8}]
                rect m1 [expr {$turn_x - 0.22}] [expr {$row_y + 0.215}] [expr {$turn_x + 0.22}] [expr {$pass_y + 0.22}]
                rect m1 $last [expr {$row_y + 0.215}] $turn_x [expr {$row_y + 0.445}]
                rect via1 [expr {$turn_x - 0.13}] [expr {$pass_y - 0.13}] [expr {$turn_x + 0.13}] [expr {$pass_y + 0.13}]
                rect m2 [expr {$turn_x - 0.22}] [expr {$pass_y - 0.22}] [expr {$turn_x + 0.22}] [expr {$pass_y + 0.22}]
                rect m2 $bank_start [expr {$pass_y - 0.07}] $line_x [expr {$pass_y + 0.07}]
                rect m2 [expr {$line_x - 0.22}] [expr {$pass_y - 0.22}] [expr {$line_x + 0.22}] [expr {$pass_y + 0.22}]
                incr level
            } else {
                set pass_y [expr {$row_y + 0.33}]
                rect m1 $last [expr {$row_y + 0.215}] $line_x [expr {$row_y + 0.445}]
                rect m1 [expr {$line_x - 0.22}] [expr {$pass_y - 0.22}] [expr {$line_x + 0.22}] [expr {$pass_y + 0.22}]
                rect via1 [expr {$line_x - 0.13}] [expr {$pass_y - 0.13}] [expr {$line_x + 0.13}] [expr {$pass_y + 0.13}]
                rect m2 [expr {$line_x - 0.22}] [expr {$pass_y - 0.22}] [expr {$line_x + 0.22}] [expr {$pass_y + 0.22}]
            }
            via2 $line_x $pass_y
            lappend reach($gate) $pass_y
        }

        # the free levels as VSS dummies out to the VSS line
        for {} {$level < $pass_levels} {incr level} {
            set pass_y [expr {$row_y + 1.0 + 0.6 * $level}]
            rect m2 $bank_start [expr {$pass_y - 0.07}] $vss_x [expr {$pass_y + 0.07}]
            rect m2 [expr {$vss_x - 0.22}] [expr {$pass_y - 0.22}] [expr {$vss_x + 0.22}] [expr {$pass_y + 0.22}]
            via2 $vss_x $pass_y
            lappend reach(VSS) $pass_y
        }

        # substrate tap under the switches, out to the VSS line
        set tap_y [expr {$row_y - 1.0}]
        set first [lindex $found 0 0]
        set line_x $vss_x
        set tap_end [expr {$line_x - $direction * 0.6}]
        rect psubdiff [expr {$first - $direction * 0.6}] [expr {$tap_y - 0.21}] $tap_end [expr {$tap_y + 0.21}]
        rect li [expr {$first - $direction * 0.6}] [expr {$tap_y - 0.13}] $tap_end [expr {$tap_y + 0.13}]
        rect psc [expr {$first - $direction * 0.4}] [expr {$tap_y - 0.085}] [expr {$tap_end - $direction * 0.2}] [expr {$tap_y + 0.085}]
        rect mcon [expr {$first - $direction * 0.3}] [expr {$tap_y - 0.085}] [expr {$tap_end - $direction * 0.3}] [expr {$tap_y + 0.085}]
        rect m1 [expr {$first - $direction * 0.6}] [expr {$tap_y - 0.14}] [expr {$line_x + $direction * 0.22}] [expr {$tap_y + 0.14}]
        rect m1 [expr {$line_x - 0.22}] [expr {$tap_y - 0.22}] [expr {$line_x + 0.22}] [expr {$tap_y + 0.22}]
        rect via1 [expr {$line_x - 0.13}] [expr {$tap_y - 0.13}] [expr {$line_x + 0.13}] [expr {$tap_y + 0.13}]
        rect m2 [expr {$line_x - 0.22}] [expr {$tap_y - 0.22}] [expr {$line_x + 0.22}] [expr {$tap_y + 0.22}]
        via2 $line_x $tap_y
        lappend reach(VSS) $tap_y
    }

    # channel lines on met3, the VSS line tied to the ring
    lappend reach(VSS) 0.0
    rect m4 $ring_x -0.25 [expr {$vss_x + $direction * 0.3}] 0.25
    via3 $vss_x 0.0
    foreach gate [array names reach] {
        set line_x [expr {$ring_x + $direction * ($channel_gap + $channel_pitch * [lsearch $lines $gate])}]
        set ys [lsort -real $reach($gate)]
        rect m3 [expr {$line_x - 0.25}] [expr {[lindex $ys 0] - 0.3}] [expr {$line_x + 0.25}] [expr {[lindex $ys end] + 0.3}]
        if {$gate ne "VSS"} { tag $gate m3 $line_x [lindex $ys end] }
    }

    # reset switches below the buses, gates on the TS line
    lassign [bus VCM] vcm_low vcm_high
    lassign [bus VSS] vss_low vss_high
    set ts_y [expr {$vcm_low - 5.0}]
    set exit_x [expr {[lindex $column_x 0] - $direction * 4.0}]
    set results {}
    foreach {cell width device_x node} [list \
            $top_reset 3 [lindex $column_x 1] TOP$upper \
            $lsb_reset 1 [expr {$spine_x + $direction * 1.0}] lsb$side] {
        set device_y [expr {$ts_y + $width / 2.0 - 0.155 + 0.39}]
        place $cell {} $device_x $device_y
        set diff_high [expr {$device_y + $width / 2.0 + 0.155}]
        set stack_x [expr {$device_x - $direction * 1.0}]
        set stack_y [expr {$device_y + 0.155}]
        stack $stack_x $stack_y
        set near [expr {$device_x - $direction * 0.22}]
        set far [expr {$device_x + $direction * 0.22}]
        rect m1 $stack_x [expr {$stack_y - 0.2}] $near [expr {$stack_y + 0.2}]
        rect m1 [expr {$far - 0.13}] [expr {$diff_high - 0.34}] [expr {$far + 0.13}] [expr {$diff_high - 0.02}]
        rect via1 [expr {$far - 0.13}] [expr {$diff_high - 0.31}] [expr {$far + 0.13}] [expr {$diff_high - 0.05}]
        rect m2 [expr {$far - 0.14}] [expr {$diff_high - 0.4}] [expr {$far + 0.14}] [expr {$vcm_high + 0.05}]
        via2 $far [expr {($vcm_low + $vcm_high) / 2.0}]

        # its own substrate tap, up to the VSS bus
        set tap_x [expr {$device_x + $direction * 1.2}]
        rect psubdiff [expr {$tap_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$stack_y + 0.3}]
        rect psc [expr {$tap_x - 0.085}] [expr {$stack_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$stack_y + 0.085}]
        rect li [expr {$tap_x - 0.17}] [expr {$stack_y - 0.17}] [expr {$tap_x + 0.17}] [expr {$stack_y + 0.17}]
        rect mcon [expr {$tap_x - 0.085}] [expr {$stack_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$stack_y + 0.085}]
        rect m1 [expr {$tap_x - 0.17}] [expr {$stack_y - 0.2}] [expr {$tap_x + 0.17}] [expr {$stack_y + 0.45}]
        rect via1 [expr {$tap_x - 0.13}] [expr {$stack_y + 0.1}] [expr {$tap_x + 0.13}] [expr {$stack_y + 0.36}]
        rect m2 [expr {$tap_x - 0.14}] [expr {$stack_y + 0.07}] [expr {$tap_x + 0.14}] [expr {$vss_high + 0.05}]
        via2 $tap_x [expr {($vss_low + $vss_high) / 2.0}]

        lappend results $device_x
        if {$node eq "TOP$upper"} {
            set msb_y [expr {$msb_row * $pitch_y}]
            rect m4 [lindex $column_x 0] [expr {$msb_y - 0.25}] $exit_x [expr {$msb_y + 0.25}]
            rect m4 [expr {$exit_x - 0.25}] [expr {$msb_y + 0.25}] [expr {$exit_x + 0.25}] [expr {$stack_y - 0.25}]
            rect m4 $exit_x [expr {$stack_y - 0.25}] $stack_x [expr {$stack_y + 0.25}]
            tag TOP$upper m4 $exit_x [expr {$msb_y - 1.0}]
        } else {
            rect m4 [expr {$spine_x - 0.2}] [expr {$stack_y - 0.25}] [expr {$spine_x + 0.2}] [expr {$spine_top * $pitch_y + 0.25}]
        }
    }

    return [list $column_x $results $ts_y]
}

lassign [draw_array p 0.0 1] p_columns p_resets ts_y
# the two channels sit between the arrays
lassign [draw_array n [expr {2 * ($columns - 1) * $pitch_x + 2 * $channel_gap + 8 * $channel_pitch + 2.0}] -1] n_columns n_resets

# buses, labelled at the outer ends
set left [expr {[lindex $p_columns 0] - $pitch_x / 2.0}]
set middle_p [expr {[lindex $p_columns end] + 2.0}]
set middle_n [expr {[lindex $n_columns end] - 2.0}]
set right [expr {[lindex $n_columns 0] + $pitch_x / 2.0}]
foreach net {VSS VCM} {
    lassign [bus $net] low high
    rect m3 $left $low $right $high
    tag $net m3 $left [expr {($low + $high) / 2.0}]
}
# the lsb buses stop short of the lsb node's spine, which comes down past their ends to its reset switch
set spine_p [expr {[lindex $p_columns $spine_after] + 1.7}]
set spine_n [expr {[lindex $n_columns $spine_after] - 1.7}]
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set ends [expr {$bit >= 6 ? [list $middle_p $middle_n] : [list $spine_p $spine_n]}]
    lassign [bus BP$bit] low high
    rect m3 $left $low [lindex $ends 0] $high
    tag BP$bit m3 $left [expr {($low + $high) / 2.0}]
    rect m3 [lindex $ends 1] $low $right $high
    tag BN$bit m3 $right [expr {($low + $high) / 2.0}]
}
# TS line under both rows
set ts_left [expr {min([lindex $p_resets 0], [lindex $p_resets 1]) - 0.145}]
set ts_right [expr {max([lindex $n_resets 0], [lindex $n_resets 1]) + 0.145}]
rect m1 $ts_left $ts_y $ts_right [expr {$ts_y + 0.23}]
tag TS m1 [lindex $p_resets 0] [expr {$ts_y + 0.115}]

select top cell
gds write sar_dac.gds
quit -noprompt
