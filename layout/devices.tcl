# devices.list holds one device a line: cell name, generator, then its parameters
set folder $env(FM_DEVICES)
set handle [open [file join $folder devices.list]]
set lines [split [read $handle] "\n"]
close $handle

foreach line $lines {
    if {[llength $line] < 2} continue
    set name [lindex $line 0]
    set kind [lindex $line 1]
    set params [lrange $line 2 end]
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    select top cell
    gds write [file join $folder $name.gds]
}
quit -noprompt
