# Raw-file reader

proc raw_file {name} {
    return [file join $::build $name]
}

proc loop_of {name} {
    set plot [meas::raw::load [raw_file $name]]
    return [meas::raw::vector $plot loop]
}

# binary and ascii
same raw.binary_flags {dict get [meas::raw::load [raw_file twopole_bin.raw]] flags} complex
same raw.ascii_points {dict get [meas::raw::load [raw_file twopole_ascii.raw]] points} 401
same raw.complex_pair {llength [lindex [loop_of twopole_bin.raw] 0]} 2
near raw.binary_matches_ascii {
    set worst 0.0
    foreach a [loop_of twopole_bin.raw] b [loop_of twopole_ascii.raw] {
        foreach x $a y $b {
            set worst [expr {max($worst, abs($x - $y))}]
        }
    }
    set worst
} 0 1e-12
near raw.scale_is_real {lindex [meas::raw::scale [meas::raw::load [raw_file twopole_bin.raw]]] 0} 10 1e-9
same raw.real_vector {
    set plot [meas::raw::load [raw_file step_up.raw]]
    list [dict get $plot flags] [llength [lindex [meas::raw::vector $plot vout] 0]]
} {real 1}

# several plots in one file
foreach name {two_plots.raw two_plots_ascii.raw} {
    same raw.plots.$name {llength [meas::raw::read [raw_file $name]]} 2
    near raw.plot_ac.$name {
        set plot [meas::raw::load [raw_file $name] AC*]
        lindex [meas::raw::vector $plot loop] 100 0
    } [lindex [loop_of stab_heavy/stab_20000.raw] 100 0] 1e-12
    near raw.plot_tran.$name {
        set plot [meas::raw::load [raw_file $name] Tran*]
        lindex [meas::raw::vector $plot vout] end
    } [lindex [meas::raw::vector [meas::raw::load [raw_file stab_ringing/stepdecay_20000.raw]] vout] end] 1e-12
}
fails raw.ambiguous_plot {meas::raw::load [raw_file two_plots.raw]} "*2 plots match*"
fails raw.absent_plot {meas::raw::load [raw_file twopole_bin.raw] DC*} "*no plot matches*"

# missing file, missing vector
fails raw.missing_file {meas::raw::read [raw_file no_such_file.raw]} "*does not exist*"
fails raw.missing_vector {
    meas::raw::vector [meas::raw::load [raw_file twopole_bin.raw]] vout
} "*no vector 'vout'*loop*"

# hand-made garbled files
foreach {name pattern} {
    junk_header.txt    "*expected Title:*"
    short_points.txt   "*tokens*expected 4 points*"
    bad_number.txt     "*not a number*"
    no_values.txt      "*header ends*"
    no_flags.txt       "*no Flags:*"
    few_variables.txt  "*variable 2 is garbled*"
} {
    fails raw.garbled.$name [list meas::raw::read [file join $cases $name]] $pattern
}

# binary files broken from a good one
proc broken_copy {name bytes} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}
set channel [open [raw_file twopole_bin.raw] rb]
set good [read $channel]
close $channel
set data_start [expr {[string first "Binary:\n" $good] + 8}]

fails raw.truncated {
    meas::raw::read [broken_copy truncated.raw [string range $good 0 end-100]]
} "*truncated*"
fails raw.count_high {
    meas::raw::read [broken_copy count_high.raw [string map {"No. Points: 401" "No. Points: 402"} $good]]
} "*truncated*"
fails raw.count_low {
    meas::raw::read [broken_copy count_low.raw [string map {"No. Points: 401" "No. Points: 400"} $good]]
} "*point count*"
fails raw.empty {meas::raw::read [broken_copy empty.raw ""]} "*empty*"
fails raw.nan {
    set bytes [string replace $good [expr {$data_start + 16}] [expr {$data_start + 23}] \
        [binary format q NaN]]
    meas::raw::read [broken_copy nan.raw $bytes]
} "*NaN*"
fails raw.text_after_data {
    meas::raw::read [broken_copy trailing.raw "$good\njunk"]
} "*point count*"
