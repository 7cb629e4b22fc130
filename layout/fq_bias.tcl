# ----------------------------------------------------------------------------
# fq_bias.tcl -- bias arrays layout from the kit's MOS and rppd generators
# ----------------------------------------------------------------------------
# Every mirror device (xpref, xpo*, arrays A and B, the balance array and both
# copies) is drawn as its own 4 um fingers, in segments of two fingers that
# share a drain, on rows that share one well, one gate line a row and one VCC
# bus a row. Rows are centred on one vertical axis.
#
# Arrays A, B, balance and both copies: code k owns rows k and 15 - k. Row
# 15 - k is row k reversed, so every segment has its image through the centre
# of the block. A device with an odd number of segments has that segment
# split into two single fingers at image positions. A device with an odd
# number of fingers keeps one finger near the reference in row k, and the
# odd finger of its copy sits at the image in row 15 - k (a dummy for the
# balance array). Centroids against the centre of the block, as the script
# prints them:
#   A and its copy   within 0.4 um across, 2.6 um along y (xma2, 39 fingers),
#                    equal and opposite for the copy; exact where ng is even
#   B and its copy   within 0.1 um across, 2.3 um along y (xmb5, 21 fingers)
#   balance array    9.4 um (xmc0) and 30 um for the single finger of xmc6
#   everything else  under 0.3 um, from fingers narrower than 10 um, which
#                    stand on a common lower edge
# Reference: xpref in the middle of every row (two segments in rows 6 to 9,
# one elsewhere), centroid at the centre.
# Bias outputs xpo0 to xpo3: rows below and above the block, the upper row the
# lower one reversed, centroids at the centre.
# Every row ends in a dummy finger at each side, wholly at VCC, with the
# mirror gate line passing beneath it.
#
# Code switches, copy enables and cascodes sit at the right of their rows, the
# NMOS input mirror and both rppd on a row of their own above the block.

source [file join [pwd] layout common.tcl]

# ---------------------------------------------------------------- helpers

proc snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Finger width of a device given as total width and finger count, on the
# 10 nm grid that keeps both diffusion edges on Magic's grid.
proc finger {total count} {
    return [snap [expr {double($total) / $count}]]
}

# One generator MOS with its active lower left at (ax, ay). Returns the
# centres of its source and drain strips.
proc mos {type name w l nf ax ay {gate bottom}} {
    if {$type eq "pmos"} {
        box [expr {$ax - 0.62}]um [expr {$ay - 0.62}]um [expr {$ax - 0.62}]um [expr {$ay - 0.62}]um
        set device sg13g2::sg13_hv_pmos
    } else {
        box ${ax}um [expr {$ay - 0.37}]um ${ax}um [expr {$ay - 0.37}]um
        set device sg13g2::sg13_hv_nmos
    }
    set top [expr {$gate eq "top"}]
    magic::gencell $device $name w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}] \
        viagate 0 conn_gates 1 doports 0
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$ax + 0.15 + ($l + 0.38) * $k}]
    }
    return $strips
}

proc width {l nf} {
    return [expr {0.3 + ($l + 0.38) * $nf}]
}

# track reach to the right
proc extend {name x} {
    global reach
    if {![info exists reach($name)] || $reach($name) < $x} {set reach($name) $x}
}

# strip to a horizontal Metal3 wire (track or slot)
proc tostrip {x y1 y2 wire} {
    lassign $wire ty1 ty2
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $ty1)}] [expr {$x + 0.1}] [expr {max($y2, $ty2)}]
    rect via2 [expr {$x - 0.1}] [expr {$ty1 + 0.1}] [expr {$x + 0.1}] [expr {$ty2 - 0.1}]
}

# Metal4 riser to a horizontal Metal3 wire
proc toriser {x wire} {
    lassign $wire ty1 ty2
    rect via3 [expr {$x - 0.15}] [expr {$ty1 + 0.1}] [expr {$x + 0.15}] [expr {$ty2 - 0.1}]
}

