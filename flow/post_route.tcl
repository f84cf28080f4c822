# Draw each signal pin's metal out to the die edge. The router stops its wire
# at the pin's access point, 0.34 to 0.48 um inside the edge, so the pin shape
# there has no drawn metal and a parent that connects at the edge is open. A
# wire of the layer's width with no end extension covers the pin box exactly.
set block [ord::get_db_block]
foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set wire [$net getWire]
    if {$wire == "NULL"} {
        error "port [$bterm getName] has no routed wire"
    }
    foreach bpin [$bterm getBPins] {
        foreach box [$bpin getBoxes] {
            set layer [$box getTechLayer]
            set width [$layer getWidth]
            set x1 [$box xMin]
            set y1 [$box yMin]
            set x2 [$box xMax]
            set y2 [$box yMax]

            set encoder [odb::dbWireEncoder]
            $encoder append $wire
            $encoder newPath $layer ROUTED
            if {$x2 - $x1 == $width} {
                set x [expr {($x1 + $x2) / 2}]
                $encoder addPoint $x $y1 0
                $encoder addPoint $x $y2 0
            } elseif {$y2 - $y1 == $width} {
                set y [expr {($y1 + $y2) / 2}]
                $encoder addPoint $x1 $y 0
                $encoder addPoint $x2 $y 0
            } else {
                error "pin [$bterm getName] is [expr {$x2 - $x1}] by [expr {$y2 - $y1}],\
                    neither side the width of [$layer getName]"
            }
            $encoder end
            puts "pin metal: [$bterm getName] [$layer getName] $x1 $y1 $x2 $y2"
        }
    }
}
