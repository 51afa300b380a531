# LEF abstract of a drawn macro, build/gds/CELL.gds to build/lef/CELL.lef (arguments: [CELL [PORT ...]])

set port_table {
    vdd   {inout  power}
    vss   {inout  ground}
    en    {input  signal}
    band0 {input  signal}
    band1 {input  signal}
    band2 {input  signal}
    bias0 {input  signal}
    bias1 {input  signal}
    bias2 {input  signal}
    vtune {input  analog}
    outp  {output signal}
    outn  {output signal}
    tankp {inout  analog}
    tankn {inout  analog}
}

set routing_layers {li1 met1 met2 met3 met4 met5}

# narrowest drawn metal of the kit (met1, met2), in um
set narrowest_pin 0.14

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc read_arguments {} {
    global argv port_table
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    set cell [expr {[llength $arguments] ? [lindex $arguments 0] : "gotailless_vco"}]
    set names [lrange $arguments 1 end]
    if {![llength $names]} {
        set names [dict keys $port_table]
    }
    foreach name $names {
        if {![dict exists $port_table $name]} {
            error "$name is not a port of the macro"
        }
    }
    return [list $cell $names]
}

proc mark_ports {cell names} {
    global port_table

    # every label of the top cell a port, then only the named ones kept
    select top cell
    box grow c 1um
    port makeall
    set labelled {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend labelled [port $index name]
    }
    foreach name [lsort -unique $labelled] {
        if {$name ni $names} {
            while {[port $name exists]} {
                port $name remove
            }
        }
    }

    # Indices start above every one in use so that no two ports share one while they are renumbered.
    set index [expr {[port last] + 1}]
    foreach name $names {
        if {$name ni $labelled} {
            error "$cell has no label $name of its own"
        }
        lassign [dict get $port_table $name] class use
        port $name index $index
        port $name class $class
        port $name use $use
        incr index
    }
}

proc nanometres {value} {
    return [expr {round($value * 1000)}]
}

proc subtract {rects cut} {
    lassign $cut cut_left cut_bottom cut_right cut_top
    set pieces {}
    foreach rect $rects {
        lassign $rect left bottom right top
        if {$cut_right <= $left || $cut_left >= $right || $cut_top <= $bottom || $cut_bottom >= $top} {
            lappend pieces $rect
            continue
        }
        set low [expr {max($bottom, $cut_bottom)}]
        set high [expr {min($top, $cut_top)}]
        if {$cut_bottom > $bottom} {
            lappend pieces [list $left $bottom $right $cut_bottom]
        }
        if {$cut_top < $top} {
            lappend pieces [list $left $cut_top $right $top]
        }
        if {$cut_left > $left} {
            lappend pieces [list $left $low $cut_left $high]
        }
        if {$cut_right < $right} {
            lappend pieces [list $cut_right $low $right $high]
        }
    }
    return $pieces
}

# Magic obstructs each layer only over the extent of its own metal and leaves uncovered metal in
# the spacing it clears around a pin. Its OBS is replaced by the whole outline of every routing
# layer in use, less the pin rectangles.
proc obstruct {lines} {
    global routing_layers
    set obs [lsearch -regexp $lines {^\s*OBS\s*$}]
    set macro_end [lsearch -regexp $lines {^END\s}]
    if {$macro_end < 0} {
        error "magic wrote no macro"
    }
    set head [lrange $lines 0 [expr {($obs < 0 ? $macro_end : $obs) - 1}]]

    set used {}
    set pins {}
    set layer ""
    set in_pin 0
    foreach line [lrange $lines 0 $macro_end-1] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            ORIGIN {
                lassign [lmap value [lrange $words 1 2] {nanometres $value}] origin_x origin_y
            }
            SIZE {
                set width [nanometres [lindex $words 1]]
                set height [nanometres [lindex $words 3]]
            }
            PIN {
                set in_pin 1
            }
            OBS {
                set in_pin 0
            }
            LAYER {
                set layer [lindex $words 1]
                if {$layer ni $routing_layers} {
                    error "magic wrote geometry on $layer"
                }
                dict set used $layer 1
            }
            RECT {
                if {$in_pin} {
                    dict lappend pins $layer [lmap value [lrange $words 1 4] {nanometres $value}]
                }
            }
        }
    }

    set outline [list [expr {-$origin_x}] [expr {-$origin_y}] \
        [expr {$width - $origin_x}] [expr {$height - $origin_y}]]
    set body [list "  OBS"]
    foreach layer $routing_layers {
        if {![dict exists $used $layer]} {
            continue
        }
        set rects [list $outline]
        if {[dict exists $pins $layer]} {
            foreach pin [dict get $pins $layer] {
                set rects [subtract $rects $pin]
            }
        }
        lappend body "      LAYER $layer ;"
        foreach rect $rects {
            lappend body [format "        RECT %.3f %.3f %.3f %.3f ;" \
                {*}[lmap value $rect {expr {$value / 1000.0}}]]
        }
    }
    lappend body "  END"
    return [concat $head $body [lrange $lines $macro_end end]]
}

proc check_lef {lines names} {
    global narrowest_pin
    set pins {}
    set found {}
    set pin ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SITE {
                error "the abstract has a SITE"
            }
            PIN {
                set pin [lindex $words 1]
                lappend pins $pin
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin eq ""} {
                    continue
                }
                if {![regexp {^met[1-5]$} $layer]} {
                    error "pin $pin is on $layer"
                }
                lassign [lrange $words 1 4] left bottom right top
                if {$right - $left < $narrowest_pin || $top - $bottom < $narrowest_pin} {
                    error "pin $pin is a point: its label has no pin rectangle under it"
                }
                dict set found $pin 1
            }
            OBS {
                set pin ""
            }
        }
    }
    if {$pins ne $names} {
        error "pins written are {$pins}, not {$names}"
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "pin $name has no rectangle"
        }
    }
    if {[lsearch -regexp $lines {^\s*CLASS BLOCK ;}] < 0} {
        error "the abstract is not CLASS BLOCK"
    }
}

proc main {} {
    lassign [read_arguments] cell names
    set root [file normalize [file join [file dirname [info script]] ..]]
    set gds [file join $root build gds $cell.gds]
    set out [file join $root build lef $cell.lef]
    if {![file exists $gds]} {
        error "no $gds"
    }
    file mkdir [file dirname $out]
    file delete $out

    if {[tech name] ne "sky130A"} {
        error "magic has technology [tech name], not sky130A: see its -rcfile"
    }
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }
    load $cell
    mark_ports $cell $names
    property LEFclass BLOCK

    set raw [file join [file dirname $out] $cell.magic.lef]
    file delete $raw
    # pins only over their labelled rectangles, no well layers
    select top cell
    lef write $raw -hide -pinonly -nomaster
    if {![file exists $raw] || [file size $raw] == 0} {
        error "magic wrote no $raw"
    }
    set channel [open $raw]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    file delete $raw

    set lines [obstruct $lines]
    check_lef $lines $names
    set lines [linsert $lines 0 "# Generated by layout/lef.tcl with Magic from build/gds/$cell.gds"]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "lef.tcl: wrote $out, pins $names"
}

if {[catch main message]} {
    fail $message
}
exit 0
