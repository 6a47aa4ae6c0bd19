# Types out the datasheet's table of electrical characteristics from the
# values.csv of a signoff run and the row list in rows.txt, and writes it into
# doc/datasheet.rst between the lines ".. begin characteristics" and
# ".. end characteristics".
#
#   tclsh tools/datasheet/table.tcl VALUES_CSV ROWS_TXT DATASHEET
#
# Min and Max are taken over every corner and sample of a row. Typ is the
# typical corner's value, the worst of them where the row has several (loads
# or steps) at that corner: the smallest for a specification that starts
# with "at least", else the largest. For a row that is run over the mismatch
# set alone it is the median of the samples. A row of the list with no value in the CSV stops the
# script, so the table never shows a gap as a figure.

lassign $argv values_csv rows_txt datasheet
if {$datasheet eq ""} {
    puts stderr "usage: tclsh table.tcl VALUES_CSV ROWS_TXT DATASHEET"
    exit 2
}

proc read_lines {path} {
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    return $lines
}

# row -> list of {where value unit}
set values [dict create]
set header 1
foreach line [read_lines $values_csv] {
    if {$header} { set header 0; continue }
    set fields [split $line ,]
    if {[llength $fields] < 4} { error "unparsed line in $values_csv: $line" }
    lassign $fields row where value unit
    if {![string is double -strict $value]} { error "no number in $values_csv: $line" }
    dict lappend values $row [list $where $value $unit]
}

proc fmt {x} {
    if {$x == 0} { return 0 }
    set magnitude [expr {abs($x)}]
    if {$magnitude >= 100} { return [format %.1f $x] }
    if {$magnitude >= 0.01} { return [format %.4g $x] }
    return [format %.2e $x]
}

proc median {list} {
    set sorted [lsort -real $list]
    set n [llength $sorted]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

set table [list \
    ".. begin characteristics" \
    ".. typed out by tools/datasheet/table.tcl from the signoff run's values.csv" \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - Parameter" \
    "     - Condition" \
    "     - Min" \
    "     - Typ" \
    "     - Max" \
    "     - Unit" \
    "     - Specification" \
    "     - Row"]

foreach line [read_lines $rows_txt] {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] != 4} { error "unparsed line in $rows_txt: $line" }
    lassign $fields row parameter condition limit
    if {![dict exists $values $row]} { error "no value of row $row in $values_csv" }
    set all {}
    set at_tt {}
    set unit ""
    foreach entry [dict get $values $row] {
        lassign $entry where value unit
        lappend all $value
        # a row run at a setting of its own reads "tt vsel=1"
        if {[lindex $where 0] eq "tt"} { lappend at_tt $value }
    }
    if {[llength $at_tt] == 0} {
        set typical [median $all]
    } elseif {[string match "at least*" $limit]} {
        set typical [tcl::mathfunc::min {*}$at_tt]
    } else {
        set typical [tcl::mathfunc::max {*}$at_tt]
    }
    set sorted [lsort -real $all]
    lappend table \
        "   * - $parameter" \
        "     - $condition" \
        "     - [fmt [lindex $sorted 0]]" \
        "     - [fmt $typical]" \
        "     - [fmt [lindex $sorted end]]" \
        "     - $unit" \
        "     - $limit" \
        "     - $row"
}
lappend table "" ".. end characteristics"

# Replace the marked section of the datasheet
set out {}
set inside 0
set found 0
foreach line [read_lines $datasheet] {
    if {$line eq ".. begin characteristics"} {
        set inside 1
        set found 1
        lappend out {*}$table
        continue
    }
    if {$inside} {
        if {$line eq ".. end characteristics"} { set inside 0 }
        continue
    }
    lappend out $line
}
if {!$found || $inside} { error "no complete characteristics section in $datasheet" }
set f [open $datasheet w]
puts $f [join $out \n]
close $f
