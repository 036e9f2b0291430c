# magic ends a script on a tcl error with exit status 0, so every step runs inside catch and a failure exits with 1
if {[catch {
    foreach name {EXTRACT_CELL EXTRACT_FOLDER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(EXTRACT_CELL)
    set layout [file join $::env(EXTRACT_FOLDER) $cell.mag]
    # load would make an empty cell of a missing file and extract it without complaint
    if {![file isfile $layout]} {
        error "$layout: layout not found"
    }
    load $layout
    select top cell

    # by default the .ext file is written next to the .mag, which is inside the PDK
    extract path [pwd]
    extract all

    # with capacitance alone the kit median at ss_100C_1v60 was 16.8%, so the wires' resistance is extracted too
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}

quit -noprompt
