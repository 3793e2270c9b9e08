# coordinates are Magic internal units of 5 nm
drc off
snap internal

proc start {top} {
    load $top -silent
    box values 0 0 0 0
}

proc place {cell instance x y orientation} {
    box values $x $y $x $y
    if {$orientation eq "N"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        # flipped rows keep their rail at the bottom: child (0,0) goes to the top edge
        getcell $cell v child 0 0 parent $x [expr {$y + [cell_height]}]
    }
    identify $instance
}

proc cell_height {} { return 544 }

# the pin's mcon, stacked under a via1, with metal1 and metal2 pads
proc pad {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint mcon
    via [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# metal pads reach 0.03 um past the via1 in y, as via.5a and met2.5 ask in one direction
proc via {x y} {
    box values [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint metal1
    paint metal2
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    paint via1
}

proc wire {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# labels are placed on the flattened copy, after the kit's own pin labels are erased,
# so that every named node of the extracted net is one of the route's own
proc relabel {top flat ports taps} {
    flatten $flat
    load $flat
    select top cell
    set area [box values]
    box values [expr {[lindex $area 0] - 100}] [expr {[lindex $area 1] - 100}] \
        [expr {[lindex $area 2] + 100}] [expr {[lindex $area 3] + 100}]
    erase labels
    foreach {name x1 y1 x2 y2} $ports {
        box values $x1 $y1 $x2 $y2
        label $name c locali
    }
    foreach {name layer x y} $taps {
        box values $x $y $x $y
        label $name c $layer
    }
    select top cell
}

proc extract_styles {folder styles resistance} {
    foreach {corner style} $styles {
        set dir [file join $folder $corner]
        file mkdir $dir
        # without a path Magic writes .ext files beside the cells, inside the kit
        extract path $dir
        extract style $style
        if {$resistance} {
            extract do resistance
        } else {
            extract no resistance
        }
        extract all
        if {$resistance} {
            # ext2sim and extresist work in the current folder
            cd $dir
            extract path .
            ext2sim labels on
            ext2sim -p .
            extresist tolerance 0.0001
            extresist simplify off
            extresist all
            cd [file join {*}[lrepeat [llength [file split $dir]] ..]]
        }
    }
}

proc extract_bare {top folder styles ports} {
    relabel $top ${top}_bare $ports {}
    extract_styles [file join $folder bare] $styles 0
    load $top
}

proc extract_routed {top folder styles ports taps} {
    relabel $top ${top}_routed $ports $taps
    extract_styles [file join $folder routed] $styles 1
    load $top
}
