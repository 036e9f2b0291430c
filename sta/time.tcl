# obringdelay reads every line that this script prints and fails on any it does not know
foreach name {STA_LIBERTY STA_VERILOG STA_TOP STA_INPUT STA_OUTPUT STA_RISE_SLEW STA_FALL_SLEW STA_SDF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set input $::env(STA_INPUT)
set output $::env(STA_OUTPUT)

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_VERILOG)
link_design $::env(STA_TOP)
# slews in the library's time unit, between its slew thresholds
set_input_transition -rise $::env(STA_RISE_SLEW) [get_ports $input]
set_input_transition -fall $::env(STA_FALL_SLEW) [get_ports $input]

proc time_paths {phase input output} {
    foreach edge {rise fall} {
        puts "obringdelay path $phase $edge"
        report_checks -unconstrained -${edge}_from [get_ports $input] -to [get_ports $output] \
            -fields {slew cap input_pins} -digits 6 -format full
    }
}

time_paths library $input $output
# six digits, because the default three round a library in nanoseconds to 1 ps
write_sdf -digits 6 -no_timestamp -no_version $::env(STA_SDF)
read_sdf $::env(STA_SDF)
puts "obringdelay annotated"
report_annotated_delay
time_paths sdf $input $output
puts "obringdelay done"