# gate line to a Metal2 riser up to a track
proc gateup {x ay wire} {
    lassign $wire ty1 ty2
    rect m1 [expr {$x - 0.2}] [expr {$ay - 0.40}] [expr {$x + 0.2}] [expr {$ay - 0.04}]
    rect via1 [expr {$x - 0.15}] [expr {$ay - 0.35}] [expr {$x + 0.15}] [expr {$ay - 0.09}]
    rect m2 [expr {$x - 0.15}] [expr {$ay - 0.35}] [expr {$x + 0.15}] $ty2
    rect via2 [expr {$x - 0.15}] [expr {$ty1 + 0.1}] [expr {$x + 0.15}] [expr {$ty2 - 0.1}]
}

# ---------------------------------------------------------------- sizes
# total width and fingers, as in the schematic

set sizeA  {{399.52 40} {395.67 40} {388.01 39} {376.62 38} {361.60 37} {343.09 35} {321.28 33} {296.38 30}}
set sizeB  {{19.63 2} {58.69 6} {97.19 10} {134.76 14} {171.02 18} {205.64 21} {238.28 24} {268.62 27}}
set sizeC  {{145.86 15} {110.64 12} {79.80 8} {53.63 6} {32.39 4} {16.27 2} {5.44 1}}
set sizeSA {{99.90 10} {98.90 10} {97.00 10} {94.20 10} {90.40 10} {85.80 9} {80.30 9} {74.10 8}}
set sizeSB {{4.90 1} {14.70 2} {24.30 3} {33.70 4} {42.80 5} {51.40 6} {59.60 6} {67.20 7}}
set sizeSC {{7.30 1} {5.50 1} {4.00 1} {2.70 1} {2.00 1} {2.00 1} {2.00 1}}
set sizeSAC {{49.90 5} {49.50 5} {48.50 5} {47.10 5} {45.20 5} {42.90 5} {40.20 5} {37.00 4}}
set sizeSBC {{2.50 1} {7.30 1} {12.10 2} {16.80 2} {21.40 3} {25.70 3} {29.80 3} {33.60 4}}

# finger width and drain of every mirror device
for {set k 0} {$k < 8} {incr k} {
    set fw(xma$k)  [finger {*}[lindex $sizeA $k]];  set drain(xma$k)  da$k
    set fw(xmac$k) $fw(xma$k);                      set drain(xmac$k) dac$k
    set fw(xmb$k)  [finger {*}[lindex $sizeB $k]];  set drain(xmb$k)  db$k
    set fw(xmbc$k) $fw(xmb$k);                      set drain(xmbc$k) dbc$k
    if {$k < 7} {
        set fw(xmc$k) [finger {*}[lindex $sizeC $k]]; set drain(xmc$k) dc$k
    }
}
for {set j 0} {$j < 4} {incr j} {
    set fw(xpo$j) 10.0; set drain(xpo$j) mid$j
}
set fw(xpref) 10.0;  set drain(xpref) refdrain
set fw(dummy) 10.0;  set drain(dummy) vcc

# ---------------------------------------------------------------- row plan

# Spread m items of each device evenly along a list.
proc interleave {counts} {
    set keyed {}
    set order 0
    foreach {device m} $counts {
        for {set i 0} {$i < $m} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $m}] $order $device]
        }
        incr order
    }
    set items {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend items [list [lindex $entry 2] 2]
    }
    return $items
}

proc reversed {items} {
    set result {}
    foreach item $items {set result [linsert $result 0 $item]}
    return $result
}

