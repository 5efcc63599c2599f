# DEVICES
# One line a device: name, type, total w, l, fingers, {drain gate source}, half, slot.
# half: c on the centre line, x left, xb right (drawn mirrored). slot: column
# counted from the centre; devices of one slot and half stack from the centre
# out in table order, n-channel below and p-channel above the channel.
# Keep an inverter's two devices in one slot with equal fingers so that their
# gate and drain stubs line up.
set devices {
    {xpdx   n 28   0.45 4 {X      A     VSS}  c  0}
    {xpdxb  n 28   0.45 4 {XB     AB    VSS}  c  0}
    {xdummy n 1    0.45 1 {X      VSS   VSS}  x  0}
    {xbias  n 1    0.45 1 {XB     det   VSS}  xb 0}
    {xlx    p 0.5  1    1 {X      XB    VDDH} x  1}
    {xlxb   p 0.5  1    1 {XB     X     VDDH} xb 1}
    {xasx2  p 24   0.45 4 {X      X2    ax}   x  1}
    {xasb2  p 24   0.45 4 {XB     XB2   axb}  xb 1}
    {xstx   p 6    0.45 1 {X      XB3   ax}   x  1}
    {xstb   p 6    0.45 1 {XB     X3    axb}  xb 1}
    {xasx1  p 12   0.45 2 {ax     XB    VDDH} x  1}
    {xasb1  p 12   0.45 2 {axb    X     VDDH} xb 1}
    {xs1xn  n 4    0.45 2 {X1     X     VSS}  x  2}
    {xs1xp  p 10.4 0.45 2 {X1     X     VDDH} x  2}
    {xs1bn  n 4    0.45 2 {XB1    XB    VSS}  xb 2}
    {xs1bp  p 10.4 0.45 2 {XB1    XB    VDDH} xb 2}
    {xs2xn  n 2    0.45 1 {X2     X1    VSS}  x  3}
    {xs2xp  p 5.2  0.45 1 {X2     X1    VDDH} x  3}
    {xs2bn  n 5    0.45 2 {XB2    XB1   VSS}  xb 3}
    {xs2bp  p 13   0.45 2 {XB2    XB1   VDDH} xb 3}
    {xs3xn  n 0.5  0.45 1 {X3     X2    VSS}  x  4}
    {xs3xp  p 1.3  0.45 1 {X3     X2    VDDH} x  4}
    {xs3bn  n 0.5  0.45 1 {XB3    XB2   VSS}  xb 4}
    {xs3bp  p 1.3  0.45 1 {XB3    XB2   VDDH} xb 4}
    {xcxn   n 2.5  0.45 1 {NG_OFF X     VSS}  x  5}
    {xcxp   p 6.5  0.45 1 {NG_OFF X     VDDH} x  5}
    {xcbn   n 2.5  0.45 1 {pc1    XB    VSS}  xb 5}
    {xcbp   p 6.5  0.45 1 {pc1    XB    VDDH} xb 5}
    {xdetn  n 1    0.45 1 {det    VDDL  VSS}  x  6}
    {xdetc  p 5    2    1 {VDDH   det   VDDH} x  6}
    {xdetp4 p 0.3  10   1 {det    VDDL  det3} x  7}
    {xdetp3 p 0.3  10   1 {det3   VDDL  det2} x  7}
    {xdetp2 p 0.3  10   1 {det2   VDDL  det1} xb 7}
    {xdetp1 p 0.3  10   1 {det1   VDDL  VDDH} xb 7}
    {xcpn   n 5    0.45 2 {PG_OFF pc1   VSS}  xb 6}
    {xcpp   p 13   0.45 2 {PG_OFF pc1   VDDH} xb 6}
}

