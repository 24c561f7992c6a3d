# Newpeak device cells from the kit's generators
#
# Reads build/layout/devices.txt (one cell a line: name, generator, then
# parameter pairs) and writes each cell to build/gds/devices/NAME.gds.

set listfile build/layout/devices.txt
set outdir build/gds/devices
file mkdir $outdir

proc write_device {name type params outdir} {
    set p [dict merge [sky130::${type}_defaults] $params]
    if {[catch {set p [sky130::${type}_check $p]} err]} {
        puts stderr "devices: $name: $err"
        exit 1
    }
    cellname create $name
    load $name
    units internal
    box 0 0 0 0
    sky130::${type}_draw $p
    units microns
    gds write $outdir/$name.gds
    puts "devices: wrote $name"
}

set handle [open $listfile r]
while {[gets $handle line] >= 0} {
    if {[string trim $line] == ""} continue
    write_device [lindex $line 0] [lindex $line 1] [lrange $line 2 end] $outdir
}
close $handle
quit -noprompt
