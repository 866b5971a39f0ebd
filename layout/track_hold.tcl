set layout [file dirname [file normalize [info script]]]
foreach part {rules place draw write track_hold_cell} {
    source [file join $layout $part.tcl]
}
set build [file join [pwd] build layout]

if {[catch {
    source [file join $build track_hold_sizes.tcl]
    open_directory [file join $build track_hold]
    draw_track_hold
    write_cell track_hold [file join $build track_hold.gds]
} message]} {
    puts stderr "track_hold.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
