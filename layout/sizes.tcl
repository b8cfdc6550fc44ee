# Device sizes and two drawing helpers for the layout scripts
# Sizes come from a block's schematic, so that each drawn device has its schematic's size by
# construction (LVS does not compare resistor bodies). Sourced before each layout script.
#   size CELL INST PARAM   the value of PARAM (w, l, ng, b) of instance INST in cells/CELL.spice,
#                          in um for w and l; an error when the instance or the parameter is missing.

proc size {cell inst param} {
    set root [expr {[info exists ::env(ROOT)] ? $::env(ROOT) : [pwd]}]
    set fh [open [file join $root cells $cell.spice]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] ne [string tolower $inst]} continue
        foreach word [lrange $line 1 end] {
            if {[regexp -nocase "^${param}=(\[0-9.eE+-\]+)(u?)\$" $word -> value unit]} {
                return [expr {$value * 1.0}]
            }
        }
        error "size: $inst in cells/$cell.spice has no $param"
    }
    error "size: no instance $inst in cells/$cell.spice"
}

#   rect LAYER X1 Y1 X2 Y2      paints LAYER over the box (um)
#   pin NAME LAYER X1 Y1 X2 Y2  labels the box on LAYER as port NAME
#   place GEN NAME CX CY PARAMS draws the kit's gencell GEN centred at (CX, CY) um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
# Places gencell NAME of GEN centred at (cx, cy); returns its half width and half height.
proc place {gen name cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
