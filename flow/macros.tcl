# ----------------------------------------------------------------------------
# macros.tcl : placement of the 16 lanes round the engine
# ----------------------------------------------------------------------------
# Positions are in units of 2.16 um, where every pin layer of the lane meets
# the top's tracks. Five lanes sit along the bottom and top edges and three
# along each side, so every lane faces its own ports and the engine.

set unit 2.16
set sites {
    {2 2} {22 2} {42 2} {62 2} {82 2}
    {2 87} {22 87} {42 87} {62 87} {82 87}
    {2 26} {2 45} {2 64}
    {87 26} {87 45} {87 64}
}

foreach macro [find_macros] {
    set name [$macro getName]
    regexp {lanes\\?\[(\d+)\\?\]} $name -> lane
    lassign [lindex $sites $lane] x y
    place_macro -macro_name $name \
        -location [list [expr {$x * $unit}] [expr {$y * $unit}]] -orientation R0
}