set refsegs {1 1 1 1 1 1 2 2}
for {set k 0} {$k < 8} {incr k} {
    set counts {}
    set leftover {}
    set image {}
    lassign [lindex $sizeA $k] total na
    lassign [lindex $sizeB $k] total nb
    set nc 0
    if {$k < 7} {lassign [lindex $sizeC $k] total nc}
    foreach {main copy n} [list xma$k xmac$k $na xmb$k xmbc$k $nb xmc$k dummy $nc] {
        set segs [expr {$n / 2}]
        lappend counts $main [expr {$segs / 2}]
        if {$copy ne "dummy"} {lappend counts $copy [expr {$segs / 2}]}
        # an odd segment is split into two fingers, one at each image
        if {$segs % 2} {
            foreach device [list $main $copy] {
                if {$device eq "dummy"} continue
                lappend leftover [list $device 1]
                set image [linsert $image 0 [list $device 1]]
            }
        }
        if {$n % 2} {
            lappend leftover [list $main 1]
            set image [linsert $image 0 [list $copy 1]]
        }
    }
    set spread [interleave $counts]
    set half [expr {([llength $spread] + 1) / 2}]
    set left  [lrange $spread 0 [expr {$half - 1}]]
    set right [lrange $spread $half end]
    set ref {}
    for {set i 0} {$i < [lindex $refsegs $k]} {incr i} {lappend ref {xpref 2}}
    set rows($k) [concat {{dummy 1}} $left $leftover $ref $right {{dummy 1}}]
    set rows([expr {15 - $k}]) [concat {{dummy 1}} [reversed $right] $ref $image \
        [reversed $left] {{dummy 1}}]
}
set rows(-1) [concat {{dummy 1}} [interleave {xpo0 5 xpo1 5 xpo2 5 xpo3 5}] {{dummy 1}}]
set rows(16) [reversed $rows(-1)]

# ---------------------------------------------------------------- floorplan

set gap     0.4
set pitchY  18.5
set trackY0 11.0
set trackP  0.8
set xspine  5.0
set xstart  7.0

proc rowlength {items} {
    global gap
    set length 0
    foreach item $items {
        set length [expr {$length + [width 4 [lindex $item 1]] + $gap}]
    }
    return [expr {$length - $gap}]
}

set longest 0
for {set r -1} {$r <= 16} {incr r} {
    set longest [expr {max($longest, [rowlength $rows($r)])}]
}
set xcentre [snap [expr {$xstart + 1.0 + $longest / 2.0}]]

for {set r -1} {$r <= 16} {incr r} {set ay($r) [expr {5.0 + ($r + 1) * $pitchY}]}
set ay(17) [expr {$ay(16) + 20.9}]

proc track {r t} {
    global ay trackY0 trackP
    set y1 [expr {$ay($r) + $trackY0 + $trackP * $t}]
    return [list $y1 [expr {$y1 + 0.4}]]
}

set tracknames {refdrain 0 da 1 dac 2 db 3 dbc 4 dc 5}
for {set r 0} {$r <= 15} {incr r} {
    set k [expr {min($r, 15 - $r)}]
    foreach {net t} $tracknames {
        if {$net eq "dc" && $k == 7} continue
        if {$net eq "refdrain"} {set name refdrain} else {set name $net$k}
        set tr($r,$name) [track $r $t]
    }
}
foreach r {-1 16} {
    for {set j 0} {$j < 4} {incr j} {set tr($r,mid$j) [track $r $j]}
}
foreach {net t} {iac 4 ibc 5 monenb 6 monen 7 cascode 8} {set tr(16,$net) [track 16 $t]}
foreach {net t} {mirror 0 refdrain 1 cascode 2 iref 3 monenb 4 monen 5} {set tr(17,$net) [track 17 $t]}

# risers: net and the rows whose tracks it joins
set risers {}
lappend risers [list refdrain {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17}]
for {set j 0} {$j < 4} {incr j} {lappend risers [list mid$j {-1 16}]}
for {set k 0} {$k < 8} {incr k} {
    foreach net {da dac db dbc dc} {
        if {$net eq "dc" && $k == 7} continue
        lappend risers [list $net$k [list $k [expr {15 - $k}]]]
    }
}
foreach net {cascode monenb monen} {lappend risers [list $net {16 17}]}

set xriser0 [snap [expr {$xcentre + $longest / 2.0 + 3.0}]]
set xzone [expr {$xriser0 + [llength $risers] * 1.0 + 2.0}]

# ---------------------------------------------------------------- mirror rows

