# ----------------------------------------------------------------------------
# common.tcl -- drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------

set root [pwd]
set out  [file join $root build layout]
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A pin is painted where the drawing has no metal of its own under the label.
proc pin {name layer x1 y1 x2 y2 {painted 0}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$painted} {paint $layer}
    label $name c $layer
    select area label
    port make
    select clear
}
