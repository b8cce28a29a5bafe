# Integrator device cells

# Read the device list that integrator.py writes
set folder build/gds/devices
set handle [open $folder/devices.txt r]
set lines [split [read $handle] "\n"]
close $handle

# Draw each device with the PDK generator and write it as GDS
foreach line $lines {
    if {[llength $line] == 0} { continue }
    set name [lindex $line 0]
    set device [lindex $line 1]
    set options [lrange $line 2 end]
    puts "drawing $name"
    load $name -silent
    box 0 0 0 0
    set params [dict merge [sky130::${device}_defaults] $options]
    sky130::${device}_draw $params
    gds write $folder/$name.gds
}

quit -noprompt