load fq_bias_parts
for {set r -1} {$r <= 16} {incr r} {
    set a $ay($r)
    set x [snap [expr {$xcentre - [rowlength $rows($r)] / 2.0}]]
    set rowstart $x
    set n 0
    foreach item $rows($r) {
        lassign $item device nf
        if {$device eq "dummy"} {
            # Gate contact on top, tied to the left strip, so the mirror line
            # passes beneath and the dummy is wholly at VCC.
            set strips [mos pmos r${r}_$n $fw($device) 4 $nf $x $a top]
            set sx [lindex $strips 0]
            rect m1 [expr {$sx - 0.15}] [expr {$a + $fw($device) - 0.5}] [expr {$sx + 0.15}] [expr {$a + $fw($device) + 0.3}]
        } else {
            set strips [mos pmos r${r}_$n $fw($device) 4 $nf $x $a]
        }
        set top [expr {$a + $fw($device) - 0.5}]
        set fingerx [expr {$x + [width 4 $nf] / 2.0}]
        set fingery [expr {$a + $fw($device) / 2.0}]
        lappend centroid($device) [list $nf $fingerx $fingery]
        set k 0
        foreach sx $strips {
            if {$device ne "dummy" && $k % 2 == 1} {
                tostrip $sx $top $top $tr($r,$drain($device))
            } else {
                rect m2 [expr {$sx - 0.1}] [expr {$a - 0.75}] [expr {$sx + 0.1}] [expr {$a + 0.5}]
            }
            incr k
        }
        set x [expr {$x + [width 4 $nf] + $gap}]
        incr n
    }
    set rowend [expr {$x - $gap}]

    # mirror gate line
    rect m1 $xspine [expr {$a - 0.30}] [expr {$rowend - 0.15}] [expr {$a - 0.14}]

    # channel tracks from the row start
    foreach name [array names tr $r,*] {
        set trackstart($name) [expr {$rowstart - 0.2}]
    }
}

# centroids against the middle of the block, in the build log
set ymid [expr {($ay(0) + $ay(15)) / 2.0 + 5.0}]
foreach device [lsort [array names centroid]] {
    if {$device eq "dummy"} continue
    set sum 0
    set sx 0.0
    set sy 0.0
    foreach entry $centroid($device) {
        lassign $entry n fx fy
        incr sum $n
        set sx [expr {$sx + $n * $fx}]
        set sy [expr {$sy + $n * $fy}]
    }
    puts [format "fq_bias: centroid %-6s %3d fingers  dx %6.2f um  dy %6.2f um" $device $sum \
        [expr {$sx / $sum - $xcentre}] [expr {$sy / $sum - $ymid}]]
}

# ---------------------------------------------------------------- risers

set xr $xriser0
foreach riser $risers {
    lassign $riser net rowlist
    set low 1e9
    set high -1e9
    foreach r $rowlist {
        lassign $tr($r,$net) y1 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
        toriser $xr $tr($r,$net)
        extend $r,$net [expr {$xr + 0.35}]
    }
    rect m4 [expr {$xr - 0.25}] $low [expr {$xr + 0.25}] $high
    set xr [expr {$xr + 1.0}]
}

# ---------------------------------------------------------------- code switches
# Odd strips face the arrays, even strips go to a Metal3 slot that runs to
# the output lines at the right.

proc slot {r j} {
    global ay
    if {$r == 16} {
        set y1 [expr {$ay($r) + 0.8 + 1.45 * $j}]
        return [list $y1 [expr {$y1 + 0.7}]]
    }
    set y1 [expr {$ay($r) + 0.8 + 1.9 * $j}]
    return [list $y1 [expr {$y1 + 0.8}]]
}

set zoneend $xzone
for {set k 0} {$k < 8} {incr k} {
    set a $ay($k)
    set x $xzone
    set group {}
    lappend group [list xsa$k  [lindex $sizeSA $k]  da$k  ia]
    lappend group [list xsb$k  [lindex $sizeSB $k]  db$k  ib]
    if {$k < 7} {lappend group [list xsc$k [lindex $sizeSC $k] dc$k gnd]}
    lappend group [list xsac$k [lindex $sizeSAC $k] dac$k sac]
    lappend group [list xsbc$k [lindex $sizeSBC $k] dbc$k sbc]
    set j 0
    foreach device $group {
        lassign $device name size inner outer
        lassign $size total nf
        set w [finger $total $nf]
        set strips [mos pmos $name $w 0.4 $nf $x $a]
        set top [expr {$a + $w - 0.5}]
        set s 0
        foreach sx $strips {
            if {$s % 2} {
                tostrip $sx $top $top $tr($k,$inner)
                extend $k,$inner [expr {$sx + 0.3}]
            } else {
                tostrip $sx [expr {$a + 0.03}] [expr {$a + 0.5}] [slot $k $j]
            }
            incr s
        }
        set slotuse($k,$j) [list [expr {[lindex $strips 0] - 0.25}] $outer]
        if {$j == 0} {set gatestart($k) [lindex $strips 0]}
        set x [expr {$x + [width 0.4 $nf] + 1.0}]
        incr j
    }
    set zoneend [expr {max($zoneend, $x)}]
}

