# Known-answer tests of the measurement package; inputs come from `make test`

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require skaldo_meas
source [file join $root tests analytic.tcl]

set cases [file join $root tests cases]
set build [file join $root build tests]
set scratch [file join $build scratch]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

proc pass {name} {
    incr ::passed
}

proc fail {name detail} {
    incr ::failed
    puts "FAIL $name: $detail"
}

# script must return a number within tolerance of expected
proc near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} got]} {
        fail $name "error: $got"
    } elseif {![string is double -strict $got]} {
        fail $name "got '$got', not a number"
    } elseif {abs($got - $expected) > $tolerance} {
        fail $name "got $got, expected $expected +- $tolerance"
    } else {
        pass $name
    }
}

proc same {name script expected} {
    if {[catch {uplevel #0 $script} got]} {
        fail $name "error: $got"
    } elseif {$got ne $expected} {
        fail $name "got '$got', expected '$expected'"
    } else {
        pass $name
    }
}

# script must raise an error whose message matches the glob pattern
proc fails {name script {pattern *}} {
    if {![catch {uplevel #0 $script} message]} {
        fail $name "no error (returned '[string range $message 0 80]')"
    } elseif {![string match -nocase $pattern $message]} {
        fail $name "error '$message' does not match '$pattern'"
    } else {
        pass $name
    }
}

# Runs meas/post_BENCH.tcl on a folder of build/tests, once. Returns a dict
# of figure -> list of values, plus notes; raises an error on a non-zero exit.
proc post {bench folder} {
    if {![dict exists $::posted $bench $folder]} {
        set code [catch {RunPost $bench $folder} result]
        dict set ::posted $bench $folder [list $code $result]
    }
    lassign [dict get $::posted $bench $folder] code result
    return -code $code $result
}
set posted {}

proc RunPost {bench folder} {
    set ::env(SIGNOFF_DIR) [file join $::build $folder]
    set script [file join $::root meas post_$bench.tcl]
    if {[catch {exec tclsh $script 2>@1} output]} {
        error "post_$bench on $folder: $output"
    }
    set figures [dict create notes {}]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[string match "note: *" $line]} {
            dict lappend figures notes $line
        } elseif {$line ne ""} {
            error "post_$bench on $folder printed '$line'"
        }
    }
    return $figures
}

# Result of a command, computed once per argument list
proc once {args} {
    if {![dict exists $::remembered $args]} {
        set code [catch {uplevel #0 $args} result]
        dict set ::remembered $args [list $code $result]
    }
    lassign [dict get $::remembered $args] code result
    return -code $code $result
}
set remembered {}

foreach file [lsort [glob -directory [file join $root tests] meas_*.test]] {
    if {[catch {source $file} message]} {
        fail [file tail $file] "stopped: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