# TRACKS
# Metal2 tracks from the n-channel row up; nets on one track must not overlap.
# X and XB sit between VDDL and det2, full-width nets that do not switch, so
# both see the same neighbours.
set tracks {
    A
    AB
    VSS
    det
    {PG_OFF det3}
    {NG_OFF pc1}
    {X1 XB1 det1}
    VDDL
    X
    XB
    det2
    X3
    XB3
    {X2 XB2}
    {ax axb}
}
# mirror pairs: each track segment is widened to its partner's mirror image
set mirrored {X XB X3 XB3 X1 XB1 X2 XB2 ax axb NG_OFF pc1}
set ports {A AB X1 XB2 NG_OFF PG_OFF VDDL VDDH VSS}
set labels {X XB pc1}

# GEOMETRY (um)
set gap        0.5   ;# diffusion to diffusion between devices
set tap_gap    0.7   ;# device diffusion to tap diffusion
set pitch      0.5   ;# track pitch, 0.2 wide Metal2
set clearance  0.45  ;# gate contact to nearest track centre
set sd_step    0.38  ;# finger pitch is l + sd_step
set output     build/layout/spals_core.gds

proc fail {message} {
    puts stderr "spals_core.tcl: $message"
    exit 1
}

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc bbox_of {type} {
    select top cell
    set all [box values]
    box values {*}$all
    select clear
    select area $type
    set b [select bbox]
    select clear
    return $b
}