# ---------------------------------------------------------------- cascodes and copy enable

set a $ay(16)
set x $xzone
set group {}
for {set j 0} {$j < 4} {incr j} {
    lappend group [list xpc$j {20.00 2} mid$j [lindex {IBVI IBVQ IBTI IBTQ} $j] cascode]
}
lappend group {gap cascode}
lappend group {xsac {50.00 5} iac sac monenb}
lappend group {xsbc {50.00 5} ibc sbc monenb}
lappend group {gap monenb}
lappend group {xpen {2.00 1} monenb vcc monen}
lappend group {gap monen}
set j 0
set first {}
foreach device $group {
    if {[lindex $device 0] eq "gap"} {
        set net [lindex $device 1]
        set gx [expr {$x + 0.6}]
        gateup $gx $a $tr(16,$net)
        rect m1 [lindex $first 0] [expr {$a - 0.30}] $gx [expr {$a - 0.14}]
        extend 16,$net [expr {$gx + 0.3}]
        set x [expr {$x + 1.6}]
        set first {}
        continue
    }
    lassign $device name size inner outer gate
    lassign $size total nf
    set w [finger $total $nf]
    set strips [mos pmos $name $w 0.4 $nf $x $a]
    if {$first eq {}} {set first [lindex $strips 0]}
    set top [expr {$a + $w - 0.5}]
    set s 0
    foreach sx $strips {
        if {$s % 2} {
            tostrip $sx $top $top $tr(16,$inner)
            extend 16,$inner [expr {$sx + 0.3}]
        } elseif {$outer eq "vcc"} {
            rect m2 [expr {$sx - 0.1}] [expr {$a - 0.75}] [expr {$sx + 0.1}] [expr {$a + 0.5}]
        } else {
            tostrip $sx [expr {$a + 0.03}] [expr {$a + 0.5}] [slot 16 $j]
        }
        incr s
    }
    if {$outer ne "vcc"} {
        set slotuse(16,$j) [list [expr {[lindex $strips 0] - 0.25}] $outer]
        incr j
    }
    set x [expr {$x + [width 0.4 $nf] + 1.0}]
}
set zoneend [expr {max($zoneend, $x)}]

# ---------------------------------------------------------------- input mirror row

# The resistors come read-only from the kit's PCell (see fq_bias_rppd.py) and
# are placed after the flatten. Their pads are wired here.
set a $ay(17)
set x [expr {$xstart + 3.0}]
set resistors {}
foreach {name length top} {fq_bias_rshift 45.22 refdrain fq_bias_rcasc 37.22 cascode} {
    lappend resistors $name $x
    foreach {px net} [list [expr {$x + 0.33}] mirror [expr {$x + $length - 0.33}] $top] {
        rect via1 [expr {$px - 0.1}] [expr {$a + 3.0}] [expr {$px + 0.1}] [expr {$a + 3.7}]
        tostrip $px [expr {$a + 3.0}] [expr {$a + 3.7}] $tr(17,$net)
        extend 17,$net [expr {$px + 0.3}]
    }
    set x [expr {$x + $length + 3.0}]
}
set rowstart17 [expr {$xstart + 1.0}]

