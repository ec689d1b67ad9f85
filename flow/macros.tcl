# ----------------------------------------------------------------------------
# macros.tcl : placement of the 16 lanes in one row
# ----------------------------------------------------------------------------
# Positions are in units of 2.16 um, where every pin layer of the lane meets
# the top's tracks. The lanes sit side by side on the bottom edge of the core,
# their die ports facing the die's bottom edge and their engine ports the
# engine above them. One unit between lanes is enough, as no pin is on a
# lane's left or right side.

set unit   2.16
set first  2
set pitch  19
set row    1

foreach macro [find_macros] {
    set name [$macro getName]
    regexp {lanes\\?\[(\d+)\\?\]} $name -> lane
    place_macro -macro_name $name \
        -location [list [expr {($first + $pitch * $lane) * $unit}] [expr {$row * $unit}]] \
        -orientation R0
}
