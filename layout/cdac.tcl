set layout [file dirname [file normalize [info script]]]
foreach part {rules place draw rows mirrored_cell write cdac_cell} {
    source [file join $layout $part.tcl]
}
set build [file join [pwd] build layout]

# The sizes file gives device_sizes, device_table, unit_um and unit_map, the
# placement of every unit as {side row column group}, group 0 a dummy.
if {[catch {
    source [file join $build cdac_sizes.tcl]
    open_directory [file join $build cdac]
    draw_cdac
    write_cell cdac [file join $build cdac.gds]
} message]} {
    puts stderr "cdac.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