set group {
    {xnin   {40.00 4} 4    iref    iref}
    {xnsink {80.00 8} 4    cascode iref}
    {gap iref}
    {xnen   {1.00 1}  0.45 monenb  monen}
    {gap monen}
}
set first {}
foreach device $group {
    if {[lindex $device 0] eq "gap"} {
        set net [lindex $device 1]
        set gx [expr {$x + 0.6}]
        gateup $gx $a $tr(17,$net)
        rect m1 [lindex $first 0] [expr {$a - 0.30}] $gx [expr {$a - 0.14}]
        extend 17,$net [expr {$gx + 0.3}]
        set x [expr {$x + 1.6}]
        set first {}
        continue
    }
    lassign $device name size l inner gate
    lassign $size total nf
    set w [finger $total $nf]
    set strips [mos nmos $name $w $l $nf $x $a]
    if {$first eq {}} {set first [lindex $strips 0]}
    set top [expr {$a + $w - 0.5}]
    set s 0
    foreach sx $strips {
        if {$s % 2} {
            tostrip $sx $top $top $tr(17,$inner)
            extend 17,$inner [expr {$sx + 0.3}]
        } else {
            rect m2 [expr {$sx - 0.1}] [expr {$a - 0.75}] [expr {$sx + 0.1}] [expr {$a + 0.5}]
        }
        incr s
    }
    set x [expr {$x + [width $l $nf] + 1.0}]
}

# ---------------------------------------------------------------- output lines

set xout [expr {$zoneend + 2.0}]
set xedge [expr {$xout + 5 * 1.2 + 2.0}]
foreach net {ia ib gnd sac sbc} {
    set xline($net) [expr {$xout + 0.3}]
    set xout [expr {$xout + 1.2}]
}

# slots to their lines or to the edge
foreach name [array names slotuse] {
    lassign [split $name ,] r j
    lassign $slotuse($name) x1 target
    lassign [slot $r $j] y1 y2
    if {[info exists xline($target)]} {
        set lx $xline($target)
        rect m3 $x1 $y1 [expr {$lx + 0.35}] $y2
        toriser $lx [list $y1 $y2]
        lappend linespan($target) $y1 $y2
    } else {
        rect m3 $x1 $y1 $xedge $y2
        set edgeport($target) [list m3 $y1 $y2]
    }
}

# code gate lines to the edge
for {set k 0} {$k < 8} {incr k} {
    rect m1 $gatestart($k) [expr {$ay($k) - 0.30}] $xedge [expr {$ay($k) - 0.14}]
    set edgeport(CODEB$k) [list m1 [expr {$ay($k) - 0.30}] [expr {$ay($k) - 0.14}]]
}

# tracks that end at the edge
foreach {r net port} {17 iref IREF 16 monen MONEN 16 iac IAC 16 ibc IBC} {
    set reach($r,$net) $xedge
    set edgeport($port) [concat m3 $tr($r,$net)]
}

# ---------------------------------------------------------------- tracks

foreach name [array names tr] {
    lassign $tr($name) y1 y2
    lassign [split $name ,] r net
    if {$r == 17} {
        set x1 [expr {$net eq "mirror" ? $xspine + 0.9 : $rowstart17}]
    } else {
        set x1 $trackstart($name)
    }
    rect m3 $x1 $y1 $reach($name) $y2
}

# ---------------------------------------------------------------- supplies and spines

set xvcc1 0.0
set xvcc2 4.0
set nwell1 [expr {$xstart - 1.0}]
set nwell2 [expr {$zoneend + 1.0}]
for {set r -1} {$r <= 16} {incr r} {
    set a $ay($r)
    rect m2 $xvcc1 [expr {$a - 2.6}] $nwell2 [expr {$a - 0.75}]
    rect via2 [expr {$xvcc1 + 0.5}] [expr {$a - 2.4}] [expr {$xvcc2 - 0.5}] [expr {$a - 0.95}]
    rect hvnsd $xstart [expr {$a - 2.25}] [expr {$nwell2 - 1.0}] [expr {$a - 1.35}]
    rect m1 [expr {$xstart + 0.05}] [expr {$a - 2.15}] [expr {$nwell2 - 1.05}] [expr {$a - 1.45}]
    rect hvnsc [expr {$xstart + 0.15}] [expr {$a - 2.05}] [expr {$nwell2 - 1.15}] [expr {$a - 1.55}]
    rect via1 [expr {$xstart + 0.3}] [expr {$a - 2.05}] [expr {$nwell2 - 1.3}] [expr {$a - 1.55}]
}
rect nwell $nwell1 [expr {$ay(-1) - 3.0}] $nwell2 [expr {$ay(16) + 11.3}]
rect m3 $xvcc1 [expr {$ay(-1) - 2.6}] $xvcc2 [expr {$ay(16) - 0.75}]

