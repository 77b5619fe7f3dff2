# draws one pnp unit per kit device with the kit's generator and writes its gds
# run in the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc devices.tcl

set units {
    og_dev_w3p40 sky130_fd_pr__pnp_05v5_W3p40L3p40
    og_dev_w0p68 sky130_fd_pr__pnp_05v5_W0p68L0p68
}

foreach {cell device} $units {
    load $cell
    box 0 0 0 0
    if {[catch {magic::gencell sky130::$device q} message]} {
        puts stderr "gencell $device failed: $message"
        exit 1
    }
    save $cell
    gds write $cell.gds
    if {![file exists $cell.gds]} {
        puts stderr "no gds written for $cell"
        exit 1
    }
}
quit -noprompt
