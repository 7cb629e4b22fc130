# ----------------------------------------------------------------------------
# fq_swap.tcl -- swap switch layout from the kit's PMOS generator
# ----------------------------------------------------------------------------
# One row of eight sg13_hv_pmos, copies outside, main switches inside. Each
# device faces its swap partner across the centre line (same source, the other
# drain and gate), so the straight (SW low) and swapped (SWB low) paths see
# mirrored geometry and equal wiring. The four main switches are identical
# 10 x 10 um fingers, the four copies 5 x 10 um, and all share one well and
# one guard ring.

source [file join [pwd] layout common.tcl]

# ---------------------------------------------------------------- helpers

# ---------------------------------------------------------------- devices
# name  fingers  gate  source  drain  mirrored

set row {
    xsaci  5   sw   iac  cpi    0
    xsbcq  5   sw   ibc  cpq    0
    xsai   10  sw   ia   ctrli  0
    xsbq   10  sw   ib   ctrlq  0
    xsbi   10  swb  ib   ctrli  1
    xsaq   10  swb  ia   ctrlq  1
    xsbci  5   swb  ibc  cpi    1
    xsacq  5   swb  iac  cpq    1
}

# Generator geometry of a 10 um, 0.4 um finger with its guard ring: strips at
# 0.51 + 0.78 k, guard ring centre lines 0.78 nf + 1.02 apart.
set pitch   0.78
set strip0  0.51
set ringgap 1.02
set half    0.1

load fq_swap_parts
set x 0.0
set placed {}
foreach {name nf gate source drain mirrored} $row {
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::sg13_hv_pmos $name w 10 l 0.4 nf $nf guard 1 \
        viagate 100 conn_gates 1 doports 0
    lappend placed [list $name $nf $gate $source $drain $mirrored $x]
    set x [expr {$x + $pitch * $nf + $ringgap}]
}
set rowright $x

select top cell
flatten fq_swap
load fq_swap
cellname delete fq_swap_parts

# ---------------------------------------------------------------- tracks
# Sources and gates run above the row, drains below, all in Metal3.

set left  -1.5
set right [expr {$rowright + 1.5}]
set tracks {
    ia     12.5   13.3
    ib     13.8   14.6
    iac    15.1   15.9
    ibc    16.4   17.2
    sw     17.7   18.5
    swb    19.0   19.8
    ctrli  -2.1   -1.3
    ctrlq  -3.4   -2.6
    cpi    -4.7   -3.9
    cpq    -6.0   -5.2
}
foreach {net y1 y2} $tracks {
    rect m3 $left $y1 $right $y2
    set track($net) [list $y1 $y2]
}

# ---------------------------------------------------------------- device wiring
# Metal3 buses over the fingers pick up the source (upper) and drain (lower)
# strips. Metal4 risers take them to their tracks, Metal2 the gates.

set srcbus {7.6 10.0}
set drnbus {1.2 3.6}

foreach device $placed {
    lassign $device name nf gate source drain mirrored x0
    set last $nf
    set xs {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend xs [expr {$x0 + $strip0 + $pitch * $k}]
    }

    # source on odd strips, mirrored copies on even
    set srcodd 1
    if {$mirrored && $nf % 2 == 1} {set srcodd 0}

    # buses
    foreach {bus parity} [list $srcbus $srcodd $drnbus [expr {1 - $srcodd}]] {
        lassign $bus y1 y2
        rect m3 [expr {[lindex $xs 0] - 0.3}] $y1 [expr {[lindex $xs end] + 0.3}] $y2
        for {set k 0} {$k <= $last} {incr k} {
            if {$k % 2 == $parity} {
                set sx [lindex $xs $k]
                rect via2 [expr {$sx - $half}] [expr {$y1 + 0.15}] \
                    [expr {$sx + $half}] [expr {$y2 - 0.15}]
            }
        }
    }

    # risers sit over a strip of the other terminal, mirrored about the row centre
    if {$nf == 10} {
        set ks [expr {$mirrored ? 6 : 4}]
        set kd 5
    } else {
        set ks [expr {$mirrored ? 3 : 2}]
        set kd [expr {$mirrored ? 2 : 3}]
    }
    set xsrc [lindex $xs $ks]
    set xdrn [lindex $xs $kd]
    set xgate [expr {$x0 + $strip0 + $pitch * $nf / 2.0}]

    lassign $srcbus by1 by2
    lassign $track($source) ty1 ty2
    rect m4 [expr {$xsrc - 0.3}] $by1 [expr {$xsrc + 0.3}] $ty2
    rect via3 [expr {$xsrc - 0.25}] [expr {$by1 + 0.2}] [expr {$xsrc + 0.25}] [expr {$by2 - 0.2}]
    rect via3 [expr {$xsrc - 0.25}] [expr {$ty1 + 0.1}] [expr {$xsrc + 0.25}] [expr {$ty2 - 0.1}]

    lassign $drnbus by1 by2
    lassign $track($drain) ty1 ty2
    rect m4 [expr {$xdrn - 0.3}] $ty1 [expr {$xdrn + 0.3}] $by2
    rect via3 [expr {$xdrn - 0.25}] [expr {$by1 + 0.2}] [expr {$xdrn + 0.25}] [expr {$by2 - 0.2}]
    rect via3 [expr {$xdrn - 0.25}] [expr {$ty1 + 0.1}] [expr {$xdrn + 0.25}] [expr {$ty2 - 0.1}]

    # Gate riser from the upper gate strip. It covers the via pads of the
    # middle gates whole, because a riser edge between pads leaves a notch.
    set gatehalf [expr {0.13 + $pitch * ($nf % 2 ? 1.0 : 0.5)}]
    lassign $track($gate) ty1 ty2
    rect m2 [expr {$xgate - $gatehalf}] 10.665 [expr {$xgate + $gatehalf}] $ty2
    rect via2 [expr {$xgate - 0.2}] [expr {$ty1 + 0.1}] [expr {$xgate + 0.2}] [expr {$ty2 - 0.1}]
}

# ---------------------------------------------------------------- substrate tie

box ${left}um -7.2um ${right}um -6.9um
sg13g2::subconn_draw

# ---------------------------------------------------------------- ports

set order {IA ia IB ib IAC iac IBC ibc SW sw SWB swb CTRLI ctrli CTRLQ ctrlq
           CPI cpi CPQ cpq}
foreach {port net} $order {
    lassign $track($net) y1 y2
    pin $port m3 $left $y1 [expr {$left + 0.8}] $y2
}
pin VCC m1 0.2 11.12 0.6 11.24
pin GND m1 $left -7.15 [expr {$left + 0.8}] -6.95

# ---------------------------------------------------------------- write

select top cell
cd $out
save fq_swap
gds write fq_swap
quit -noprompt
