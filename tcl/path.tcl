# ---------------------------------------------------------------------------
# path.tcl : OpenSTA timing of one path, both launch edges
# ---------------------------------------------------------------------------

proc setting {name} {
    if {[info exists ::env(MLP_$name)]} {
        return $::env(MLP_$name)
    }
    return ""
}

proc required {name} {
    set value [setting $name]
    if {$value eq ""} {
        puts "Error: MLP_$name is not set"
        exit 1
    }
    return $value
}

set liberty    [required LIBERTY]
set verilog    [required VERILOG]
set top        [required TOP]
set sdc        [required SDC]
set spef       [setting SPEF]
set sdf_in     [setting SDF_IN]
set sdf_out    [setting SDF_OUT]
set sdf_digits [setting SDF_DIGITS]
set from       [setting FROM]
set to         [setting TO]
set nets       [setting NETS]

# A read-back run takes its delays from the SDF alone, so wire parasitics on top of it
# would be counted twice.
if {$spef ne "" && $sdf_in ne ""} {
    puts "Error: MLP_SPEF and MLP_SDF_IN are both set"
    exit 1
}
if {($from eq "") != ($to eq "")} {
    puts "Error: MLP_FROM and MLP_TO must be set together"
    exit 1
}
if {$sdf_digits eq ""} {
    set sdf_digits 4
}

# design and annotation
read_liberty $liberty
read_verilog $verilog
link_design $top
read_sdc $sdc
if {$spef ne ""} {
    read_spef $spef
}
if {$sdf_in ne ""} {
    read_sdf $sdf_in
}

puts "mlp units"
report_units

# The paths start at an input port with no clock, so every report needs -unconstrained
# or OpenSTA answers "No paths found.".
set fields {slew cap input_pins}

# worst path
if {$from eq ""} {
    puts "mlp worst"
    report_checks -unconstrained -path_delay max -format full -fields $fields -digits 4
    set worst [find_timing_paths -unconstrained -path_delay max]
    if {[llength $worst] != 1} {
        puts "Error: [llength $worst] worst paths, not one"
        exit 1
    }
    set from [get_full_name [get_property [lindex $worst 0] startpoint]]
    set to   [get_full_name [get_property [lindex $worst 0] endpoint]]
}

# both launch edges
puts "mlp launch rise"
report_checks -rise_from [get_ports $from] -to [get_ports $to] -unconstrained -path_delay max \
    -format full -fields $fields -digits 4
puts "mlp launch fall"
report_checks -fall_from [get_ports $from] -to [get_ports $to] -unconstrained -path_delay max \
    -format full -fields $fields -digits 4

# wire checks
foreach net $nets {
    puts "mlp net $net"
    report_net -digits 4 $net
}

if {$sdf_out ne ""} {
    write_sdf -digits $sdf_digits $sdf_out
}
puts "mlp end"
