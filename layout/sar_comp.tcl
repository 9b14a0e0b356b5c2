# run from the repository root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_comp.tcl

set root [pwd]
set work build/layout/sar_comp
file mkdir $work build/gds
cd $work
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
snap internal
load sar_comp -silent
box 0 0 0 0

proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# devices: name, kind, drain, gate, source, w, l
# p and pl sit in the nwell on VDDA, n on the substrate (VSS)
set devices {
    m1  p  idle     CLK      VDDA     2    0.15
    m2  p  idle     busy     VDDA     2    0.15
    m3  n  idle     CLK      n1       2    0.15
    m4  n  n1       busy     VSS      2    0.15
    m5  p  n2       lpb      VDDA     1    0.15
    m6  p  busy     lnb      n2       1    0.15
    m7  n  busy     lpb      VSS      0.5  0.15
    m8  n  busy     lnb      VSS      0.5  0.15
    m9  p  tail     idle     VDDA     2    0.15
    m10 pl dp       INP      tail     12   0.4
    m11 pl dp       INP      tail     12   0.4
    m12 pl dp       INP      tail     12   0.4
    m13 pl dp       INP      tail     12   0.4
    m14 pl dn       INN      tail     12   0.4
    m15 pl dn       INN      tail     12   0.4
    m16 pl dn       INN      tail     12   0.4
    m17 pl dn       INN      tail     12   0.4
    m18 n  dp       clear    VSS      2    0.15
    m19 n  dn       clear    VSS      2    0.15
    m20 n  ap       dp       VSS      2    0.3
    m21 n  an       dn       VSS      2    0.3
    m22 n  lp       ln       ap       1    0.3
    m23 n  ln       lp       an       1    0.3
    m24 p  lp       ln       VDDA     1    0.3
    m25 p  ln       lp       VDDA     1    0.3
    m26 p  lp       CLK      VDDA     1    0.15
    m27 p  ln       CLK      VDDA     1    0.15
    m28 n  lpb      lp       VSS      0.5  0.15
    m29 p  lpb      lp       VDDA     1    0.15
    m30 n  lnb      ln       VSS      0.5  0.15
    m31 p  lnb      ln       VDDA     1    0.15
    m32 n  reset_n  lpb      VSS      1    0.15
    m33 p  reset_n  lpb      VDDA     1    0.15
    m34 n  set_n    lnb      VSS      1    0.15
    m35 p  set_n    lnb      VDDA     1    0.15
    m36 p  q        set_n    VDDA     1    0.15
    m37 p  q        qb       VDDA     1    0.15
    m38 n  q        set_n    n3       1    0.15
    m39 n  n3       qb       VSS      1    0.15
    m40 p  qb       reset_n  VDDA     1    0.15
    m41 p  qb       q        VDDA     1    0.15
    m42 n  qb       reset_n  n4       1    0.15
    m43 n  n4       q        VSS      1    0.15
    m44 n  OUT      qb       VSS      1    0.15
    m45 p  OUT      qb       VDDA     2    0.15
    m46 p  ap       CLK      an       1    0.15
    m47 n  release1 idle     VSS      0.42 0.5
    m48 p  release1 idle     VDDA     0.84 0.5
    m49 n  release2 release1 VSS      0.42 0.5
    m50 p  release2 release1 VDDA     0.84 0.5
    m51 n  release3 release2 VSS      0.42 0.5
    m52 p  release3 release2 VDDA     0.84 0.5
    m53 n  clear    release3 VSS      1    0.15
    m54 p  clear    release3 VDDA     2    0.15
}

# rows from the top, placed from the centre outwards, every gate contact on top: the core
# mirrored about the centre with the equalizer between the two latch halves, the capacitors
# under it, then the logic
# the input pair is ABBA BAAB, common-centroid about the centre
set rows {
    cp p m46 {m24 m26 m29 m11 m15 m14 m10}  {m25 m27 m31 m17 m13 m12 m16 m9}
    cn n tap {m22 m20 m18 m28}               {m23 m21 m19 m30}
    ln n m3  {m4 m47 m49 m51 m53}            {m7 m8 m32 m34 m38 m39 m42 m43 m44}
    lp p m1  {m2 m48 m50 m52 m54}            {m5 m6 m33 m35 m36 m37 m40 m41 m45}
}

set kit(p)  sky130_fd_pr__pfet_01v8
set kit(pl) sky130_fd_pr__pfet_01v8_lvt
set kit(n)  sky130_fd_pr__nfet_01v8
foreach {name kind drain gate source w l} $devices {
    set device($name) [list $kind $drain $gate $source $w $l]
}

