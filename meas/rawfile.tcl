# ngspice raw files, binary and ascii, real and complex, one or more plots

namespace eval ::meas::raw {
    namespace export read plot vector scale load

    # header keys that ngspice writes and that we do not use
    variable ignored {Date Command Option}
}

# Returns a list of plots. Each plot is a dict with path, title, plotname,
# flags (real or complex), points, names, types and data (name -> list). A complex
# vector is a list of {re im} pairs.
proc ::meas::raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set offset 0
    set total [string length $bytes]
    while {$offset < $total} {
        # blank lines between plots of an ascii file
        while {$offset < $total && [string is space [string index $bytes $offset]]} {
            incr offset
        }
        if {$offset >= $total} break
        lassign [ParseHeader $path $bytes $offset] header offset
        if {[dict get $header format] eq "binary"} {
            lassign [ParseBinary $path $bytes $offset $header] columns offset
        } else {
            lassign [ParseAscii $path $bytes $offset $header] columns offset
        }
        lappend plots [MakePlot $path $header $columns]
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

proc ::meas::raw::ParseHeader {path bytes offset} {
    variable ignored
    set header [dict create title {} plotname {} flags {} nvars -1 points -1 \
        names {} types {} format {}]
    set seen {}
    set first 1
    while 1 {
        set end [string first "\n" $bytes $offset]
        if {$end < 0} {
            error "raw file $path: header ends without Binary: or Values:"
        }
        set line [string trimright [string range $bytes $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]

        if {$first && ![string match "Title:*" $line]} {
            error "raw file $path: expected Title: at byte [expr {$offset - [string length $line] - 1}], found\
                '[string range $line 0 40]'"
        }
        set first 0

        if {![regexp {^([A-Za-z. ]+):[ \t]*(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '[string range $line 0 60]'"
        }
        switch -- $key {
            Title { dict set header title $value }
            Plotname { dict set header plotname $value }
            Flags {
                if {[regexp {\mcomplex\M} $value]} {
                    dict set header flags complex
                } elseif {[regexp {\mreal\M} $value]} {
                    dict set header flags real
                } else {
                    error "raw file $path: unknown flags '$value'"
                }
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw file $path: bad variable count '$value'"
                }
                dict set header nvars $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw file $path: bad point count '$value'"
                }
                dict set header points $value
            }
            Dimensions {
                error "raw file $path: multi-dimensional sweeps are not supported"
            }
            Variables {
                set nvars [dict get $header nvars]
                if {$nvars < 1} {
                    error "raw file $path: Variables: comes before No. Variables:"
                }
                for {set i 0} {$i < $nvars} {incr i} {
                    set end [string first "\n" $bytes $offset]
                    if {$end < 0} {
                        error "raw file $path: variable list ends early"
                    }
                    set entry [string trim [string range $bytes $offset [expr {$end - 1}]]]
                    set offset [expr {$end + 1}]
                    if {[scan $entry "%d %s %s" index name type] != 3 || $index != $i} {
                        error "raw file $path: variable $i is garbled: '$entry'"
                    }
                    dict lappend header names $name
                    dict lappend header types $type
                }
            }
            Binary - Values {
                dict set header format [expr {$key eq "Binary" ? "binary" : "ascii"}]
                foreach required {Title Plotname Flags "No. Variables" "No. Points" Variables} {
                    if {$required ni $seen} {
                        error "raw file $path: no $required: in the header"
                    }
                }
                return [list $header $offset]
            }
            default {
                if {$key ni $ignored} {
                    error "raw file $path: unexpected header line '[string range $line 0 60]'"
                }
            }
        }
        lappend seen $key
    }
}

proc ::meas::raw::ParseBinary {path bytes offset header} {
    set nvars [dict get $header nvars]
    set points [dict get $header points]
    set width [expr {[dict get $header flags] eq "complex" ? 2 : 1}]
    set count [expr {$nvars * $points * $width}]
    set available [expr {[string length $bytes] - $offset}]
    if {$available < $count * 8} {
        error "raw file $path: binary data is truncated ([expr {$available / 8}] of $count values)"
    }
    binary scan $bytes @${offset}q$count values
    set offset [expr {$offset + $count * 8}]

    # what follows must be the next plot or nothing
    if {$offset < [string length $bytes] && [string range $bytes $offset [expr {$offset + 5}]] ne "Title:"} {
        error "raw file $path: data does not match the header's point count\
            ([expr {[string length $bytes] - $offset}] bytes left over)"
    }

    set stride [expr {$nvars * $width}]
    set columns {}
    for {set v 0} {$v < $nvars} {incr v} {
        set first [expr {$v * $width}]
        if {$width == 1} {
            lappend columns [Every $values $first $stride]
        } else {
            set re [Every $values $first $stride]
            set im [Every $values [expr {$first + 1}] $stride]
            lappend columns [lmap a $re b $im {list $a $b}]
        }
    }
    return [list $columns $offset]
}

# every stride-th element from first
proc ::meas::raw::Every {values first stride} {
    set out {}
    set n [llength $values]
    for {set i $first} {$i < $n} {incr i $stride} {
        lappend out [lindex $values $i]
    }
    return $out
}

proc ::meas::raw::ParseAscii {path bytes offset header} {
    set nvars [dict get $header nvars]
    set points [dict get $header points]
    set complex [expr {[dict get $header flags] eq "complex"}]

    # the block ends where the next plot's header starts
    set next [string first "\nTitle:" $bytes $offset]
    if {$next < 0} {
        set block [string range $bytes $offset end]
        set offset [string length $bytes]
    } else {
        set block [string range $bytes $offset $next]
        set offset [expr {$next + 1}]
    }
    set tokens [regexp -all -inline {\S+} $block]
    if {[llength $tokens] != $points * ($nvars + 1)} {
        error "raw file $path: ascii data holds [llength $tokens] tokens,\
            expected $points points of $nvars values"
    }

    set columns [lrepeat $nvars {}]
    set k 0
    for {set p 0} {$p < $points} {incr p} {
        set index [lindex $tokens $k]
        incr k
        if {$index ne $p} {
            error "raw file $path: point $p is numbered '$index'"
        }
        for {set v 0} {$v < $nvars} {incr v} {
            set token [lindex $tokens $k]
            incr k
            if {$complex} {
                set parts [split $token ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                        || ![string is double -strict [lindex $parts 1]]} {
                    error "raw file $path: point $p, variable $v is not complex: '$token'"
                }
                lset columns $v end+1 $parts
            } else {
                if {![string is double -strict $token]} {
                    error "raw file $path: point $p, variable $v is not a number: '$token'"
                }
                lset columns $v end+1 $token
            }
        }
    }
    return [list $columns $offset]
}

proc ::meas::raw::MakePlot {path header columns} {
    set data [dict create]
    foreach name [dict get $header names] column $columns {
        # a NaN or Inf would only break a later expr, so stop here with the name
        if {[lsearch -regexp [concat {*}$column] {^[-+]?(NaN|Inf)}] >= 0} {
            error "raw file $path: vector $name holds NaN or Inf"
        }
        # a repeated name keeps its first column
        if {![dict exists $data $name]} {
            dict set data $name $column
        }
    }
    dict set header data $data
    dict set header path $path
    dict unset header nvars
    dict unset header format
    return $header
}

# The one plot whose Plotname matches pattern (glob, case-insensitive).
proc ::meas::raw::plot {plots {pattern *}} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend found $plot
        }
    }
    if {[llength $found] == 0} {
        set names [lmap plot $plots {dict get $plot plotname}]
        error "no plot matches '$pattern' (plots: [join $names {, }])"
    }
    if {[llength $found] > 1} {
        error "[llength $found] plots match '$pattern'"
    }
    return [lindex $found 0]
}

