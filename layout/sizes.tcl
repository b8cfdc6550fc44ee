# sizes: device sizes from the schematics, and drawing procedures for the layout scripts
# Sourced before each layout script. Each drawn device takes its schematic's size, since LVS
# does not compare resistor bodies.
#   size CELL INST PARAM   PARAM (w, l, ng, b) of INST in cells/CELL.spice, um for w and l;
#                          an error when the instance or the parameter is missing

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

#   rect LAYER X1 Y1 X2 Y2      LAYER painted over the box (um)
#   pin NAME LAYER X1 Y1 X2 Y2  the box on LAYER labelled as port NAME
#   place GEN NAME CX CY PARAMS the kit's gencell GEN centred at (CX, CY) um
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
# Gencell NAME of GEN centred at (cx, cy); returns half width and half height
proc place {gen name cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