set gap 0.6
set centre_gap 1.6
set track_pitch 0.8
set channel_gap 1.0

proc place {name kind w l} {
    global kit
    box 0 0 0 0
    magic::gencell sky130::$kit($kind) $name w $w l $l nf 1 guard 0 topc 1 botc 0
    select cell $name
    set bb [box values]
    return [list [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
}

proc place_row {row centre left right ycentre} {
    global device gap centre_gap taps
    set extent {}
    if {$centre eq "tap"} {
        set taps($row) 0
        set half [expr {$centre_gap / 2}]
    } else {
        set taps($row) {}
        lassign $device($centre) kind drain gate source w l
        lassign [place $centre $kind $w $l] width height
        select cell $centre
        move to [i [expr {-$width / 2}]] [i [expr {$ycentre - $height / 2}]]
        lappend extent [list [expr {-$width / 2}] [expr {$ycentre - $height / 2}] [expr {$width / 2}] [expr {$ycentre + $height / 2}]]
        set half [expr {$width / 2 + $gap}]
    }
    foreach side {-1 1} names [list $left $right] {
        set cursor [expr {$side * $half}]
        foreach name $names {
            if {$name eq "tap"} {
                lappend taps($row) [expr {$cursor + $side * 0.3}]
                set cursor [expr {$cursor + $side * (0.6 + $gap)}]
                continue
            }
            lassign $device($name) kind drain gate source w l
            lassign [place $name $kind $w $l] width height
            if {$side < 0} { set x1 [expr {$cursor - $width}] } else { set x1 $cursor }
            select cell $name
            if {$side > 0} { sideways }
            move to [i $x1] [i [expr {$ycentre - $height / 2}]]
            set cursor [expr {$cursor + $side * ($width + $gap)}]
            lappend extent [list $x1 [expr {$ycentre - $height / 2}] [expr {$x1 + $width}] [expr {$ycentre + $height / 2}]]
        }
        set end($side) $cursor
    }
    set bottom 1e9
    set top -1e9
    foreach e $extent {
        set bottom [expr {min($bottom, [lindex $e 1])}]
        set top [expr {max($top, [lindex $e 3])}]
    }
    return [list $end(-1) $end(1) $bottom $top]
}

# every row takes its gates in the channel above it and its drains and sources in the one below
# rows and capacitors are parked apart until the channels are sized
set index 0
foreach {row kind centre left right} $rows {
    set park($row) [expr {-200 * [incr index]}]
    set rowkind($row) $kind
    lassign [place_row $row $centre $left $right $park($row)] left_end($row) right_end($row) rowbottom($row) rowtop($row)
    foreach name [concat $left $right $centre] { if {$name ne "tap"} { set rowof($name) $row } }
}
set cap_park -1200

# integration capacitors under the core, mirrored about the centre
foreach name {c1 c2} side {-1 1} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 9 l 9
    select cell $name
    if {$side > 0} { sideways }
    set bb [box values]
    set width [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set height [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    if {$side < 0} { set x1 [expr {-$centre_gap / 2 - $width}] } else { set x1 [expr {$centre_gap / 2}] }
    move to [i $x1] [i [expr {$cap_park - $height / 2}]]
    set cap_height $height
    set cap_width $width
}

# read the drawn geometry back: instance origins from the top cell, metal from each device
writeall force
proc read_mag {file} {
    set scale 0.01
    set layer ""
    set rects {}
    set uses {}
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^use (\S+) +(\S+)} $line -> def inst]} { set current $inst; dict set uses $inst def $def }
        if {[regexp {^transform (\S+) \S+ (\S+) \S+ (\S+) (\S+)} $line -> a c e f]} {
            dict set uses $current transform [list $a [expr {$c * $scale}] $e [expr {$f * $scale}]]
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return [list $rects $uses]
}
lassign [read_mag sar_comp.mag] unused uses

# terminal points: drain and source stripes, gate contacts above and below
proc terminals {inst w} {
    global uses
    set def [dict get $uses $inst def]
    lassign [dict get $uses $inst transform] a ox e oy
    lassign [read_mag $def.mag] rects
    foreach part {left right top bottom} { set box($part) {1e9 1e9 -1e9 -1e9} }
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne "metal1"} { continue }
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        if {$ym > $w / 2.0} { set part top } elseif {$ym < -$w / 2.0} { set part bottom } elseif {$xm < 0} { set part left } else { set part right }
        lassign $box($part) bx1 by1 bx2 by2
        set box($part) [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    set points {}
    foreach part {left right top bottom} {
        lassign $box($part) x1 y1 x2 y2
        dict set points $part [list [expr {$ox + $a * ($x1 + $x2) / 2.0}] [expr {$oy + ($y1 + $y2) / 2.0}]]
    }
    return $points
}

# pins: net, channel, x, y, wide pad; y is relative to the parked row
set pins {}
foreach {name kind drain gate source w l} $devices {
    set points [terminals $name $w]
    set row $rowof($name)
    lappend pins [list $drain $row.sd {*}[dict get $points left] 0]
    lappend pins [list $source $row.sd {*}[dict get $points right] 0]
    lappend pins [list $gate $row.g {*}[dict get $points top] 1]
}
set welltaps {}
foreach {row kind centre left right} $rows {
    if {$kind eq "n"} { set net VSS } else { set net VDDA }
    foreach x [concat [list [expr {$left_end($row) - 0.4}] [expr {$right_end($row) + 0.4}]] $taps($row)] {
        lappend pins [list $net $row.sd $x $park($row) 0]
        lappend welltaps [list $row $x]
    }
}

# capacitor plates reach the nmos channel on metal 4
set risers {}
foreach name {c1 c2} net {dp dn} {
    set def [dict get $uses $name def]
    lassign [dict get $uses $name transform] a ox e oy
    lassign [read_mag $def.mag] rects
    set top {1e9 -1e9}
    set bottom {1e9 -1e9}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "mimcapcontact"} { set top [list [expr {min([lindex $top 0], $x1)}] [expr {max([lindex $top 1], $x2)}]] }
        if {$layer eq "via3"} { set bottom [list [expr {min([lindex $bottom 0], $x1)}] [expr {max([lindex $bottom 1], $x2)}]] }
    }
    lappend risers [list $net [expr {$ox + $a * ([lindex $top 0] + [lindex $top 1]) / 2.0}] [expr {$oy - $cap_park}]]
    lappend risers [list VSS [expr {$ox + $a * ([lindex $bottom 0] + [lindex $bottom 1]) / 2.0}] [expr {$oy - $cap_park}]]
}