# DEVICE CELLS
# gate contacts face the channel: top of n-channel, bottom of p-channel
proc draw_cell {cell type w l nf} {
    load $cell -silent
    box values 0 0 0 0
    set facing [expr {$type eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set params [dict merge [sg13g2::sg13_hv_${type}mos_defaults] $facing \
        [list w $w l $l nf $nf doports 0 conn_gates 0 viagate 0]]
    sg13g2::sg13_hv_${type}mos_draw $params
    set diff [bbox_of hv${type}diff]
    set pad [bbox_of pc]
    return [list $diff $pad]
}

# Finger and node nets of one device: drain on even nodes, source on odd
proc plain_nets {nets nf} {
    lassign $nets d g s
    set nodes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nodes [expr {$k % 2 ? $s : $d}]
    }
    return [list $nodes [lrepeat $nf $g]]
}

# Two centre devices interdigitated in pairs, A A B B B B A A, with a dummy
# finger on the common source at each end
proc centroid_nets {a b} {
    lassign $a name_a nets_a f
    lassign $b name_b nets_b fb
    lassign $nets_a da ga sa
    lassign $nets_b db gb sb
    if {$f != $fb || $sa ne $sb} { fail "$name_a and $name_b need equal fingers and one source" }
    set half [expr {$f / 2}]
    set gates [concat [list $sa] [lrepeat $half a] [lrepeat $f b] [lrepeat $half a] [list $sa]]
    set nodes [list $sa]
    set gate_nets {}
    foreach g $gates {
        set prev [lindex $nodes end]
        switch $g {
            a { set d $da; set gn $ga }
            b { set d $db; set gn $gb }
            default { set d $sa; set gn $sa }
        }
        if {$prev eq $sa} { lappend nodes $d } elseif {$prev eq $d} { lappend nodes $sa } else {
            fail "centre pair fingers must be a multiple of 4 (got $f)"
        }
        lappend gate_nets $gn
    }
    if {[lindex $nodes end] ne $sa} { fail "centre pair does not end on $sa" }
    return [list $nodes $gate_nets]
}

# BUILD THE CELLS
set cells {}
foreach row {n p} {
    foreach slot [lsort -integer -unique [lmap d $devices {lindex $d 7}]] {
        foreach half {c x xb} {
            set group [lsearch -all -inline -index 7 [lsearch -all -inline -index 6 \
                [lsearch -all -inline -index 1 $devices $row] $half] $slot]
            if {$half eq "c" && [llength $group] == 2} {
                lassign $group a b
                lassign $a name_a type w l f
                lassign $b name_b - wb lb fb
                if {abs(double($w) / $f - double($wb) / $fb) > 1e-6 || $l != $lb} { fail "$name_a and $name_b differ in finger size" }
                lassign [centroid_nets [list $name_a [lindex $a 5] $f] [list $name_b [lindex $b 5] $fb]] nodes gates
                set group [list [list ${name_a}_${name_b} $row $w $l [llength $gates] {} c $slot $nodes $gates 1]]
                set fw [expr {round(double($w) / $f * 100.0) / 100.0}]
            } elseif {$half eq "c" && [llength $group] > 2} {
                fail "slot $slot row $row holds more than two centre devices"
            }
            foreach dev $group {
                lassign $dev name type w l nf nets
                if {[llength $dev] > 8} {
                    lassign [lrange $dev 8 9] nodes gates
                } else {
                    set fw [expr {round(double($w) / $nf * 100.0) / 100.0}]
                    if {abs($fw * $nf - $w) > 0.01 * $w} { fail "$name: finger width $fw is off by more than 1%" }
                    lassign [plain_nets $nets $nf] nodes gates
                }
                if {$fw < 0.3 || $fw > 10} { fail "$name: finger width $fw is outside the model's 0.3 to 10 um" }
                set cell spals_core_$name
                lassign [draw_cell $cell $type $fw $l $nf] diff pad
                lappend cells [dict create name $name cell $cell row $type half $half slot $slot \
                    l $l nf $nf nodes $nodes gates $gates diff $diff pad $pad \
                    tied [expr {[lindex $dev 10] eq "1"}]]
            }
        }
    }
}

# PLACEMENT
# Each slot starts where the widest row of the previous slot ended.
proc cell_width {c} { lassign [dict get $c diff] x1 - x2; return [expr {$x2 - $x1}] }

set edge 0.0
set placed {}
foreach slot [lsort -integer -unique [lmap c $cells {dict get $c slot}]] {
    set slot_end $edge
    foreach row {n p} {
        set members [lmap c $cells {expr {[dict get $c slot] == $slot && [dict get $c row] eq $row ? $c : [continue]}}]
        set inner $edge
        foreach c $members {
            if {[dict get $c half] eq "c"} {
                set half_width [expr {[cell_width $c] / 2.0}]
                dict set c left [expr {-$half_width}]
                dict set c flip 0
                lappend placed $c
                set inner [expr {$half_width}]
            }
        }
        foreach half {x xb} {
            set at [expr {$inner > 0 ? $inner + $gap : $gap / 2.0}]
            foreach c $members {
                if {[dict get $c half] ne $half} continue
                set width [cell_width $c]
                # left half as drawn, drain outward; right half mirrored
                if {$half eq "x"} {
                    dict set c left [expr {-$at - $width}]
                    dict set c flip 0
                } else {
                    dict set c left $at
                    dict set c flip 1
                }
                lappend placed $c
                set at [expr {$at + $width + $gap}]
                set slot_end [expr {max($slot_end, $at - $gap)}]
            }
        }
        set slot_end [expr {max($slot_end, $inner)}]
    }
    set edge $slot_end
}

# ROWS IN y
# n-channel diffusion bottoms on one line above the VSS tap, p-channel tops
# on one line below the VDDH tap
proc height {c} { lassign [dict get $c diff] - y1 - y2; return [expr {$y2 - $y1}] }
proc pad_reach {c} {
    lassign [dict get $c diff] - dy1 - dy2
    lassign [dict get $c pad] - py1 - py2
    return [expr {[dict get $c row] eq "n" ? $py2 - $dy1 : $dy2 - $py1}]
}
set n_base [expr {0.25 + $tap_gap}]
set n_reach [tcl::mathfunc::max {*}[lmap c $placed {expr {[dict get $c row] eq "n" ? [pad_reach $c] : [continue]}}]]
set p_reach [tcl::mathfunc::max {*}[lmap c $placed {expr {[dict get $c row] eq "p" ? [pad_reach $c] : [continue]}}]]
set track0 [expr {$n_base + $n_reach + $clearance}]
set track_y {}
set k 0
foreach t $tracks {
    foreach net $t { dict set track_y $net [snap [expr {$track0 + $k * $pitch}]] }
    incr k
}
set p_top [expr {$track0 + ($k - 1) * $pitch + $clearance + $p_reach}]
set vddh_y [expr {$p_top + $tap_gap + 0.25}]

# INSTANCES AND STUBS
# stub: kind (gate or sd), net, x, device bottom and top, row
load spals_core_placed -silent
set stubs {}
set contacts {}
set rail_links {}
set supply [dict create n VSS p VDDH]
foreach c $placed {
    set row [dict get $c row]
    lassign [dict get $c diff] dx1 dy1 dx2 dy2
    lassign [dict get $c pad] - py1 - py2
    set l [dict get $c l]
    if {[dict get $c flip]} {
        set ox [expr {[dict get $c left] + $dx2}]
        set sign -1
    } else {
        set ox [expr {[dict get $c left] - $dx1}]
        set sign 1
    }
    set oy [expr {$row eq "n" ? $n_base - $dy1 : $p_top - $dy2}]
    box values 0 0 0 0
    set orient [expr {[dict get $c flip] ? "h" : ""}]
    getcell [dict get $c cell] {*}$orient child 0 0 parent [snap $ox]um [snap $oy]um
    set bottom [expr {$oy + $dy1}]
    set top [expr {$oy + $dy2}]
    set nf [dict get $c nf]
    set nodes [dict get $c nodes]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$ox + $sign * ($dx1 + 0.15 + $k * ($l + $sd_step))}]
        set net [lindex $nodes $k]
        lappend contacts [list $row $x $bottom $top]
        if {$net eq [dict get $supply $row]} {
            lappend rail_links [list $row $x $bottom $top]
            # the dummy ends of the centre pair also tie the supply track to the rail
            if {!([dict get $c tied] && ($k == 0 || $k == $nf))} continue
        }
        lappend stubs [list sd $net $x $bottom $top $row]
    }
    set gates [dict get $c gates]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$ox + $sign * ($dx1 + 0.15 + ($k + 0.5) * ($l + $sd_step))}]
        set pad_end [expr {$row eq "n" ? $oy + $py1 : $oy + $py2}]
        lappend stubs [list gate [lindex $gates $k] $x $pad_end $pad_end $row]
    }
}

