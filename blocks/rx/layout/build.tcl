set rx_here [file dirname [file normalize [info script]]]
source [file join $rx_here lib.tcl]
source [file join $rx_here frontend.tcl]
source [file join $rx_here channel.tcl]

proc rx::setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# Magic leaves some generated layers (the resistor implant among them) out
# of cells that an earlier GDS write in the same session already processed,
# so every saved cell is read back from disk before each write.
proc rx::write_gds {cell folder} {
    variable temporary
    foreach name [cellname list allcells] {
        set path [cellname list filepath $name]
        if {![string match (*) $name] && $path ne "" && $path ne "default"} {
            flush $name
        }
    }
    load $cell
    set final [file join $folder $cell.gds]
    set temporary [file join $folder $cell.partial.gds]
    file delete -force $temporary
    gds write $temporary
    if {![file exists $temporary]} {
        error "Magic wrote no GDS for $cell"
    }
    file rename -force $temporary $final
    set temporary {}
}

proc rx::save_cell {cell folder} {
    set path [file join $folder $cell.mag]
    file delete -force $path
    load $cell
    cellname filepath $cell $folder
    save
    if {![file exists $path]} {
        error "Magic did not save $path"
    }
}

proc rx::main {} {
    set sizes [read_sizes [setting SIZES blocks/rx/sky130/sizes.json]]
    set out [file normalize [setting OUT build/sky130]]
    set gds [file join $out gds]
    set mag [file join $out mag]
    file mkdir $gds $mag
    file delete -force {*}[glob -nocomplain -directory $mag *.mag]
    addpath $mag

    units internal
    snap internal
    drc off

    set frontend [build_frontend $sizes $mag]
    save_cell rx_frontend $mag
    build_channel $sizes $frontend
    save_cell rx_channel $mag

    write_gds rx_frontend $gds
    write_gds rx_channel $gds

    lassign [dict get $frontend bbox] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "rx_frontend: %.2f x %.2f um, %.0f um2, %d rows" \
            $width $height [expr {$width * $height}] [dict get $frontend rows]]
}

set rx::temporary {}
if {[catch {rx::main} message]} {
    puts stderr "layout build failed: $message"
    if {$rx::temporary ne {}} {
        file delete -force $rx::temporary
    }
    exit 1
}
exit 0
