# Worst cases, in both orders

foreach {name values largest smallest} {
    rising       {2.5 4 7.25}        7.25 2.5
    falling      {7.25 4 2.5}        7.25 2.5
    middle       {4 7.25 2.5}        7.25 2.5
    negative     {-3 -11.5 -0.5}     -0.5 -11.5
    negative_rev {-0.5 -11.5 -3}     -0.5 -11.5
    one          {42}                42   42
} {
    near worst.largest.$name [list meas::largest $values] $largest 0
    near worst.smallest.$name [list meas::smallest $values] $smallest 0
}
same worst.index_first {dict get [meas::worst smallest {1 5 9}] index} 0
same worst.index_last {dict get [meas::worst smallest {9 5 1}] index} 2
fails worst.empty {meas::largest {}} "*at least 1*"
fails worst.not_a_number {meas::smallest {1 two 3}} "*not a number*"

# phase margin over loads: the worst load first (stab_light) or last (stab_heavy)
set worst_loop [analytic::margins {analytic::poles 1000 {1e3 0.5e6}}]
set mid_loop [analytic::margins {analytic::poles 1000 {1e3 1e6}}]
set best_loop [analytic::margins {analytic::poles 1000 {1e3 3e6}}]

foreach {folder margins} [list stab_light [list $worst_loop $best_loop] stab_heavy [list $best_loop $worst_loop]] {
    foreach k {0 1} {
        near worst.$folder.pm$k {lindex [dict get [post stability $folder] pm_deg] $k} [lindex $margins $k] 0.5
    }
    near worst.$folder.smallest {meas::smallest [dict get [post stability $folder] pm_deg]} $worst_loop 0.5
    near worst.$folder.pm_50u {dict get [post stability $folder] pm_50u_deg} $mid_loop 0.5
    same worst.$folder.rows {
        lmap name {pm_deg ugf_kHz gm_dB} {llength [dict get [post stability $folder] $name]}
    } {2 3 3}
}

# a load whose small step keeps ringing gets a margin of 0
same worst.ringing.pm {
    lmap value [dict get [post stability stab_ringing] pm_deg] {format %.1f $value}
} [list [format %.1f $mid_loop] 0.0]
same worst.ringing.note {
    llength [lsearch -all [dict get [post stability stab_ringing] notes] "*does not decay*"]
} 1
fails worst.missing_step {post stability stab_missing} "*stepdecay_100.raw does not exist*"
