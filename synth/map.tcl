yosys -import

# abc hangs when TERM is unset or dumb and TMPDIR is longer than 35 characters, so a longer or missing
# TMPDIR is replaced by /tmp
if {![info exists ::env(TMPDIR)] || [string length $::env(TMPDIR)] > 35} {
    set ::env(TMPDIR) /tmp
}

set top obringdelay_mapping
set design [file join [file dirname [file normalize [info script]]] design.v]

proc selected_count {pattern} {
    select -count $pattern
    return [string trim [tee -q -s result.string scratchpad -get select.count]]
}

# the count of every library cell in top, which must hold nothing else
proc library_counts {top cells liberty} {
    set counts {}
    set mapped 0
    foreach cell $cells {
        set count [selected_count "$top/t:$cell"]
        lappend counts $cell $count
        incr mapped $count
    }
    set total [selected_count "$top/t:*"]
    if {$mapped != $total} {
        error "$top holds cells that are not in $liberty ([expr {$total - $mapped}] of $total)"
    }
    return $counts
}

proc map_design {design top liberty netlist} {
    design -reset
    read_liberty -lib $liberty
    set cells [lsort [split [string trim [tee -q -s result.string select -list-mod =A:blackbox]] "\n"]]
    if {[llength $cells] == 0} {
        error "$liberty contains no cells"
    }

    read_verilog $design
    synth -top $top

    # the &nf mapper of the default abc script crashes on a library without a buffer cell,
    # so the older map command is used
    abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map}
    opt_clean -purge

    set counts [library_counts $top $cells $liberty]
    write_verilog -noattr $netlist
    return $counts
}

# gold is read again from the RTL and gate from the written netlist, so the proof covers synth, abc
# and the file that is handed on
proc prove_mapping {design top liberty netlist} {
    design -reset
    read_verilog $design
    hierarchy -check -top $top
    procs
    opt_clean
    renames $top gold
    design -stash gold

    read_liberty $liberty
    read_verilog $netlist
    hierarchy -check -top $top
    flatten
    opt_clean
    renames $top gate
    design -stash gate

    design -copy-from gold -as gold gold
    design -copy-from gate -as gate gate
    equiv_make gold gate equiv
    hierarchy -top equiv
    if {[selected_count {equiv/t:$equiv}] == 0} {
        error "nothing to prove between $design and $netlist"
    }
    equiv_simple
    equiv_induct
    equiv_status -assert
}

proc main {design top} {
    if {![info exists ::env(LIBERTY)] || $::env(LIBERTY) eq ""} {
        error "LIBERTY must name the Liberty file to map onto"
    }
    set liberty $::env(LIBERTY)
    if {![file isfile $liberty]} {
        error "Liberty file $liberty does not exist"
    }

    set out build/mapping
    if {[info exists ::env(MAPPING_OUT)] && $::env(MAPPING_OUT) ne ""} {
        set out $::env(MAPPING_OUT)
    }
    file mkdir $out
    set stem [file rootname [file tail $liberty]]
    set netlist [file join $out ${stem}_mapped.v]
    set summary [file join $out ${stem}_cells.txt]

    # the netlist keeps a temporary name until it is proved, because a failing yosys
    # command ends the process at once and leaves no chance to clean up
    set unproven [file join $out ${stem}_unproven.v]
    file delete $netlist $summary $unproven

    set counts [map_design $design $top $liberty $unproven]
    prove_mapping $design $top $liberty $unproven
    file rename -force $unproven $netlist

    set total 0
    set parts {}
    foreach {cell count} $counts {
        incr total $count
        lappend parts "$cell $count"
    }
    set line "$liberty: $total cells ([join $parts {, }]), proved equal to $top"
    set channel [open $summary w]
    puts $channel $line
    close $channel
    puts $line
}

# sourcing the file from another script only defines the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main $design $top
}
