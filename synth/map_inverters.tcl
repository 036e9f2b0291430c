yosys -import

set here [file dirname [file normalize [info script]]]
source [file join $here map.tcl]

set top obringdelay_inverters
set design [file join $here inverters.v]

proc expression_count {args} {
    select -count {*}$args
    return [string trim [tee -q -s result.string scratchpad -get select.count]]
}

# read_liberty without -lib builds each cell from its function, so "!A", "A'" and "!(A)" all come
# out as one $_NOT_ from the only input to the only output
proc is_inverter {cell} {
    set checks [list \
        1 "$cell/t:*" \
        1 "$cell/t:\$_NOT_" \
        2 "$cell/x:*" \
        1 "$cell/i:* $cell/s:1 %i" \
        1 "$cell/o:* $cell/s:1 %i" \
        1 "$cell/i:* %co1 $cell/t:\$_NOT_ %i" \
        1 "$cell/o:* %ci1 $cell/t:\$_NOT_ %i"]
    foreach {expected expression} $checks {
        if {[expression_count {*}$expression] != $expected} {
            return 0
        }
    }
    return 1
}

proc port_of {cell direction} {
    return [lindex [split [string trim [tee -q -s result.string select -list $cell/$direction:*]] /] end]
}

# the inverter of least area, as {cell input output}
proc smallest_inverter {liberty} {
    design -reset
    read_liberty $liberty
    opt_clean

    set best {}
    foreach cell [lsort [split [string trim [tee -q -s result.string select -list-mod *]] "\n"]] {
        if {![is_inverter $cell]} {
            continue
        }
        set area [rtlil::get_attr -mod -string $cell area]
        if {![string is double -strict $area]} {
            error "inverter $cell in $liberty has no area"
        }
        if {$best eq {} || $area < $least} {
            set best [list $cell [port_of $cell i] [port_of $cell o]]
            set least $area
        }
    }
    if {$best eq {}} {
        error "$liberty contains no inverter"
    }
    return $best
}

# replaces the abc mapping of map.tcl, whose main then checks, proves and writes the result as before
proc map_design {design top liberty netlist} {
    lassign [smallest_inverter $liberty] inverter input output

    # techmap rule for $_NOT_
    set channel [file tempfile rules inverter_map.v]
    puts $channel "module \\\$_NOT_ (A, Y);"
    puts $channel "    input A;"
    puts $channel "    output Y;"
    puts $channel "    \\$inverter  _TECHMAP_REPLACE_ (.\\$input  (A), .\\$output  (Y));"
    puts $channel "endmodule"
    close $channel

    design -reset
    read_liberty -lib $liberty
    set cells [lsort [split [string trim [tee -q -s result.string select -list-mod =A:blackbox]] "\n"]]

    read_verilog $design
    synth -top $top
    techmap -map $rules
    file delete $rules

    # opt_clean also removes $_BUF_ cells
    opt_clean -purge

    set counts [library_counts $top $cells $liberty]
    write_verilog -noattr $netlist
    return $counts
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main $design $top
}