# trunks on metal 4 join a net's channels, near the mean of its pins, pairs as mirror images
set channels_of {}
set xs_of {}
foreach pin $pins {
    lassign $pin net channel x
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} { dict lappend channels_of $net $channel }
    dict lappend xs_of $net $x
}
# no trunk crosses the input tracks, where a switching net would kick the floating top plates
set reach 0
foreach pin $pins {
    if {[lindex $pin 0] in {INP INN}} { set reach [expr {max($reach, abs([lindex $pin 2]))}] }
}
set cap_reach [expr {$centre_gap / 2 + $cap_width + 1.0}]
set riser_x(cp) [expr {$reach + 1.2}]
set riser_x(cn) [expr {$right_end(cn) + 2.0}]
set used [list $riser_x(cp) -$riser_x(cp) $riser_x(cn) -$riser_x(cn)]
foreach riser $risers { lappend used [lindex $riser 1] }
# other trunks keep 5 um from those of the preamp outputs and the latch nodes
set quiet {}
# a trunk that reaches the input channel stays clear of the inputs, and one that joins the
# core to the logic passes beside the capacitors
proc free {x net {sensitive 0}} {
    global used quiet reach channels_of pairs cap_reach
    set channels [dict get $channels_of $net]
    if {"cp.g" in $channels && $net ni $pairs && abs($x) < $reach + 0.8} { return 0 }
    if {[lsearch -glob $channels l*] >= 0 && [lsearch -glob $channels c*] >= 0 && abs($x) < $cap_reach} { return 0 }
    foreach u $used { if {abs($u - $x) < 1.0} { return 0 } }
    foreach u $quiet { if {abs($u - $x) < ($sensitive ? 1.0 : 5.0)} { return 0 } }
    return 1
}
set pairs {dp dn lp ln ap an lpb lnb INP INN}
set shielded_pairs {dp dn lp ln ap an INP INN}
set trunk {}
set sensitive {dp dn lp ln ap an}
foreach net [concat $sensitive [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] < 2 || [dict exists $trunk $net]} { continue }
    set xs [dict get $xs_of $net]
    set mean [expr {([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0}]
    set x [expr {round($mean / 0.1) * 0.1}]
    set mate [lsearch -exact $pairs $net]
    if {$mate >= 0} { set mate [lindex $pairs [expr {$mate ^ 1}]] } else { set mate "" }
    if {$mate ne "" && $mate ne $net && [dict exists $channels_of $mate]} {
        set x [expr {abs($x)}]
        set quiet_pair [expr {$net in $sensitive}]
        while {![free $x $net $quiet_pair] || ![free [expr {-$x}] $mate $quiet_pair] || $x < 0.5} { set x [expr {$x + 0.5}] }
        set sign [expr {$mean < 0 ? -1 : 1}]
        dict set trunk $net [expr {$sign * $x}]
        dict set trunk $mate [expr {-$sign * $x}]
        if {$quiet_pair} { lappend quiet $x [expr {-$x}] } else { lappend used $x [expr {-$x}] }
    } else {
        set step 0.5
        while {![free $x $net]} { set x [expr {$x + $step}]; set step [expr {-$step - 0.5 * ($step > 0 ? 1 : -1)}] }
        dict set trunk $net $x
        lappend used $x
    }
}

# tracks per channel, packed left edge first
proc pack {channel} {
    global pins trunk risers shielded_pairs shields shield_span riser_x
    set range {}
    foreach pin $pins {
        lassign $pin net ch x
        if {$ch ne $channel} { continue }
        if {![dict exists $range $net]} { dict set range $net [list $x $x] }
        lassign [dict get $range $net] lo hi
        dict set range $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    if {$channel eq "cn.sd"} {
        lassign [dict get $range VSS] lo hi
        dict set range VSS [list [expr {min($lo, -$riser_x(cn))}] [expr {max($hi, $riser_x(cn))}]]
        foreach riser $risers {
            lassign $riser net x
            lassign [dict get $range $net] lo hi
            dict set range $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
    }
    foreach net [dict keys $range] {
        if {[dict exists $trunk $net]} {
            lassign [dict get $range $net] lo hi
            set x [dict get $trunk $net]
            dict set range $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        }
    }
    # mirrored pairs first, each on two tracks of the same symmetric span between two shields,
    # so that both nets of a pair see the same neighbours
    set ends {}
    set slot {}
    set shields($channel) {}
    set reach_pairs 0
    foreach {first second} $shielded_pairs {
        set present [lmap net [list $first $second] {expr {[dict exists $range $net] ? $net : [continue]}}]
        if {[llength $present] == 0} { continue }
        if {[llength $ends] == 0} { lappend shields($channel) 0; lappend ends 1e9 }
        set span 0
        foreach net $present {
            lassign [dict get $range $net] lo hi
            set span [expr {max($span, abs($lo), abs($hi))}]
        }
        set reach_pairs [expr {max($reach_pairs, $span)}]
        # the nearer track alternates from channel to channel to even out the pair's loads
        set order [list $first $second]
        if {[incr ::turns($first)] % 2 == 0} { set order [lreverse $order] }
        foreach net $order {
            if {$net in $present} { dict set slot $net [list [llength $ends] [expr {-$span}] $span] }
            lappend ends 1e9
        }
        lappend shields($channel) [llength $ends]
        lappend ends 1e9
    }
    set shield_span($channel) [expr {$reach_pairs + 0.6}]
    if {[llength $ends] > 0} { lappend ends 1e9 }
    set order [lsort -real -index 1 [lmap net [dict keys $range] {expr {[dict exists $slot $net] ? [continue] : [list $net [lindex [dict get $range $net] 0]]}}]]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $range $net] lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $lo - 1.2} { incr k }
        if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
        dict set slot $net [list $k $lo $hi]
    }
    return [list [llength $ends] $slot]
}
set channels {cp.g cp.sd cn.g cn.sd ln.g ln.sd lp.g lp.sd}
foreach channel $channels { lassign [pack $channel] count($channel) slot($channel) }

