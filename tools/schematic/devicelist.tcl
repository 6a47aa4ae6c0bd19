# Reader of the device lists in tools/schematic/*.txt, and the kit symbol of
# each device, shared by mksch.tcl and mkwired.tcl.
# Device lines: KIND NAME W L PIN1 PIN2 PIN3 PIN4 -- text
#   nmos/pmos pins are D G S B, W may carry fingers as 40u:4; rppd is PLUS MINUS BODY; cmim is PLUS MINUS
# Port lines: port NAME ...

# Returns {ports devices}; each device is {kind name width fingers length nets note}
proc read_device_list {path} {
    set in [open $path]
    set ports {}
    set devices {}
    while {[gets $in line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "port"} {
            lappend ports {*}[lrange $line 1 end]
            continue
        }
        set parts [split [string map {" -- " "\x01"} $line] "\x01"]
        set fields [lindex $parts 0]
        lassign $fields kind name width length
        set fingers 1
        if {[string match *:* $width]} { lassign [split $width :] width fingers }
        lappend devices [list $kind $name $width $fingers $length [lrange $fields 4 end] \
            [string trim [lindex $parts 1]]]
    }
    close $in
    return [list $ports $devices]
}

# The xschem instance line of one device at x y
proc device_symbol {kind name width fingers length nets x y} {
    switch $kind {
        nmos - pmos {
            set model sg13_hv_$kind
            return "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$length w=$width ng=$fingers m=1 model=$model spiceprefix=X}"
        }
        rppd {
            set body [lindex $nets 2]
            return "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=$width l=$length model=rppd body=$body spiceprefix=X b=0 m=1}"
        }
        cmim {
            return "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$width l=$length m=1 spiceprefix=X}"
        }
        default { error "unknown kind $kind" }
    }
}