# ground row
set a $ay(17)
rect m2 [expr {$xstart}] [expr {$a - 2.6}] [expr {$xline(gnd) + 0.6}] [expr {$a - 0.75}]
rect hvpsd $xstart [expr {$a - 2.25}] [expr {$xline(gnd) - 1.5}] [expr {$a - 1.35}]
rect m1 [expr {$xstart + 0.05}] [expr {$a - 2.15}] [expr {$xline(gnd) - 1.55}] [expr {$a - 1.45}]
rect hvpsc [expr {$xstart + 0.15}] [expr {$a - 2.05}] [expr {$xline(gnd) - 1.65}] [expr {$a - 1.55}]
rect via1 [expr {$xstart + 0.3}] [expr {$a - 2.05}] [expr {$xline(gnd) - 1.8}] [expr {$a - 1.55}]
rect m3 [expr {$xline(gnd) - 1.2}] [expr {$a - 2.4}] [expr {$xline(gnd) + 0.35}] [expr {$a - 0.95}]
rect via2 [expr {$xline(gnd) - 1.1}] [expr {$a - 2.3}] [expr {$xline(gnd) - 0.7}] [expr {$a - 1.05}]
toriser $xline(gnd) [list [expr {$a - 2.4}] [expr {$a - 0.95}]]
lappend linespan(gnd) [expr {$a - 2.4}] [expr {$a - 0.95}]

# mirror spine, from the lowest gate line to the mirror track
lassign $tr(17,mirror) y1 y2
rect m1 $xspine [expr {$ay(-1) - 0.30}] [expr {$xspine + 0.6}] $y2
rect via1 [expr {$xspine + 0.15}] [expr {$y1 + 0.05}] [expr {$xspine + 0.45}] [expr {$y2 - 0.05}]
rect m2 $xspine $y1 [expr {$xspine + 1.6}] $y2
rect via2 [expr {$xspine + 1.1}] [expr {$y1 + 0.05}] [expr {$xspine + 1.4}] [expr {$y2 - 0.05}]

# output lines
foreach net {ia ib gnd sac sbc} {
    set span [lsort -real $linespan($net)]
    rect m4 [expr {$xline($net) - 0.3}] [lindex $span 0] [expr {$xline($net) + 0.3}] [lindex $span end]
}

# ---------------------------------------------------------------- flatten

select top cell
flatten fq_bias
load fq_bias
cellname delete fq_bias_parts

set rppd [file join $out fq_bias_rppd.gds]
if {![file exists $rppd]} {
    puts stderr "fq_bias: $rppd is missing, run fq_bias_rppd.py first"
    exit 1
}
gds readonly true
gds read $rppd
load fq_bias
foreach {name x} $resistors {
    getcell $name child 0 0 parent ${x}um [expr {$ay(17) - 0.2}]um
}

# ---------------------------------------------------------------- ports

foreach port {IREF CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 CODEB6 CODEB7
              MONEN IA IB IAC IBC IBVI IBVQ IBTI IBTQ VCC GND} {
    switch $port {
        IA - IB {
            set net [string tolower $port]
            set y1 [lindex [lsort -real $linespan($net)] 0]
            pin $port m4 [expr {$xline($net) - 0.3}] $y1 [expr {$xline($net) + 0.3}] [expr {$y1 + 0.6}]
        }
        VCC {pin VCC m3 $xvcc1 $ay(0) $xvcc2 [expr {$ay(0) + 1.0}]}
        GND {pin GND m2 $xstart [expr {$ay(17) - 2.6}] [expr {$xstart + 1.0}] [expr {$ay(17) - 0.75}]}
        default {
            lassign $edgeport($port) layer y1 y2
            pin $port $layer [expr {$xedge - 0.6}] $y1 $xedge $y2
        }
    }
}

# ---------------------------------------------------------------- write

select top cell
cd $out
save fq_bias
gds write fq_bias
foreach {name x} $resistors {
    load $name
    save $name
}
quit -noprompt