# stub extent in y: from the device to 0.15 past its track
proc stub_span {s} {
    global track_y
    lassign $s kind net x bottom top row
    if {![dict exists $track_y $net]} { fail "net $net has no track" }
    set t [dict get $track_y $net]
    if {$kind eq "gate"} {
        return [expr {$row eq "n" ? [list $bottom [expr {$t + 0.15}]] : [list [expr {$t - 0.15}] $top]}]
    }
    return [expr {$row eq "n" ? [list [expr {$top - 0.325}] [expr {$t + 0.15}]] : [list [expr {$t - 0.15}] [expr {$bottom + 0.325}]]}]
}

# CHECKS
# Stubs on one layer must line up exactly (same net) or keep the spacing.
foreach {kind width space} {gate 0.22 0.18 sd 0.2 0.21} {
    set group [lsearch -all -inline -index 0 $stubs $kind]
    set n [llength $group]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $group $i]
        lassign [stub_span $a] ay1 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $group $j]
            lassign [stub_span $b] by1 by2
            if {$ay2 + $space <= $by1 || $by2 + $space <= $ay1} continue
            set dx [expr {abs([lindex $a 2] - [lindex $b 2])}]
            if {$dx < 1e-6 && [lindex $a 1] eq [lindex $b 1]} continue
            if {$dx < $width + $space} {
                fail "$kind stubs of [lindex $a 1] and [lindex $b 1] collide near x = [format %.2f [lindex $a 2]]"
            }
        }
    }
}