# channel heights fix the rows and the capacitors, from the top down
set cursor 0
foreach {row kind centre left right} $rows {
    set n [expr {max($count($row.g), 1)}]
    set start($row.g) [expr {$cursor - ($n - 1) * $track_pitch}]
    set dir($row.g) 1
    set shift($row) [expr {$start($row.g) - $channel_gap - $rowtop($row)}]
    set start($row.sd) [expr {$rowbottom($row) + $shift($row) - $channel_gap}]
    set dir($row.sd) -1
    set n [expr {max($count($row.sd), 1)}]
    set cursor [expr {$start($row.sd) - ($n - 1) * $track_pitch - 1.5 * $channel_gap}]
    if {$row eq "cn"} {
        set cap_shift [expr {$cursor - 1.0 - $cap_height / 2 - $cap_park}]
        set cursor [expr {$cursor - $cap_height - 2.5}]
    }
}
foreach name [array names rowof] {
    select cell $name
    set bb [box values]
    move to [lindex $bb 0] [expr {[lindex $bb 1] + [i $shift($rowof($name))]}]
}
foreach name {c1 c2} {
    select cell $name
    set bb [box values]
    move to [lindex $bb 0] [expr {[lindex $bb 1] + [i $cap_shift]}]
}
foreach channel $channels {
    foreach net [dict keys $slot($channel)] {
        lassign [dict get $slot($channel) $net] k lo hi
        set track($channel,$net) [expr {$start($channel) + $dir($channel) * $k * $track_pitch}]
        set span($channel,$net) [list $lo $hi]
    }
}

