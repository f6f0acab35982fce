proc draw_device {cell generator w l nf} {
    load $cell -silent
    box values 0 0 0 0

    # Gate contacts on the top side only, so that the placer can run source and drain straps below
    set params [dict merge [sky130::${generator}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
    sky130::${generator}_draw $params
    gds write [file join $::env(EGGTIMER_DEVICE_DIR) $cell.gds]
}

# DEVICES
# Each line of the list is: cell generator w l nf, where w is the width of one finger.
if {[catch {
    set list [open $env(EGGTIMER_DEVICE_LIST) r]
    while {[gets $list line] >= 0} {
        if {[string trim $line] eq ""} continue
        draw_device {*}$line
    }
    close $list
} message]} {
    puts stderr "devices.tcl: $message"
    exit 1
}
quit -noprompt