# TRACK SPANS
set span {}
foreach s $stubs {
    lassign $s - net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x1 x2
        dict set span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach {a b} $mirrored {
    foreach {p q} [list $a $b $b $a] {
        if {![dict exists $span $q]} { fail "mirror net $q has no terminals" }
    }
    lassign [dict get $span $a] a1 a2
    lassign [dict get $span $b] b1 b2
    dict set span $a [list [expr {min($a1, -$b2)}] [expr {max($a2, -$b1)}]]
    dict set span $b [list [expr {min($b1, -$a2)}] [expr {max($b2, -$a1)}]]
}
# a track is at least 0.8 um long for the Metal2 minimum area
dict for {net s} $span {
    lassign $s x1 x2
    set grow [expr {max(0.0, (0.5 - ($x2 - $x1)) / 2.0)}]
    dict set span $net [list [expr {$x1 - $grow}] [expr {$x2 + $grow}]]
}
foreach t $tracks {
    set segments [lsort -real -index 0 [lmap net $t {list {*}[dict get $span $net] $net}]]
    for {set i 1} {$i < [llength $segments]} {incr i} {
        if {[lindex $segments $i 0] - [lindex $segments [expr {$i - 1}] 1] < 0.6} {
            fail "track of [lindex $segments $i 2] overlaps [lindex $segments [expr {$i - 1}] 2]"
        }
    }
}

# DRAW STUBS AND TRACKS
# Metal2 and Metal1 over short diffusions are stretched away from the gate
# contact to their minimum areas
foreach c $contacts {
    lassign $c row x bottom top
    if {$row eq "n"} {
        rect metal2 [expr {$x - 0.1}] [expr {$top - 0.78}] [expr {$x + 0.1}] [expr {$top - 0.03}]
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.42}] [expr {$x + 0.15}] [expr {$top - 0.07}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$bottom + 0.03}] [expr {$x + 0.1}] [expr {$bottom + 0.78}]
        rect metal1 [expr {$x - 0.15}] [expr {$bottom + 0.07}] [expr {$x + 0.15}] [expr {$bottom + 0.42}]
    }
}
foreach s $stubs {
    lassign $s kind net x bottom top row
    lassign [stub_span $s] y1 y2
    set t [dict get $track_y $net]
    if {$kind eq "gate"} {
        rect metal1 [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
        rect via1 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
        continue
    }
    set via [expr {$row eq "n" ? $top - 0.175 : $bottom + 0.175}]
    rect via2 [expr {$x - 0.1}] [expr {$via - 0.1}] [expr {$x + 0.1}] [expr {$via + 0.1}]
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
}
dict for {net s} $span {
    lassign $s x1 x2
    set t [dict get $track_y $net]
    rect metal2 [expr {$x1 - 0.15}] [expr {$t - 0.1}] [expr {$x2 + 0.15}] [expr {$t + 0.1}]
}

# TAPS AND RAILS
# ptap strip under the VSS rail, ntap strip in the well under the VDDH rail
set x1 [tcl::mathfunc::min {*}[lmap c $placed {dict get $c left}]]
set x2 [tcl::mathfunc::max {*}[lmap c $placed {expr {[dict get $c left] + [cell_width $c]}}]]
set x2 [expr {max($x2, -$x1)}]
set x1 [expr {-$x2 - 0.5}]
set x2 [expr {$x2 + 0.5}]
foreach {y diff cont} [list 0 hvpsd hvpsc $vddh_y hvnsd hvnsc] {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}
foreach link $rail_links {
    lassign $link row x bottom top
    if {$row eq "n"} {
        rect metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$bottom + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.2}] [expr {$x + 0.15}] $vddh_y
    }
}
set p_low [tcl::mathfunc::min {*}[lmap c $placed {expr {[dict get $c row] eq "p" ? $p_top - [height $c] : [continue]}}]]
rect nwell [expr {$x1 - 0.62}] [expr {$p_low - 0.62}] [expr {$x2 + 0.62}] [expr {$vddh_y + 0.25 + 0.62}]

# LABELS
proc put_label {net layer x y port} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}
foreach net [concat $ports $labels] {
    set port [expr {$net in $ports}]
    switch $net {
        VSS  { put_label VSS metal1 0 0 $port }
        VDDH { put_label VDDH metal1 0 $vddh_y $port }
        default {
            if {![dict exists $span $net]} { fail "label $net has no track" }
            lassign [dict get $span $net] a b
            put_label $net metal2 [expr {($a + $b) / 2.0}] [dict get $track_y $net] $port
        }
    }
}

# OUTPUT
# Flatten first: THKOX grown across device cells disagrees between parent and child
flatten spals_core
load spals_core
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "spals_core: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