# a pin: via to metal 2, a metal 2 stub to its track, via to metal 3
proc via1 {x y wide} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$wide} { set dx 0.16; set dy 0.13 } else { set dx 0.13; set dy 0.16 }
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}
foreach pin $pins {
    lassign $pin net channel x y wide
    set y [expr {$y + $shift([lindex [split $channel .] 0])}]
    set yt $track($channel,$net)
    via1 $x $y $wide
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via2 $x $yt
}

# well taps
proc tap {kind x y} {
    if {$kind eq "n"} { set diff nsd; set contact nsc } else { set diff psd; set contact psc }
    rect $diff [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
    rect locali [expr {$x - 0.17}] [expr {$y - 0.5}] [expr {$x + 0.17}] [expr {$y + 0.5}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.4}] [expr {$x + 0.085}] [expr {$y + 0.4}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.4}] [expr {$x + 0.16}] [expr {$y + 0.4}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
}
foreach item $welltaps {
    lassign $item row x
    tap [expr {$rowkind($row) eq "p" ? "n" : "p"}] $x [expr {$park($row) + $shift($row)}]
}
foreach {row kind centre left right} $rows {
    if {$kind ne "p"} { continue }
    rect nwell [expr {$left_end($row) - 1.2}] [expr {$rowbottom($row) + $shift($row) - 0.5}] [expr {$right_end($row) + 1.2}] [expr {$rowtop($row) + $shift($row) + 0.5}]
}

# capacitor risers and trunks on metal 4
foreach riser $risers {
    lassign $riser net x oy
    set yt $track(cn.sd,$net)
    rect metal4 [expr {$x - 0.3}] [expr {$oy + $cap_park + $cap_shift}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
    via3 $x $yt
}
foreach net [dict keys $trunk] {
    set x [dict get $trunk $net]
    set ys {}
    foreach channel $channels {
        if {[info exists track($channel,$net)]} {
            lappend ys $track($channel,$net)
            via3 $x $track($channel,$net)
        }
    }
    rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# shields on metal 3, tied to the row's supply track by a metal 4 riser at each end
foreach row {cp cn} supply {VDDA VSS} {
    set ys [list $track($row.sd,$supply)]
    set reach_x [expr {$riser_x($row) + 0.2}]
    foreach channel [list $row.g $row.sd] {
        set half [expr {max($shield_span($channel), $reach_x)}]
        foreach k $shields($channel) {
            set y [expr {$start($channel) + $dir($channel) * $k * $track_pitch}]
            rect metal3 [expr {-$half}] [expr {$y - 0.2}] $half [expr {$y + 0.2}]
            lappend ys $y
        }
    }
    foreach x [list [expr {-$riser_x($row)}] $riser_x($row)] {
        foreach y $ys { via3 $x $y }
        rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    }
}

# tracks on metal 3, the ports labelled at their left ends
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) lo hi
    if {$hi - $lo < 0.3} { set lo [expr {$lo - 0.15}]; set hi [expr {$hi + 0.15}] }
    set yt $track($key)
    rect metal3 [expr {$lo - 0.2}] [expr {$yt - 0.2}] [expr {$hi + 0.2}] [expr {$yt + 0.2}]
}
set index 0
foreach port {INP INN CLK OUT VDDA VSS} channel {cp.g cp.g cp.g lp.sd cp.sd cn.sd} {
    set yt $track($channel,$port)
    set lo [lindex $span($channel,$port) 0]
    box [i [expr {$lo - 0.2}]] [i [expr {$yt - 0.1}]] [i $lo] [i [expr {$yt + 0.1}]]
    label $port c metal3
    port make [incr index]
}

select clear
box 0 0 0 0
drc on
drc check
drc catchup
puts "sar_comp drc: [drc listall count total]"
save sar_comp
gds write $root/build/gds/sar_comp.gds
quit -noprompt
