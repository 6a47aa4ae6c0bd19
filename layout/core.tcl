# core layout: stage 1, buffer, stage 2 and trim DAC with Cm1 and Ccf

# Finger width and length (um), drawn copies (m times ng), then the nets
# of the left strip (source), gate and right strip (drain). MNB5 is drawn as
# eight 10 um fingers like MNB4 in place of two of 40 um, which LVS merges to the same device.
array set part {
  MPB  {pmos 4 4 1 VIN PB PB}
  MPT1 {pmos 4 4 1 VIN PB NT}
  MPR1 {pmos 4 4 1 VIN PB NR}
  MP0  {pmos 20 2 5 VIN PT TAIL}
  MPT2 {pmos 20 2 1 VIN PT PT}
  MPR  {pmos 10 2 2 TAIL REF V1}
  MPF  {pmos 10 2 2 TAIL FB M}
  MN5  {nmos 8 4 2 VSS M X}
  MN4  {nmos 8 4 2 VSS M Y}
  MNT1 {nmos 2 4 1 VSS NT NT}
  MNT2 {nmos 2 4 1 VSS NT PT}
  MNR1 {nmos 2 4 1 VSS NR NR}
  MNR2 {nmos 2 4 1 VSS NR PW}
  MN3  {nmos 8 1 1 X NB V1}
  MN6  {nmos 10 1 4 Y NB6 M}
  MNB3 {nmos 12 1 1 S3 NB NB}
  MNB5 {nmos 10 1 8 VSS S3 S3}
  MNB6 {nmos 10 1 16 S6 NB6 NB6}
  MNB4 {nmos 10 1 8 VSS S6 S6}
  MPW  {pmos 20 2 4 VIN PW PW}
  MPB3 {pmos 20 2 4 VIN PW NB}
  MPB6 {pmos 20 2 4 VIN PW NB6}
  M05  {nmos 2.5 3 1 VSS V1 D5}
  M07  {pmos 10 1 1 VIN D5 D5}
  M06  {pmos 10 1 3 VIN D5 GATE}
  M08  {nmos 16 1 2 VSS MF GATE}
  M10  {nmos 6.9 1 1 VSS MF PULLREF}
  M13  {nmos 2.5 3 1 VSS V1 PULL}
  M16  {nmos 2.5 3 1 VSS V1 PUSH}
  M14  {nmos 2 1 1 VSS PULL PULL}
  M11  {nmos 20 1 2 VSS PULL GATE}
  M12  {pmos 5 1 1 VIN PULLREF PULLREF}
  M09  {pmos 6 1 1 VIN PULLREF PULL}
  M15  {pmos 11.5 1 1 VIN PULLREF PUSH}
  M17  {pmos 2 1 1 VIN PUSH PUSH}
  M18  {pmos 20 1 1 VIN PUSH GATE}
  M19  {nmos 4 1 1 M CAL MF}
  MU   {pmos 0.5 22 32}
  MS   {pmos 0.5 0.4 64}
}

# capacitors: width, length (um), copies, top plate, bottom plate
array set cap {
  Cm1 {67.06 67.06 1 V1 VOUT}
  Ccf {44.7 44.7 1 VOUT CF}
  Cf {12.9 12.9 1 MF VSS}
  Cmm {18.26 18.26 1 M VSS}
}

# resistors: type, width, length (um), top and bottom nets, bars. Each is drawn
# as straight bars beside the capacitors, Rf as a chain joined end to end, odd
# in number so that M and MF end on opposite sides; LVS adds their lengths.
array set res {
  Rcf {rppd 1 57.7 Y CF 1}
  Rf {rhigh 0.5 131.32 M MF 41}
}

# routing grid
# V1, M, X and Y spines sit between quiet nets. Side by side, V1 and M
# coupled by 33 fF, which reaches the diode side of the mirror.
set pitch 0.6
set wire 0.3
set spines {CAL PB NT NR PW NB NB6 MF PULLREF PULL PUSH D5 GATE REF FB TAIL VOUT V1 VSS M PT X VIN Y}

# geometry helpers
proc fmt {value} {format %.3f $value}

proc rect {type x1 y1 x2 y2} {
  box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
  paint $type
}

