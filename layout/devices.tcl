# Draws every MOS device in use with Magic's generator, one GDS each.
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
# with DEVICE_LIST (lines of: name model w l top|bottom) and DEVICE_DIR in the environment.

set list_path $::env(DEVICE_LIST)
set out_dir $::env(DEVICE_DIR)
file mkdir $out_dir

set handle [open $list_path r]
set lines [split [read $handle] "\n"]
close $handle

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 5} {
        puts stderr "devices.tcl: bad line: $line"
        exit 1
    }
    lassign $line name model w l side

    load scratch_$name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params viagate 0
    # the gate contact faces the routing channel or the rail band, never both
    dict set params topc [expr {$side eq "top"}]
    dict set params botc [expr {$side eq "bottom"}]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params

    set children [cellname list children scratch_$name]
    if {[llength $children] != 1} {
        puts stderr "devices.tcl: $name: generator gave [llength $children] cells"
        exit 1
    }
    load [lindex $children 0]
    gds write $out_dir/$name.gds
    incr count
}
puts "devices.tcl: wrote $count devices to $out_dir"
quit -noprompt
