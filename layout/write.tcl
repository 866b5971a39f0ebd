# BUILD DIRECTORY AND GDS

# Every .mag file in the directory goes first, or Magic loads the old copy of
# a cell instead of drawing it afresh.
proc open_directory {directory} {
    file mkdir $directory
    foreach file [glob -nocomplain -directory $directory *.mag] {
        file delete $file
    }
    cd $directory
}

# Loads a cell to draw into, in internal units, and drops Magic's empty
# start-up cell.
proc open_cell {cell} {
    load $cell
    catch {cellname delete (UNNAMED)}
    units internal
    snap internal
}

# Checks a drawn cell with its subcells in Magic's rules, saves every cell of
# the session as .mag in the current directory and writes the cell's GDS.
proc write_cell {cell gds} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts "$cell: Magic DRC count [drc list count total]"
    writeall force
    file delete -force $gds
    gds write $gds
    if {![file exists $gds]} {
        error "no GDS was written"
    }
}