proc hwire {type y x1 x2} {
  global wire
  set half [expr {$wire / 2.0}]
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  rect $type [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {type x y1 y2} {
  global wire
  set half [expr {$wire / 2.0}]
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  rect $type [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc via {level x y {side 0.3}} {
  set half [expr {$side / 2.0}]
  rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stacked pads are drawn larger to meet the minimum metal area
proc stack {x y from to} {
  for {set level $from} {$level < $to} {incr level} {via $level $x $y 0.4}
}

# Cells are made once per size and placed with the channel centre on (x, y).
# With only the top gate contact drawn, the generator puts the channel 0.095 um below its origin.
proc fet {type w l x y {fingers 1} {extra {}}} {
  global made
  set key "$type $w $l $fingers $extra"
  if {![info exists made($key)]} {
    set made($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers m 1 \
      guard 0 doports 0 topc 1 botc 0 {*}$extra]
  }
  getcell $made($key) child 0 0 parent [fmt $x]um [fmt [expr {$y + 0.095}]]um
}

# strip k of a device, counted from the left
proc strip {x l k fingers} {expr {$x + ($k - $fingers / 2.0) * ($l + 0.38)}}

# gate via, clear of the drain and source strips
proc gatey {y w} {expr {$y + $w / 2.0 + 0.32}}

# gate bar tied to the strip beside it (dummies and diodes)
proc tiegate {x y w l side} {
  set top [expr {$y + $w / 2.0}]
  if {$side eq "left"} {
    rect metal2 [expr {$x - $l / 2.0 - 0.29}] [expr {$top - 0.3}] [expr {$x - $l / 2.0 + 0.31}] [expr {$top + 0.365}]
  } else {
    rect metal2 [expr {$x + $l / 2.0 - 0.31}] [expr {$top - 0.3}] [expr {$x + $l / 2.0 + 0.29}] [expr {$top + 0.365}]
  }
}

# substrate and well ties, drawn by the kit's ring procedures on a centre line
# The tie diffusion is widened to 0.5 um so that its thick-oxide marker meets TGO.f.
proc ring {kind x1 y1 x2 y2} {
  box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
  if {$kind eq "ptap"} {
    sg13g2::hvsubconn_guard_draw
    set diffusion hvpsd
  } else {
    sg13g2::hvnwell_draw
    rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    set diffusion hvnsd
  }
  rect $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
  rect $diffusion [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
  rect $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
  rect $diffusion [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

proc tapline {x y1 y2} {
  rect metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
  rect hvnsc [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
  rect hvnsd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Terminals reach their tracks on metal4 stubs, and tracks are metal3.
# Each track runs from its net's spine to its last terminal, and a track
# with no terminal is left out (a capacitor with no copies).
proc term {net x y from} {
  global track reach
  stack $x $y $from 4
  vwire metal4 $x $y $track($net)
  via 3 $x $track($net)
  lappend reach($net) $x
}

proc tracks {nets y} {
  global track reach pitch
  foreach net $nets {
    set track($net) $y
    set reach($net) {}
    set y [expr {$y + $pitch}]
  }
  return $y
}

proc drawtracks {nets} {
  global track reach spinex spiney
  foreach net $nets {
    set xs $reach($net)
    if {$xs eq ""} continue
    if {[info exists spinex($net)]} {
      lappend xs $spinex($net)
      via 3 $spinex($net) $track($net)
      lappend spiney($net) $track($net)
    }
    set xs [lsort -real $xs]
    hwire metal3 $track($net) [lindex $xs 0] [lindex $xs end]
  }
}

# One band: devices side by side, {name type w l left gate right}, and "gap"
# between groups that get rings of their own. Returns the boxes of each group.
# A dummy has every terminal on the bulk net, with its gate tied to the left strip.
# A device both narrower and shorter than 1 um brings its gate pad too close to its strip pads.
proc band {x y devices} {
  set groups {}
  set extent {}
  set last 0
  foreach device $devices {
    if {$device eq "gap"} {
      lappend groups $extent
      set extent {}
      set x [expr {$x + $last + 10.0}]
      set last 0
      continue
    }
    lassign $device name type w l left gate right
    if {$last > 0} {set x [expr {$x + $last + 0.6 + $l / 2.0 + 0.34}]}
    set last [expr {$l / 2.0 + 0.34}]
    fet $type $w $l $x $y
    term $left [strip $x $l 0 1] $y 2
    term $right [strip $x $l 1 1] $y 2
    if {$gate eq $left} {
      tiegate $x $y $w $l left
    } elseif {$gate eq $right} {
      tiegate $x $y $w $l right
    } else {
      term $gate $x [gatey $y $w] 2
    }
    lappend extent [list [expr {$x - $last}] [expr {$y - $w / 2.0}] [expr {$x + $last}] [expr {$y + $w / 2.0}]]
  }
  lappend groups $extent
}

proc bounds {boxes} {
  lassign [lindex $boxes 0] x1 y1 x2 y2
  foreach box $boxes {
    lassign $box left bottom right top
    set x1 [expr {min($x1, $left)}]
    set y1 [expr {min($y1, $bottom)}]
    set x2 [expr {max($x2, $right)}]
    set y2 [expr {max($y2, $top)}]
  }
  list $x1 $y1 $x2 $y2
}

# ring around a group, tied to its bulk track from the lower left corner
proc groupring {kind boxes bulk {margin 1.0}} {
  lassign [bounds $boxes] x1 y1 x2 y2
  set x1 [expr {$x1 - $margin}]; set y1 [expr {$y1 - $margin}]
  set x2 [expr {$x2 + $margin}]; set y2 [expr {$y2 + $margin}]
  ring $kind $x1 $y1 $x2 $y2
  term $bulk $x1 $y1 1
  list $x1 $y1 $x2 $y2
}

# band entries: {name type w l left gate right}
proc fingers {name {first 0} {last end}} {
  global part
  lassign $part($name) type w l copies left gate right
  lrange [lrepeat $copies [list $name sg13_hv_$type $w $l $left $gate $right]] $first $last
}

proc dummy {name bulk} {
  global part
  lassign $part($name) type w l
  list [list D sg13_hv_$type $w $l $bulk $bulk $bulk]
}

# fingers of a and b in the order a b b a a b ...
proc interleave {a b {count 0}} {
  global part
  if {$count == 0} {set count [lindex $part($a) 3]}
  set list {}
  for {set i 0} {$i < $count} {incr i} {
    set pair [list {*}[fingers $a $i $i] {*}[fingers $b $i $i]]
    if {$i % 2} {set pair [lreverse $pair]}
    lappend list {*}$pair
  }
  return $list
}

# Bands sharing their tracks, with a tie ring around each group of devices.
# A band is {margin below above devices}, with its tracks below and above the devices.
proc group {kind bulk x bands} {
  global cursor
  set left [llength $bands]
  foreach spec $bands {
    incr left -1
    lassign $spec margin below above devices
    set cursor [tracks $below $cursor]
    set tallest 0
    foreach device $devices {
      if {$device ne "gap"} {set tallest [expr {max($tallest, [lindex $device 2])}]}
    }
    set y [expr {$cursor + $margin + $tallest / 2.0}]
    set cursor [tracks $above [expr {$y + $tallest / 2.0 + $margin}]]
    set i 0
    foreach extent [band $x $y $devices] {lappend boxes([incr i]) {*}$extent}
    if {$left == 0} {
      foreach i [array names boxes] {groupring $kind $boxes($i) $bulk [expr {$margin - 1.0}]}
    }
    drawtracks [concat $below $above]
    set cursor [expr {$cursor + 1.0}]
  }
  set cursor [expr {$cursor + 3.0}]
}

# resistor cells from the kit's KLayout PCells, read as they are
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set sizes {}
foreach name [array names res] {lappend sizes {*}[lrange $res($name) 0 2]}
exec $python [file join [file dirname [info script]] resistors.py] resistors.gds {*}$sizes
gds readonly true
gds read resistors.gds

load core
box 0 0 0 0

# spines, with the groups starting 12 um to their right
set i 0
foreach net $spines {
  set spinex($net) [expr {3.0 + $i * $pitch}]
  set spiney($net) {}
  incr i
}
set x0 [expr {$spinex([lindex $spines end]) + 12.0}]

# pMOS: PB mirrors for the tail and buffer bias chains, and the buffer bias
# mirror with MPW's fingers common-centroid with MPB3's and MPB6's
set cursor 2.0
group ntap VIN [expr {$x0 + 4.0}] [list [list 2.5 {VIN PB NT NR PW NB NB6} {} [concat \
  [dummy MPB VIN] [fingers MPT1] [fingers MPB] [fingers MPR1] [dummy MPB VIN] gap [dummy MPW VIN] \
  [fingers MPB3 0 0] [fingers MPB6 0 0] [fingers MPW 0 1] [fingers MPB6 1 1] [fingers MPB3 1 2] \
  [fingers MPB6 2 2] [fingers MPW 2 3] [fingers MPB6 3 3] [fingers MPB3 3 3] [dummy MPW VIN]]]]

# trim DAC
# Two columns of units, each unit with its switch pair beside the channel,
# inside a ring of dummy units. Bit k has 2^k units placed point-symmetric
# about the array centre; bit 0 and the calibration unit sit on either side of it.
set bitmap {
  {4 3} {4 4} {3 4} {4 2} {2 4} {4 3} {3 4} {0 1}
  {1 C} {4 3} {3 4} {4 2} {2 4} {4 3} {4 4} {3 4}
}
lassign [lrange $part(MU) 1 2] uw ul
lassign [lrange $part(MS) 1 2] sw sl
set rowpitch 4.0
set dacy0 [expr {$cursor + 12.5}]
set xd0 [expr {$x0 + $ul / 2.0 + 3.0}]
set xu0 [expr {$xd0 + $ul + 6.0}]
set xs0 [expr {$xu0 + $ul / 2.0 + 3.1}]
set xs1 [expr {$xs0 + 23.8}]
set xu1 [expr {$xs1 + $ul / 2.0 + 3.1}]
set xd1 [expr {$xu1 + $ul + 6.0}]
set lines {IX VSS IY D4 DB4 D3 DB3 D2 DB2 D1 DB1 D0 DB0 CAL CALB}
set i 0
foreach line $lines {
  set linex(0,$line) [expr {$xs0 + 2.0 + $i * $pitch}]
  set linex(1,$line) [expr {$xs1 - 2.0 - $i * $pitch}]
  incr i
}
set pbright [expr {$xd1 + $ul / 2.0 + 1.5}]
set uend [expr {$ul / 2.0 + 0.19}]

proc dacy {row} {
  global dacy0 rowpitch
  expr {$dacy0 + ($row + 1) * $rowpitch + 2.5}
}

# dummy unit, every terminal on VIN
proc dummyunit {x y} {
  global uw ul uend
  fet sg13_hv_pmos $uw $ul $x $y
  tiegate $x $y $uw $ul left
  foreach side {-1 1} {
    set sx [expr {$x + $side * $uend}]
    vwire metal2 $sx $y [expr {$y - 0.9}]
    via 2 $sx [expr {$y - 0.9}]
  }
}

# one unit with its switch pair, column 0 mirrored into column 1
proc unit {col x xs y bit} {
  global uw ul sw sl uend linex pbright spinex
  if {$bit eq "C"} {
    lassign {CALB CAL VSS} xgate ygate ynet
  } else {
    lassign [list D$bit DB$bit IY] xgate ygate ynet
  }
  set dir [expr {$col == 0 ? 1 : -1}]
  fet sg13_hv_pmos $uw $ul $x $y
  # The generator's metal2 on this pair is too close to its gate bars, so the pair gets metal1 only.
  fet sg13_hv_pmos $sw $sl $xs $y 2 {viasrc 0 viadrn 0 viagate 0}
  foreach sx [list [expr {$xs - 0.78}] $xs [expr {$xs + 0.78}]] {via 1 $sx $y}

  # unit gate to PB
  set g [gatey $y $uw]
  via 2 $x $g
  hwire metal3 $g $x [expr {$col == 0 ? $spinex(PB) : $pbright}]
  via 3 [expr {$col == 0 ? $spinex(PB) : $pbright}] $g

  # unit drain to the shared switch source
  set near [expr {$x + $dir * $uend}]
  set far [expr {$x - $dir * $uend}]
  foreach sx [list $near $xs $far] {
    vwire metal2 $sx $y [expr {$y - 0.9}]
    via 2 $sx [expr {$y - 0.9}]
  }
  hwire metal3 [expr {$y - 0.9}] $near $xs

  # switch gates and drains to the channel lines
  set left [expr {$xs - 0.39}]
  set right [expr {$xs + 0.39}]
  set inner [expr {$col == 0 ? $right : $left}]
  set outer [expr {$col == 0 ? $left : $right}]
  set innernet [expr {$col == 0 ? $ygate : $xgate}]
  set outernet [expr {$col == 0 ? $xgate : $ygate}]
  via 1 $inner $g 0.4
  via 2 $inner $g 0.4
  hwire metal3 $g $inner $linex($col,$innernet)
  via 3 $linex($col,$innernet) $g
  via 1 $outer $g 0.4
  via 2 $outer $g 0.4
  vwire metal3 $outer $g [expr {$y + 1.3}]
  hwire metal3 [expr {$y + 1.3}] $outer $linex($col,$outernet)
  via 3 $linex($col,$outernet) [expr {$y + 1.3}]
  foreach {sx net drop} [list [expr {$xs - 0.78}] IX -1.5 [expr {$xs + 0.78}] $ynet -2.1] {
    vwire metal2 $sx $y [expr {$y + $drop}]
    via 2 $sx [expr {$y + $drop}]
    hwire metal3 [expr {$y + $drop}] $sx $linex($col,$net)
    via 3 $linex($col,$net) [expr {$y + $drop}]
  }
  return $far
}

# VIN track of one row, tied to every well strip it crosses
proc vinrow {y x1 x2 taps} {
  global spinex
  hwire metal3 [expr {$y - 0.9}] $x1 $x2
  if {$x1 == $spinex(VIN)} {via 3 $x1 [expr {$y - 0.9}]}
  foreach t $taps {if {$t >= $x1 && $t <= $x2} {stack $t [expr {$y - 0.9}] 1 3}}
}

set tapleft [expr {$xd0 - $ul / 2.0 - 3.0}]
set tapright [expr {$xd1 + $ul / 2.0 + 3.0}]
set taps [list $tapleft [expr {($xd0 + $xu0) / 2.0}] [expr {($xs0 + $xs1) / 2.0}] [expr {($xu1 + $xd1) / 2.0}] $tapright]

for {set row -1} {$row <= 16} {incr row} {
  set y [dacy $row]
  if {$row < 0 || $row > 15} {
    foreach x [list $xd0 $xu0 $xu1 $xd1] {dummyunit $x $y}
    vinrow $y $spinex(VIN) $tapright $taps
  } else {
    lassign [lindex $bitmap $row] bit0 bit1
    dummyunit $xd0 $y
    dummyunit $xd1 $y
    set vin0 [unit 0 $xu0 $xs0 $y $bit0]
    set vin1 [unit 1 $xu1 $xs1 $y $bit1]
    vinrow $y $spinex(VIN) $vin0 $taps
    vinrow $y $vin1 $tapright $taps
  }
}
lappend spiney(VIN) [expr {[dacy -1] - 0.9}] [expr {[dacy 16] - 0.9}]
lappend spiney(PB) [gatey [dacy 0] $uw] [gatey [dacy 15] $uw]

# well ring and strips
set dacbottom [expr {[dacy -1] - 3.0}]
set dactop [expr {[dacy 16] + 3.0}]
ring ntap $tapleft $dacbottom $tapright $dactop
foreach t [lrange $taps 1 end-1] {tapline $t $dacbottom $dactop}

# channel lines: bit lines joined below the ring, IX, IY and VSS above it
set low [expr {$dacbottom - 2.0}]
set high [expr {$dactop + 2.0}]
set i 0
foreach line $lines {
  set jy [expr {$low - $i * $pitch}]
  if {$line in {IX IY VSS}} {set jy [expr {$high + $i * $pitch}]}
  foreach col {0 1} {
    vwire metal4 $linex($col,$line) [expr {min($jy, [dacy 0] - 2.1)}] [expr {max($jy, [dacy 15] + 1.3)}]
    via 3 $linex($col,$line) $jy
  }
  set net [expr {$line eq "IX" ? "X" : $line eq "IY" ? "Y" : $line}]
  if {[info exists spinex($net)]} {
    hwire metal3 $jy $spinex($net) $linex(1,$line)
    via 3 $spinex($net) $jy
    lappend spiney($net) $jy
  } else {
    hwire metal3 $jy $linex(0,$line) $linex(1,$line)
  }
  incr i
}
set jy [expr {$low - [llength $lines] * $pitch}]
vwire metal4 $pbright [gatey [dacy 15] $uw] $jy
hwire metal3 $jy $spinex(PB) $pbright
via 3 $pbright $jy
via 3 $spinex(PB) $jy
lappend spiney(PB) $jy
set dacend [expr {$high + 3 * $pitch}]

set cursor [expr {$dacend + 2.0}]

# nMOS: the filter's reset switch, stage 1 mirror, the tail and buffer bias
# mirrors, and stage 2's input and pull-down
group ptap VSS [expr {$x0 + 3.0}] [list [list 2.0 {GATE D5 VSS X PT Y PW V1} {NT M NR MF PULLREF PULL PUSH CAL} [concat \
  [fingers M19] [dummy MN5 VSS] [interleave MN5 MN4] [dummy MN5 VSS] \
  [dummy MNT1 VSS] [fingers MNT2] [fingers MNT1] [fingers MNR1] [fingers MNR2] [dummy MNR1 VSS] gap \
  [dummy M05 VSS] [fingers M13] [fingers M05] [fingers M16] [dummy M05 VSS] [dummy M08 VSS] [fingers M08] \
  [fingers M10] [dummy M08 VSS] gap [dummy M11 VSS] [fingers M14] [fingers M11] [dummy M11 VSS]]]]

# nMOS: buffer with MN6 on both sides of MN3, each beside its replica stack
group ptap VSS [expr {$x0 + 3.0}] [list [list 2.0 {X VSS Y S6 V1 S3 M} {NB NB6} [concat \
  [dummy MNB5 VSS] [fingers MNB5] [fingers MNB3] [dummy MN6 VSS] [fingers MN6 0 1] [fingers MN3] \
  [fingers MN6 2 3] [dummy MN6 VSS] [fingers MNB6] [fingers MNB4] [dummy MNB4 VSS]]]]

# pMOS: stage 2's mirror, and the tail source with its diode MPT2 among its fingers
group ntap VIN [expr {$x0 + 4.0}] [list [list 2.5 {VIN D5 GATE PT TAIL PULLREF PULL PUSH} {} [concat \
  [dummy M06 VIN] [fingers M06 0 0] [fingers M07] [fingers M06 1 2] [dummy M06 VIN] gap \
  [dummy M12 VIN] [fingers M12] [fingers M09] [fingers M15] [dummy M12 VIN] gap \
  [dummy M18 VIN] [fingers M17] [fingers M18] [dummy M18 VIN] gap \
  [dummy MP0 VIN] [fingers MP0 0 1] [fingers MPT2] [fingers MP0 2 end] [dummy MP0 VIN]]]]

# input pair, common centroid in its own well on TAIL
set half [expr {[lindex $part(MPR) 3] / 2}]
group ntap TAIL [expr {$x0 + 4.0}] [list \
  [list 2.5 {V1 TAIL M} {REF FB} [concat [dummy MPR TAIL] [interleave MPR MPF $half] [dummy MPF TAIL]]] \
  [list 2.5 {V1 TAIL M} {REF FB} [concat [dummy MPF TAIL] [interleave MPF MPR $half] [dummy MPR TAIL]]]]

# capacitors: top plate on TopMetal1, bottom plate on Metal5, both brought down to metal4
proc mim {x y w l topnet bottomnet} {
  global track reach
  set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
  getcell $name child 0 0 parent [fmt $x]um [fmt $y]um
  set edge [expr {$y - $l / 2.0 - 0.6}]
  set tx [expr {$x + $w / 4.0}]
  set bx [expr {$x - $w / 4.0}]
  rect metal6 [expr {$tx - 1.1}] [expr {$edge - 4.0}] [expr {$tx + 1.1}] [expr {$y - $l / 2.0 + 2.0}]
  via 5 $tx [expr {$edge - 2.9}] 2.2
  via 4 $tx [expr {$edge - 2.9}] 0.6
  rect metal5 [expr {$bx - 1.0}] [expr {$edge - 2.0}] [expr {$bx + 1.0}] [expr {$edge + 0.5}]
  via 4 $bx [expr {$edge - 1.2}] 0.6
  foreach {cx cy net} [list $tx [expr {$edge - 2.9}] $topnet $bx [expr {$edge - 1.2}] $bottomnet] {
    vwire metal4 $cx $cy $track($net)
    via 3 $cx $track($net)
    lappend reach($net) $cx
  }
}

# resistor bar with its body's lower left corner at (x - w/2, y)
proc bar {x y type w l} {
  getcell [string map {. p} ${type}_w${w}_l$l] child 0 0 parent [fmt [expr {$x - $w / 2.0}]]um [fmt $y]um
}

# A chain of bars joined on alternate ends by metal1 straps over their heads,
# from topnet at the first bar's top to bottomnet at the last bar's free end.
# Returns the x after the chain.
set barpitch 2.0
proc resistor {x y type w l topnet bottomnet bars} {
  global barpitch
  if {$bars == 0} {return $x}
  for {set i 0} {$i < $bars} {incr i} {
    bar [expr {$x + $i * $barpitch}] $y $type $w $l
    if {$i == $bars - 1} break
    set head [expr {$i % 2 ? $y + $l + 0.28 : $y - 0.28}]
    rect metal1 [expr {$x + $i * $barpitch - 0.23}] [expr {$head - 0.13}] \
      [expr {$x + ($i + 1) * $barpitch + 0.23}] [expr {$head + 0.13}]
  }
  term $topnet $x [expr {$y + $l + 0.28}] 1
  set last [expr {$x + ($bars - 1) * $barpitch}]
  term $bottomnet $last [expr {$bars % 2 ? $y - 0.28 : $y + $l + 0.28}] 1
  expr {$x + $bars * $barpitch}
}

set below {MF VSS V1 VOUT CF M}
set above {Y}
set cursor [tracks $below $cursor]
set x [expr {$x0 + 4.0}]
set bottom [expr {$cursor + 8.0}]
set top $bottom
foreach name {Cm1 Ccf Cf Cmm} {
  lassign $cap($name) w l copies topnet bottomnet
  for {set i 0} {$i < $copies} {incr i} {
    mim [expr {$x + $w / 2.0}] [expr {$bottom + $l / 2.0}] $w $l $topnet $bottomnet
    set x [expr {$x + $w + 6.0}]
    set top [expr {max($top, $bottom + $l)}]
  }
}
foreach name {Rcf Rf} {
  set top [expr {max($top, $bottom + [lindex $res($name) 2] + 1.0)}]
}
set cursor [tracks $above [expr {$top + 3.0}]]
foreach name {Rcf Rf} {
  set x [expr {[resistor $x [expr {$bottom + 1.0}] {*}$res($name)] + 2.0}]
}
drawtracks [concat $below $above]

# spines and port labels
foreach net $spines {
  set ys [lsort -real $spiney($net)]
  vwire metal4 $spinex($net) [lindex $ys 0] [expr {max([lindex $ys end], [lindex $ys 0] + 1.0)}]
  box [fmt [expr {$spinex($net) - 0.15}]]um [fmt [lindex $ys 0]]um [fmt [expr {$spinex($net) + 0.15}]]um [fmt [expr {[lindex $ys 0] + 0.3}]]um
  if {$net in {VIN VSS PB REF FB V1 GATE VOUT}} {label $net c metal4}
}
foreach line [lrange $lines 3 end] {
  set x $linex(0,$line)
  box [fmt [expr {$x - 0.15}]]um [fmt [expr {$low - 0.15}]]um [fmt [expr {$x + 0.15}]]um [fmt [expr {$low + 0.15}]]um
  label $line c metal4
}

select top cell
puts "core: [box values]"
gds write core.gds
quit -noprompt
