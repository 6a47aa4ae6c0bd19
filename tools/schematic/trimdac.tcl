# Types the trim DAC's device list for mksch.tcl: one unit source and two
# steering switches per unit, 2^k units for bit k, and the CAL unit.
# Usage: tclsh trimdac.tcl > trimdac.txt

set unit {0.5u 22u}
set switch {0.5u 0.4u}
set unitNote "25 nA unit, 11 um2 for sigma(Iu)/Iu of 1.3%"

puts "port VIN VSS PB CAL CALB D4 D3 D2 D1 D0 DB4 DB3 DB2 DB1 DB0 IX IY"
for {set bit 4} {$bit >= 0} {incr bit -1} {
    for {set index 0} {$index < (1 << $bit)} {incr index} {
        set node N${bit}_$index
        puts "pmos MU${bit}_$index [join $unit] $node PB VIN VIN -- $unitNote"
        puts "pmos MSX${bit}_$index [join $switch] IX D$bit $node VIN -- to IX while D$bit is low, small to cascode the unit"
        puts "pmos MSY${bit}_$index [join $switch] IY DB$bit $node VIN -- to IY while D$bit is high, small to cascode the unit"
    }
}
puts "pmos MUC [join $unit] NC PB VIN VIN -- half-step unit, same as the others"
puts "pmos MSCX [join $switch] IX CALB NC VIN -- to IX while CAL is high"
puts "pmos MSCS [join $switch] VSS CAL NC VIN -- to VSS while CAL is low"