# Reads path and returns its one plot matching pattern.
proc ::meas::raw::load {path {pattern *}} {
    set plots [read $path]
    if {[catch {plot $plots $pattern} plot]} {
        error "raw file $path: $plot"
    }
    return $plot
}

# A vector by the name given to write. ngspice wraps it as v(NAME) or
# i(NAME) and prefixes the plot (ac1.NAME) when it writes several plots.
proc ::meas::raw::vector {plot name} {
    set data [dict get $plot data]
    set want [string tolower $name]
    foreach stored [dict keys $data] {
        set bare [string tolower $stored]
        regexp {^[vi]\((.*)\)$} $bare -> bare
        regsub {^[a-z]+[0-9]+\.} $bare {} bare
        if {[string tolower $stored] eq $want || $bare eq $want} {
            return [dict get $data $stored]
        }
    }
    error "raw file [dict get $plot path]: no vector '$name' in plot '[dict get $plot plotname]'\
        (vectors: [join [dict keys $data] {, }])"
}

# The sweep vector (time, frequency or v-sweep), always real.
proc ::meas::raw::scale {plot} {
    set values [dict get $plot data [lindex [dict get $plot names] 0]]
    if {[dict get $plot flags] eq "complex"} {
        return [lmap pair $values {lindex $pair 0}]
    }
    return $values
}
