set layout [file dirname [file normalize [info script]]]
foreach part {rules place draw rows mirrored_cell write comparator_cell} {
    source [file join $layout $part.tcl]
}
set build [file join [pwd] build layout]

if {[catch {
    source [file join $build comparator_sizes.tcl]
    open_directory $build
    draw_comparator
    write_cell comparator [file join $build comparator.gds]
} message]} {
    puts stderr "comparator.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
