# db_bridge: the drawn bridge core (the architecture, Layout of the core).
# Run by `make layout`:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/db_bridge.tcl   -> build/layout/db_bridge.gds (and .mag), area printed.
# Every resistor and MOS is drawn by the kit's Magic device generators (sky130A.tcl); this
# script places them and draws the straight wiring between neighbours. It reads no netlist.
# Units: um. Internal grid 0.005 um.

# ================================================================ drawing procedures
snap internal
drc off
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
  box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
  paint $layer
}
proc place {cell x y} {
  box values [u $x] [u $y] [u $x] [u $y]
  getcell $cell child 0 0
}
proc via1 {x y} {
  rect metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
  rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc pin {net layer x y} {
  box values [u $x] [u $y] [u $x] [u $y]
  label $net c $layer
  port make
}

# ---- resistor units: one device by the kit's generator, centred on its cell's origin
array set U {}
proc unit {kind w l} {
  global U
  set name [string map {. p} "db_u_${kind}_${w}_${l}"]
  if {[info exists U($name,px)]} { return $name }
  cellname create $name
  load $name
  if {$kind eq "hp"} {
    # res_high_po: Magic extracts l = drawn body + 0.16; the generator draws l - 0.16
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $w l $l guard 0 nx 1 m 1]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    set body [expr {$l - 0.16}]
  } else {
    set p [dict merge [sky130::sky130_fd_pr__res_generic_po_defaults] [list w $w l $l guard 0 nx 1 m 1]]
    sky130::sky130_fd_pr__res_generic_po_draw $p
    set body $l
  }
  select top cell
  set b [box values]
  set h [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
  save $name
  set U($name,w) $w
  set U($name,h) $h
  set U($name,px) [expr {$w + 0.48}]
  set U($name,py) [expr {$h + 0.52}]
  # each head's metal1, from the centre: from the body's end to the cell's end
  set U($name,hlo) [expr {$body / 2.0 + 0.05}]
  set U($name,hhi) [expr {$h / 2.0 - 0.05}]
  return $name
}

# ---- a field: rows of C units, with a dummy at each row end unless dummies is 0; owners
# gives one letter a row, top row first (A B B A: common centroid). Each owner's units run in
# series through its rows in order, alternate rows the other way; a row enters at its first
# unit's top head and leaves at its last unit's bottom head (C odd; top head for C even), so
# the next row of that owner starts in the same column: a metal1 strap if the rows touch
# (C odd), else a strap over the rows between (metal2 for the first owner, metal3 over a via
# stack for the second; two owners need C odd). lastcell, if given, is each owner's last
# unit. The dummies form two metal1 rails (VSS) over the end columns, reaching 2 um above
# the field (the guard ring's inner edge).
# Returns a dict: w h, and for each owner its units and its start (top) and end (bottom)
# exits: metal2 stubs at distinct x ending 1.2 um beyond the field's edges (origin: top left).
proc field {name ucell C owners {dummies 1} {lastcell ""} {nlast 0}} {
  global U
  set px $U($ucell,px); set py $U($ucell,py); set hw [expr {$U($ucell,w)/2.0 - 0.05}]
  set hlo $U($ucell,hlo); set hhi $U($ucell,hhi); set uh $U($ucell,h); set w0 [expr {$U($ucell,w)/2.0}]
  set R [llength $owners]
  set d [expr {$dummies ? 1 : 0}]
  set W [expr {($C + 2 * $d) * $px - 0.48}]
  set H [expr {$R * $py - 0.52}]
  if {[llength [lsort -unique $owners]] > 1 && $C % 2 == 0} { error "field $name: two owners need an odd C" }
  cellname create $name
  load $name
  set sx {}
  for {set s 0} {$s <= $C + 1} {incr s} { lappend sx [expr {($s - 1 + $d) * $px + $w0}] }
  if {$dummies} {
    for {set r 0} {$r < $R} {incr r} {
      set yc [expr {-($r * $py + $uh / 2.0)}]
      place $ucell [lindex $sx 0] $yc; place $ucell [lindex $sx end] $yc
    }
    foreach s [list 0 [expr {$C + 1}]] {
      set x [lindex $sx $s]
      rect metal1 [expr {$x - $hw}] 2.0 [expr {$x + $hw}] [expr {-$H}]
    }
  }
  set res [dict create w $W h $H]
  set used {}
  set oi 0
  foreach o [lsort -unique $owners] {
    set lay [expr {$oi == 0 ? "metal2" : "metal3"}]
    incr oi
    set rows {}
    for {set r 0} {$r < $R} {incr r} { if {[lindex $owners $r] eq $o} { lappend rows $r } }
    set k 0
    set prev {}
    set n 0
    foreach r $rows {
      # units in this row: C, or nlast in the owner's last row
      set Cr [expr {$nlast > 0 && $k == [llength $rows] - 1 ? $nlast : $C}]
      set slots {}
      if {$k % 2 == 0} { for {set s 1} {$s <= $Cr} {incr s} { lappend slots $s } } else {
        for {set s $C} {$s > $C - $Cr} {incr s -1} { lappend slots $s } }
      set yc [expr {-($r * $py + $uh / 2.0)}]
      for {set t 0} {$t < $Cr} {incr t} {
        set c $ucell
        if {$lastcell ne "" && $t == $Cr - 1 && $k == [llength $rows] - 1} { set c $lastcell }
        place $c [lindex $sx [lindex $slots $t]] $yc
      }
      for {set t 0} {$t < $Cr - 1} {incr t} {
        set a [lindex $sx [lindex $slots $t]]; set b [lindex $sx [lindex $slots [expr {$t + 1}]]]
        if {$t % 2 == 0} { set y1 [expr {$yc - $hlo}]; set y2 [expr {$yc - $hhi}] } else {
          set y1 [expr {$yc + $hlo}]; set y2 [expr {$yc + $hhi}] }
        rect metal1 [expr {min($a,$b) - $hw}] $y1 [expr {max($a,$b) + $hw}] $y2
      }
      incr n $Cr
      set sf [lindex $slots 0]; set xf [lindex $sx $sf]
      set ytop [expr {$yc + ($hlo + $hhi) / 2.0}]
      if {$prev eq ""} {
        set start [list $sf $xf $ytop $r]
      } else {
        lassign $prev pr pybot
        if {$pr == $r - 1 && $C % 2} {
          rect metal1 [expr {$xf - $hw}] [expr {$yc + $py - $hlo}] [expr {$xf + $hw}] [expr {$yc + $hlo}]
        } else {
          lappend used {*}[strap $lay $xf $ytop $pybot 1]
        }
      }
      set sl [lindex $slots end]; set xl [lindex $sx $sl]
      # an odd row leaves at its last unit's bottom head, an even one at its top head
      set prev [list $r [expr {$yc + ($Cr % 2 ? -1 : 1) * ($hlo + $hhi) / 2.0}]]
      set lastodd [expr {$Cr % 2}]
      incr k
    }
    dict set res $o units $n
    # exits: the start up through the top edge, the end down through the bottom edge
    lassign $start sf xf ytop r0
    lassign $prev pr pybot
    foreach {s x y edge rr} [list $sf $xf $ytop 0 $r0  $sl $xl $pybot [expr {-$H}] $pr] {
      set dir [expr {$edge == 0 ? 1 : -1}]
      if {($dir == 1 && $rr == 0) || ($dir == -1 && $rr == $R - 1 && $lastodd)} {
        rect metal1 [expr {$x - $hw}] [expr {$y - $dir * 0.6}] [expr {$x + $hw}] $edge
      }
      set yj [expr {$edge + $dir * 0.7}]
      set ye [expr {$edge + $dir * 1.2}]
      if {$lay eq "metal2"} {
        lappend used {*}[strap metal2 $x $y $ye]
        set xe $x
      } else {
        # metal3: jog over the nearer dummy column, then down to metal2
        set xe [lindex $sx [expr {$s == 1 ? 0 : $C + 1}]]
        lappend used {*}[strap metal3 $x $y $yj]
        rect metal3 [expr {min($x,$xe) - 0.25}] [expr {$yj - 0.25}] [expr {max($x,$xe) + 0.25}] [expr {$yj + 0.25}]
        via2 $xe $yj
        rect metal2 [expr {$xe - 0.2}] $yj [expr {$xe + 0.2}] $ye
        lappend used [list $::SID metal2 $xe $yj $ye]
      }
      dict set res $o [expr {$dir == 1 ? "start" : "end"}] [list $xe $ye]
    }
  }
  check_straps $name $used
  save $name
  return $res
}

# a vertical strap on metal2 or metal3 from a head (x y1: via1, or via1 and via2) to y2;
# returns its pieces {id layer x y1 y2} for the check
set ::SID 0
proc strap {lay x y1 y2 {both 0}} {
  set id [incr ::SID]
  set ends [expr {$both ? [list $y1 $y2] : [list $y1]}]
  set r {}
  foreach y $ends {
    via1 $x $y
    lappend r [list $id metal2 $x [expr {$y - 0.2}] [expr {$y + 0.2}]]
    if {$lay eq "metal3"} { via2 $x $y; lappend r [list $id metal2 $x [expr {$y - 0.25}] [expr {$y + 0.25}]] }
  }
  if {$lay eq "metal2"} {
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
  } else {
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  }
  lappend r [list $id $lay $x $y1 $y2]
  return $r
}
# no two straps of one layer in a field may meet
proc check_straps {name used} {
  set n [llength $used]
  for {set i 0} {$i < $n} {incr i} { for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
    lassign [lindex $used $i] ia la xa a1 a2; lassign [lindex $used $j] ib lb xb b1 b2
    if {$ia == $ib || $la ne $lb || abs($xa - $xb) >= 0.8} continue
    if {min($a1,$a2) < max($b1,$b2) + 0.45 && min($b1,$b2) < max($a1,$a2) + 0.45} {
      error "field $name: straps meet at x = $xa: [lindex $used $i] / [lindex $used $j]"
    }
  } }
}

# ---- a tapped string of composite units: n columns side by side, each kh res_high_po units
# stacked in series with one res_generic_po unit; odd columns run down (res_high_po on top),
# even ones up (res_high_po below), so that each unit runs res_high_po first, as in the
# schematic. Junction j (0 .. n; 0 is the first unit's free end) joins columns j and j+1 on
# metal1, at the bottom for odd j, on top for even j; every junction leaves as a metal2 stub
# 1.2 um above the top edge (bottom junctions run up over the gap between their columns). A
# dummy column at each end, all its heads on a metal1 rail (VSS). Origin: top left.
# Returns a dict: w h taps {x ...}.
proc cstring {name hcell kh gcell n} {
  global U
  set px $U($hcell,px); set hw [expr {$U($hcell,w)/2.0 - 0.05}]; set w0 [expr {$U($hcell,w)/2.0}]
  set hh $U($hcell,h); set hg $U($gcell,h)
  set pyh [expr {$hh + 0.52}]
  set Hc [expr {$kh * $pyh + $hg}]
  set W [expr {($n + 2) * $px - 0.48}]
  cellname create $name
  load $name
  set sx {}
  for {set c 0} {$c <= $n + 1} {incr c} {
    set x [expr {$c * $px + $w0}]
    lappend sx $x
    # stack from the top: {cell centre-y}
    set st {}
    if {$c % 2 == 1 || $c == 0 || $c == $n + 1} {
      for {set i 0} {$i < $kh} {incr i} { lappend st [list $hcell [expr {-($i * $pyh + $hh / 2.0)}]] }
      lappend st [list $gcell [expr {-($Hc - $hg / 2.0)}]]
    } else {
      lappend st [list $gcell [expr {-$hg / 2.0}]]
      for {set i $kh} {$i >= 1} {incr i -1} { lappend st [list $hcell [expr {-($Hc - $i * $pyh + 0.52 + $hh / 2.0)}]] }
    }
    set prev {}
    foreach e $st {
      lassign $e cell yc
      place $cell $x $yc
      if {$prev ne ""} {
        lassign $prev pc py
        rect metal1 [expr {$x - $hw}] [expr {$py - $U($pc,hlo)}] [expr {$x + $hw}] [expr {$yc + $U($cell,hlo)}]
      }
      set prev $e
    }
    if {$c == 0 || $c == $n + 1} { rect metal1 [expr {$x - $hw}] 2.0 [expr {$x + $hw}] [expr {-$Hc}] }
  }
  set taps {}
  for {set j 0} {$j <= $n} {incr j} {
    # the end taps sit 0.25 um outward on their heads, 1 um from their neighbours
    if {$j == 0} { set x [expr {[lindex $sx 1] - 0.25}]; set top 1 } elseif {$j == $n} {
      set x [expr {[lindex $sx $n] + 0.25}]; set top [expr {$n % 2 == 0}] } else {
      set a [lindex $sx $j]; set b [lindex $sx [expr {$j + 1}]]
      set x [expr {($a + $b) / 2.0}]
      set top [expr {$j % 2 == 0}]
      if {$top} { rect metal1 [expr {$a - $hw}] -1.9 [expr {$b + $hw}] -0.1 } else {
        rect metal1 [expr {$a - $hw}] [expr {-$Hc + 0.1}] [expr {$b + $hw}] [expr {-$Hc + 1.9}] }
    }
    set y [expr {$top ? -1.0 : -$Hc + 1.0}]
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 1.2
    lappend taps $x
  }
  save $name
  return [dict create w $W h $Hc taps $taps]
}

# ---- MOS: one device by the kit's generator with its own guard ring (p tap, or n tap in
# its nwell); gate contact on top only. Pins leave on metal2 stubs: source and drain below
# the cell, the gate above it (its stub then runs down over the gate), the ring's right side
# (the body) into a 1 um lane on the cell's right. Returns the cell's name.
array set M {}
proc mos {kind w l} {
  global M
  set name [string map {. p} "db_m_${kind}_${w}_${l}"]
  if {[info exists M($name,w)]} { return $name }
  cellname create $name
  load $name
  set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 0 viagr 100]]
  sky130::sky130_fd_pr__${kind}_01v8_draw $p
  select top cell
  set b [box values]
  set cw [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
  set ch [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
  save $name
  set M($name,w) $cw
  set M($name,h) $ch
  set M($name,lo) [expr {[lindex $b 1] / 200.0}]
  # where the generator put the gate contact and the source and drain contacts: read back
  # from the saved cell (the device is not centred when only one gate contact is drawn)
  set f [open $name.mag]; set txt [read $f]; close $f
  set sc [expr {[string match "*magscale 1 2*" $txt] ? 200.0 : 100.0}]
  set lay ""
  set sdy {}
  foreach line [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $line -> lay]} continue
    if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
    if {$lay eq "polycont"} { set M($name,gy) [expr {($b + $d) / 2.0 / $sc}] }
    if {$lay eq "ndiffc" || $lay eq "pdiffc"} { lappend sdy [expr {$b / $sc}] [expr {$d / $sc}] }
  }
  set M($name,sdlo) [tcl::mathfunc::min {*}$sdy]
  set M($name,sdhi) [tcl::mathfunc::max {*}$sdy]
  set M($name,sd) [expr {$l / 2.0 + 0.145}]
  set M($name,wd) $w
  return $name
}

# place a MOS cell with its bottom edge centre at x y, draw its pin stubs' first pieces;
# returns {S {x y} G {x y} D {x y} B {x y}}: the via1 of each pin
proc mosplace {name x y} {
  global M
  set w $M($name,w); set h $M($name,h); set sd $M($name,sd); set wd $M($name,wd)
  set yc [expr {$y - $M($name,lo)}]
  place $name $x $yc
  set xv [expr {max($sd, 0.645)}]
  set yb [expr {$y - 0.45}]
  set pins {}
  foreach {p sg} {S -1 D 1} {
    set xs [expr {$x + $sg * $sd}]
    rect metal1 [expr {$xs - 0.115}] [expr {$yc + $M($name,sdlo) + 0.05}] [expr {$xs + 0.115}] [expr {$yb - 0.2}]
    rect metal1 $xs [expr {$yb - 0.2}] [expr {$x + $sg * $xv}] [expr {$yb + 0.2}]
    via1 [expr {$x + $sg * $xv}] $yb
    dict set pins $p [list [expr {$x + $sg * $xv}] $yb]
  }
  set yt [expr {$y + $h + 0.45}]
  rect metal1 [expr {$x - 0.2}] [expr {$yc + $M($name,gy)}] [expr {$x + 0.2}] $yt
  via1 $x $yt
  dict set pins G [list $x $yt]
  set xr [expr {$x + $w / 2.0 - 0.265}]
  set xl [expr {$x + $w / 2.0 + 0.5}]
  set yr [expr {$y + $h - 0.8}]
  rect metal1 $xr [expr {$yr - 0.15}] $xl [expr {$yr + 0.15}]
  via1 $xl $yr
  dict set pins B [list $xl $yr]
  return $pins
}

# p-tap guard ring (VSS) around the box x1 y1 x2 y2 (its inner edge): 0.6 um of p+
# diffusion under li and metal1, with a contact strip along its middle
proc ring {x1 y1 x2 y2} {
  set X1 [expr {$x1-0.6}]; set Y1 [expr {$y1-0.6}]; set X2 [expr {$x2+0.6}]; set Y2 [expr {$y2+0.6}]
  set m 0.215
  foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $Y1 $x1 $Y2  $x2 $Y1 $X2 $Y2] {
    rect psd $a $b $c $d
    rect li $a $b $c $d
    rect metal1 $a $b $c $d
  }
  foreach {a b c d} [list [expr {$X1+$m}] [expr {$Y1+$m}] [expr {$X2-$m}] [expr {$y1-$m}] \
      [expr {$X1+$m}] [expr {$y2+$m}] [expr {$X2-$m}] [expr {$Y2-$m}] \
      [expr {$X1+$m}] [expr {$Y1+$m}] [expr {$x1-$m}] [expr {$Y2-$m}] \
      [expr {$x2+$m}] [expr {$Y1+$m}] [expr {$X2-$m}] [expr {$Y2-$m}]] {
    rect psc $a $b $c $d
    rect viali $a $b $c $d
  }
}

# ---- a piece of Rd or Rt: a field of res_high_po units (one owner, snaking down) beside a
# field of res_generic_po units (its last one glast), joined below on metal2; both ends leave
# at the top. No dummies: the architecture asks them of the arms and the strings.
# Returns a dict: w h a {x y} b {x y} (a: the res_high_po end, b: the res_generic_po end).
proc piece {name hcell hN hC gcell gC gR glast} {
  set hR [expr {($hN + $hC - 1) / $hC}]
  set oh {}; for {set i 0} {$i < $hR} {incr i} { lappend oh A }
  set og {}; for {set i 0} {$i < $gR} {incr i} { lappend og A }
  set fh [field ${name}_h $hcell $hC $oh 0 "" [expr {$hN - ($hR - 1) * $hC}]]
  set fg [field ${name}_g $gcell $gC $og 0 $glast]
  cellname create $name
  load $name
  place ${name}_h 0 0
  set gx [expr {[dict get $fh w] + 1.0}]
  place ${name}_g $gx 0
  lassign [dict get $fh A end] x1 y1
  lassign [dict get $fg A end] x2 y2
  set x2 [expr {$x2 + $gx}]
  set yj [expr {min($y1, $y2)}]
  rect metal2 [expr {$x1 - 0.2}] $y1 [expr {$x1 + 0.2}] $yj
  rect metal2 [expr {$x2 - 0.2}] $y2 [expr {$x2 + 0.2}] $yj
  rect metal2 [expr {$x1 - 0.2}] [expr {$yj - 0.2}] [expr {$x2 + 0.2}] [expr {$yj + 0.2}]
  save $name
  lassign [dict get $fg A start] xb yb
  return [dict create w [expr {$gx + [dict get $fg w]}] h [expr {max([dict get $fh h], [dict get $fg h])}] \
      a [dict get $fh A start] b [list [expr {$xb + $gx}] $yb] \
      nh [dict get $fh A units] ng [dict get $fg A units]]
}

# ---- wiring between blocks. Every block pin (a metal2 point: a field's exit, a string's tap,
# a MOS pin's via) is registered with the channel above (resistors) or below (MOS) it; a
# channel is a band of metal3 tracks, each net's track running from its leftmost to its
# rightmost pin, tracks packed left to right; a net found in more than one channel gets a
# metal2 riser in the riser column, which its tracks reach. Stubs and risers are metal2,
# tracks metal3; all are checked against each other before they are drawn.
array set ::CH {}
set ::CHANNELS {}
proc chan {ch ytop ntr} {
  lappend ::CHANNELS $ch
  set ::CH($ch,top) $ytop
  set ::CH($ch,n) $ntr
  set ::CH($ch,pins) {}
}
proc chan_bottom {ch} { return [expr {$::CH($ch,top) - 0.8 * $::CH($ch,n)}] }
proc reg {ch net x y} { lappend ::CH($ch,pins) [list $net $x $y] }
# a pin whose metal3 track runs straight right at its own height: a channel of one track
set ::ND 0
proc direct {net x y} {
  set ch d[incr ::ND]
  chan $ch [expr {$y + 0.4}] 1
  reg $ch $net $x $y
}

proc wire_all {xr} {
  # nets and their channels
  array set in {}
  foreach ch $::CHANNELS { foreach p $::CH($ch,pins) {
    set n [lindex $p 0]
    if {![info exists in($n)] || [lsearch $in($n) $ch] < 0} { lappend in($n) $ch }
  } }
  # risers, in the order of the nets' names
  array set rx {}
  set k 0
  foreach n [lsort -dictionary [array names in]] {
    if {[llength $in($n)] > 1} { set rx($n) [expr {$xr + 0.8 * $k}]; incr k }
  }
  set ::RISERS $k
  set segs {}
  array set ty {}
  foreach ch $::CHANNELS {
    array unset lo; array unset hi
    foreach p $::CH($ch,pins) {
      lassign $p n x y
      if {![info exists lo($n)] || $x < $lo($n)} { set lo($n) $x }
      if {![info exists hi($n)] || $x > $hi($n)} { set hi($n) $x }
    }
    foreach n [array names lo] {
      if {[info exists rx($n)]} { set lo($n) [expr {min($lo($n), $rx($n))}]; set hi($n) [expr {max($hi($n), $rx($n))}] }
    }
    # pack: each net takes the lowest track whose last net ends 1 um before it starts
    set order [lsort -real -index 1 [lmap n [array names lo] { list $n $lo($n) }]]
    set ends {}
    foreach e $order {
      set n [lindex $e 0]
      set t 0
      while {$t < [llength $ends] && [lindex $ends $t] > $lo($n) - 1.0} { incr t }
      if {$t == [llength $ends]} { lappend ends $hi($n) } else { lset ends $t $hi($n) }
      if {$t >= $::CH($ch,n)} { error "channel $ch needs more than $::CH($ch,n) tracks" }
      set ty($ch,$n) [expr {$::CH($ch,top) - 0.4 - 0.8 * $t}]
      set y $ty($ch,$n)
      rect metal3 [expr {$lo($n) - 0.25}] [expr {$y - 0.18}] [expr {$hi($n) + 0.25}] [expr {$y + 0.18}]
      lappend segs [list $n metal3 [expr {$lo($n) - 0.25}] $y [expr {$hi($n) + 0.25}] $y]
    }
    set ::CH($ch,used) [llength $ends]
    foreach p $::CH($ch,pins) {
      lassign $p n x y
      set yt $ty($ch,$n)
      rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yt
      via2 $x $yt
      lappend segs [list $n metal2 $x [expr {min($y,$yt) - 0.25}] $x [expr {max($y,$yt) + 0.25}]]
    }
  }
  foreach n [array names rx] {
    set ys [lmap ch $in($n) { set ty($ch,$n) }]
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    set x $rx($n)
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $ys { via2 $x $y }
    lappend segs [list $n metal2 $x [expr {$y1 - 0.25}] $x [expr {$y2 + 0.25}]]
  }
  check_wires $segs
  set ::TY [array get ty]
  set ::RX [array get rx]
  set ::IN [array get in]
}
# wires of different nets on one layer: metal2 stubs and risers (vertical; their ends include
# their via pads) keep 0.6 um between centre lines where their ends come within 0.14 um;
# metal3 tracks (horizontal) keep 0.75 um where their ends come within 0.3 um. Sorted by x,
# so that only neighbours are compared.
proc check_wires {segs} {
  set segs [lsort -real -index 2 $segs]
  set n [llength $segs]
  set bad 0
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $segs $i] na la ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
      lassign [lindex $segs $j] nb lb bx1 by1 bx2 by2
      if {$bx1 > $ax2 + 1.0} break
      if {$na eq $nb || $la ne $lb} continue
      if {$la eq "metal2"} {
        set hit [expr {abs($ax1 - $bx1) < 0.6 && min($ay1,$ay2) < max($by1,$by2) + 0.14 && min($by1,$by2) < max($ay1,$ay2) + 0.14}]
      } else {
        set hit [expr {abs($ay1 - $by1) < 0.75 && $ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3}]
      }
      if {$hit} { puts "wires meet: [lindex $segs $i] / [lindex $segs $j]"; incr bad }
    }
  }
  if {$bad} { error "$bad wire conflicts" }
}

# ---- a row of MOS from x0, bottom edge at y0, pins registered with the channel below;
# devs: {cell S G D B} each. Neighbouring pfets share one nwell across their lane.
proc mosrow {ch x0 y0 devs} {
  global M
  set x $x0
  set prev ""
  foreach d $devs {
    lassign $d cell S G D B
    set w $M($cell,w)
    if {[string match "*pfet*" $cell] && [string match "*pfet*" $prev]} {
      rect nwell [expr {$x - 1.0}] $y0 $x [expr {$y0 + min($M($cell,h), $M($prev,h))}]
    }
    set p [mosplace $cell [expr {$x + $w / 2.0}] $y0]
    foreach k {S G D B} n [list $S $G $D $B] { lassign [dict get $p $k] px py; reg $ch $n $px $py }
    set x [expr {$x + $w + 1.0}]
    set prev $cell
  }
  return $x
}

# ---- binary selection tree of 2:1 muxes (A's db_bridge_nmux2 / pmux2 and their trees), listed
# in order (left subtree, node, right subtree) so that every inner net stays short.
# nmux2: XN0 A0 SB Y, XN1 A1 S Y; pmux2: XP0 A0 S Y, XP1 A1 SB Y. bits: {S0 S0B S1 S1B ...}
proc tree {cell pmos ins bits out body tag} {
  set n [llength $ins]
  set L [expr {[llength $bits] / 2}]
  set S [lindex $bits [expr {2 * ($L - 1)}]]; set SB [lindex $bits [expr {2 * $L - 1}]]
  if {$pmos} { set g0 $S; set g1 $SB } else { set g0 $SB; set g1 $S }
  if {$n == 2} {
    return [list [list $cell [lindex $ins 0] $g0 $out $body] [list $cell [lindex $ins 1] $g1 $out $body]]
  }
  set h [expr {$n / 2}]
  set lb [lrange $bits 0 end-2]
  set yl ${tag}l; set yh ${tag}h
  set r [tree $cell $pmos [lrange $ins 0 [expr {$h - 1}]] $lb $yl $body $yl]
  lappend r [list $cell $yl $g0 $out $body] [list $cell $yh $g1 $out $body]
  return [concat $r [tree $cell $pmos [lrange $ins $h end] $lb $yh $body $yh]]
}

# ================================================================ the structure (values)
# Each count, length and size below is the schematic's (spice/db_bridge.sp), with the instance
# it draws; a change of value there is a one-line change here.
set RN_C        15     ;# XRNA, XRNB (db_bridge_rn): 120 segments an arm = RN_ROWS rows of RN_C
set RN_ROWS     8
set HP_W        1      ;# every res_high_po segment (db_bridge_h8 XR1..XR8 and the like): W, L
set HP_L        2
set RP_LU       98.65  ;# XRPA, XRPB (db_bridge_rp lu): 24 units of L lu a side in the schematic,
set RP_C        19     ;#   drawn as 2 rows of RP_C units (equal but the last, so that the total
                        #   is 24 lu to 0.01 um: series units merge in LVS), 4 rows A B B A
set P_HN        120    ;# piece (db_bridge_piece): X1 (db_bridge_h120), P_HN segments in rows
set P_HC        3      ;#   of P_HC ...
set P_G         2424   ;#   ... and XG res_generic_po W 1 L P_G, drawn as P_GN units
set P_GN        9
set CU_KH       7      ;# coarse unit (db_bridge_cu): XR1.. segments, and XG res_generic_po L CU_GL
set CU_GL       141.4
set CU_N        64     ;# coarse string XSC0..XSC7: CU_N units, C0 = VSS .. C64 = VDD_BR
set FU_KH       1      ;# fine unit (db_bridge_fu): XR1.. segments, and XG res_generic_po L FU_GL
set FU_GL       20.2
set FU_N        63     ;# fine string XSF0..XSF7G: FU_N units, F0 = VSS .. F63
set PH_HN       60     ;# half piece (db_bridge_ph): X1..X7 and XR1.. segments, PH_HN in rows
set PH_HC       3      ;#   of PH_HC ...
set PH_G        1212   ;#   ... and XG res_generic_po W 1 L PH_G, drawn as PH_GN units
set PH_GN       9
set RD_N        10     ;# XRDA0.., XRDB0..: pieces of each Rd
set RTC_N       20     ;# XRTC, XRTC2 (db_bridge_rtc): half pieces of each Rt_c
set RTF_N       13     ;# XRTF, XRTFC (db_bridge_rtf): half pieces of Rt_f and of Rt_fc
set TG_WN       24     ;# RDAC transmission gates XSAP, XSAN, XSBP, XSBN (db_bridge_tg wnm wpm lsw)
set TG_WP       48
set TG_L        0.15
set GDN_WN      0.42   ;# the switches' NMOS gate-line drivers XDN1, XDN0 (db_bridge_gdrv: weak nfet ...
set GDN_LN      16
set GDN_WP      4      ;#   ... strong pfet)
set GDN_LP      0.15
set GDP_WN      2      ;# the PMOS gate-line drivers XDP1, XDP0 (strong nfet ...
set GDP_LN      0.15
set GDP_WP      0.42   ;#   ... weak pfet)
set GDP_LP      16
set GC_W        20     ;# the NMOS gate lines' capacitors XCN1, XCN0 (nfet W L)
set GC_L        10
set GCP_W       5      ;# the PMOS gate lines' capacitors XCP1, XCP0 (pfet W L)
set GCP_L       5
set INV_WN      1      ;# trim-bit inverters XI0..XI11 (db_bridge_inv XN, XP)
set INV_WP      2
set INV_L       0.15
set TC_WN       4      ;# coarse lower trees XTCL, XTCL2 (db_bridge_nmux32 wnm lnm)
set TC_LN       0.15
set TC_WP       8      ;# coarse upper trees XTCH, XTCH2 (db_bridge_pmux32 wpm lpm)
set TC_LP       0.15
set HS_WN       8      ;# the coarse half selections, T-switches: XMCL1, XMCL2, XMDL1, XMDL2 (nfet W L) ...
set HS_LN       0.15
set HS_WP       24     ;#   ... XMCH1, XMCH2 (pfet W L) ...
set HS_LP       0.15
set HSS_WP      1      ;#   ... and their shunts XMCLS (pfet W L) ...
set HSS_LP      2
set HSS_WN      1      ;#   ... and XMCHS (nfet W L)
set HSS_LN      2
set TF_WN       4      ;# fine tree XTF (db_bridge_nmux64 wnm lnm)
set TF_LN       0.15
# drawing choices (not in the schematic)
set GAP         2.0    ;# between blocks of a tier
set MOS_ROW     48     ;# MOS a row of the switch column
set CH_RES      {10 10 10 10} ;# tracks of each resistor tier's channel
set CH_MOS      50     ;# tracks of each MOS row's channel

# ================================================================ drawing
proc main {} {
  foreach v [info globals] { global $v }
  set hp [unit hp $HP_W $HP_L]
  # equal units on a 0.01 um grid, the last one taking the remainder
  set rpl [expr {round(24.0 * $RP_LU / (2 * $RP_C) * 100) / 100.0}]
  set rpu [unit gp 1 $rpl]
  set rpx [unit gp 1 [expr {round((24.0 * $RP_LU - (2 * $RP_C - 1) * $rpl) * 100) / 100.0}]]
  set pgl [expr {round(double($P_G) / $P_GN * 100) / 100.0}]
  set pgu [unit gp 1 $pgl]
  set pgx [unit gp 1 [expr {round(($P_G - ($P_GN - 1) * $pgl) * 100) / 100.0}]]
  set phl [expr {round(double($PH_G) / $PH_GN * 100) / 100.0}]
  set phu [unit gp 1 $phl]
  set phx [unit gp 1 [expr {round(($PH_G - ($PH_GN - 1) * $phl) * 100) / 100.0}]]
  set cgu [unit gp 1 $CU_GL]
  set fgu [unit gp 1 $FU_GL]
  # ---- blocks
  set abba {}
  for {set i 0} {$i < $RN_ROWS / 2} {incr i} { lappend abba A B B A }
  set frn [field db_rn $hp $RN_C $abba]
  set frp [field db_rp $rpu $RP_C {A B B A} 1 $rpx]
  set fcs [cstring db_cstr $hp $CU_KH $cgu $CU_N]
  set ffs [cstring db_fstr $hp $FU_KH $fgu $FU_N]
  set fpc(P) [piece db_piece $hp $P_HN $P_HC $pgu $P_GN 1 $pgx]
  set fpc(PH) [piece db_phalf $hp $PH_HN $PH_HC $phu $PH_GN 1 $phx]
  set pcell(P) db_piece; set pcell(PH) db_phalf
  set mtg_n [mos nfet $TG_WN $TG_L]; set mtg_p [mos pfet $TG_WP $TG_L]
  set minv_n [mos nfet $INV_WN $INV_L]; set minv_p [mos pfet $INV_WP $INV_L]
  set mgdn_n [mos nfet $GDN_WN $GDN_LN]; set mgdn_p [mos pfet $GDN_WP $GDN_LP]
  set mgdp_n [mos nfet $GDP_WN $GDP_LN]; set mgdp_p [mos pfet $GDP_WP $GDP_LP]
  set mgc [mos nfet $GC_W $GC_L]; set mgcp [mos pfet $GCP_W $GCP_L]
  set mtc_n [mos nfet $TC_WN $TC_LN]; set mtc_p [mos pfet $TC_WP $TC_LP]
  set mtf_n [mos nfet $TF_WN $TF_LN]
  set mhs_n [mos nfet $HS_WN $HS_LN]; set mhs_p [mos pfet $HS_WP $HS_LP]
  set mhss_n [mos nfet $HSS_WN $HSS_LN]; set mhss_p [mos pfet $HSS_WP $HSS_LP]

  cellname create db_bridge
  load db_bridge
  # ---- the chains of pieces, each piece as its {a b} nets (a: the res_high_po side, the
  # schematic's A), in the schematic's order
  set rda {VDD_BR}; for {set i 1} {$i < $RD_N} {incr i} { lappend rda da$i }; lappend rda DA
  set rdb {DB};     for {set i 1} {$i < $RD_N} {incr i} { lappend rdb db$i }; lappend rdb VSS
  set rtc {VTC};    for {set i 1} {$i < $RTC_N} {incr i} { lappend rtc rtc$i }; lappend rtc VGP
  set rtd {VTC2};   for {set i 1} {$i < $RTC_N} {incr i} { lappend rtd rtd$i }; lappend rtd VGN
  set rtf {VTF};    for {set i 1} {$i < $RTF_N} {incr i} { lappend rtf rtf$i }; lappend rtf VGP
  set rtfc {VDD_BR}; for {set i 1} {$i < $RTF_N} {incr i} { lappend rtfc rtfc$i }; lappend rtfc VGP
  # Rd's pieces interleaved A B B A
  set rd {}
  for {set i 0} {$i < $RD_N} {incr i 2} {
    lappend rd [list P [lindex $rda $i] [lindex $rda [expr {$i+1}]]] [list P [lindex $rdb $i] [lindex $rdb [expr {$i+1}]]]
    lappend rd [list P [lindex $rdb [expr {$i+1}]] [lindex $rdb [expr {$i+2}]]] [list P [lindex $rda [expr {$i+1}]] [lindex $rda [expr {$i+2}]]]
  }
  # the two Rt_c's half pieces interleaved A B B A, then Rt_f's and Rt_fc's interleaved
  set rt {}
  for {set i 0} {$i < $RTC_N} {incr i 2} {
    lappend rt [list PH [lindex $rtc $i] [lindex $rtc [expr {$i+1}]]] [list PH [lindex $rtd $i] [lindex $rtd [expr {$i+1}]]]
    lappend rt [list PH [lindex $rtd [expr {$i+1}]] [lindex $rtd [expr {$i+2}]]] [list PH [lindex $rtc [expr {$i+1}]] [lindex $rtc [expr {$i+2}]]]
  }
  for {set i 0} {$i < $RTF_N} {incr i} {
    lappend rt [list PH [lindex $rtf $i] [lindex $rtf [expr {$i+1}]]] [list PH [lindex $rtfc $i] [lindex $rtfc [expr {$i+1}]]]
  }
  # tiers of about equal width: 4 pieces of Rd beside the arms and strings, then 16; the half
  # pieces in two tiers of half the height
  set nh [expr {([llength $rt] + 1) / 2}]
  set tiers [list [list t1 [lrange $rd 0 3]] [list t2 [lrange $rd 4 end]] \
      [list t3 [lrange $rt 0 [expr {$nh - 1}]]] [list t4 [lrange $rt $nh end]]]
  set ctaps {VSS}; for {set j 1} {$j < $CU_N} {incr j} { lappend ctaps C$j }; lappend ctaps VDD_BR
  set ftaps {VSS}; for {set j 1} {$j <= $FU_N} {incr j} { lappend ftaps F$j }

  set y 0.0
  set xmax 0
  set ti 0
  foreach tr $tiers {
    lassign $tr ch plist
    set ntr [lindex $CH_RES $ti]
    chan $ch $y $ntr
    lappend ::RES_BANDS [list $y [chan_bottom $ch]]
    set ytop [expr {[chan_bottom $ch] - 4.0}]   ;# the blocks' top edge
    set x 2.6
    set hmax 0
    set bottoms {}
    if {$ch eq "t1"} {
      # the arms: Rn (A = RnA: VGP .. VSS, B = RnB: VGN .. VDD_BR), then Rp (A = RpA: VGP ..
      # VDD_BR, B = RpB: VGN .. VSS); the arms' VDD_BR ends go to the channel below
      foreach {cell f a1 a2 b1 b2} [list db_rn $frn VGP VSS VGN VDD_BR db_rp $frp VGP VDD_BR VGN VSS] {
        place $cell $x $ytop
        foreach o {A B} n1 [list $a1 $b1] n2 [list $a2 $b2] {
          lassign [dict get $f $o start] px py; reg $ch $n1 [expr {$x + $px}] [expr {$ytop + $py}]
          lassign [dict get $f $o end] px py
          lappend bottoms [list $n2 [expr {$x + $px}] [expr {$ytop + $py}]]
        }
        set hmax [expr {max($hmax, [dict get $f h])}]
        set x [expr {$x + [dict get $f w] + $GAP}]
      }
    }
    foreach pn $plist {
      lassign $pn t na nb
      set f $fpc($t)
      place $pcell($t) $x $ytop
      foreach k {a b} n [list $na $nb] { lassign [dict get $f $k] px py; reg $ch $n [expr {$x + $px}] [expr {$ytop + $py}] }
      set hmax [expr {max($hmax, [dict get $f h])}]
      set x [expr {$x + [dict get $f w] + $GAP}]
    }
    set xr [expr {$x - $GAP + 2.0}]
    if {$ch eq "t1"} {
      # the strings, turned a quarter clockwise at the tier's right end, one over the other:
      # their taps leave to the right, each on its own metal3 track straight to its riser
      set x0 [expr {$x + max([dict get $fcs h], [dict get $ffs h])}]
      set ys $ytop
      foreach {cell f taps} [list db_cstr $fcs $ctaps db_fstr $ffs $ftaps] {
        box values [u $x0] [u $ys] [u $x0] [u $ys]
        getcell $cell 90 child 0 0
        foreach px [dict get $f taps] n $taps { direct $n [expr {$x0 + 1.2}] [expr {$ys - $px}] }
        set ys [expr {$ys - [dict get $f w] - $GAP}]
      }
      lappend ::RES_BANDS [list [expr {$ytop + 1.0}] [expr {$ys - 1.0}]]
      set hmax [expr {max($hmax, $ytop - $ys)}]
      set xr [expr {$x0 + 2.0}]
      set x [expr {$xr + $GAP - 2.0}]
    }
    # guard ring: inner edge 2 um above the blocks (the dummy rails reach it) and below them
    set ybot [expr {$ytop - $hmax - 2.0}]
    ring 0.6 $ybot $xr [expr {$ytop + 2.0}]
    via1 1.5 [expr {$ytop + 2.3}]; reg $ch VSS 1.5 [expr {$ytop + 2.3}]
    set xmax [expr {max($xmax, $xr + 0.6)}]
    # bottom exits: VSS onto the ring, others down to the next tier's channel
    set y [expr {$ybot - 0.6 - 3.0}]
    incr ti
    set nch [expr {$ti < [llength $tiers] ? "t[expr {$ti + 1}]" : ""}]
    foreach b $bottoms {
      lassign $b n px py
      if {$n eq "VSS"} {
        rect metal2 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$ybot - 0.3}]
        via1 $px [expr {$ybot - 0.3}]
      } else {
        lappend ::LATE [list $nch $n $px $py]
      }
    }
  }
  foreach l $::LATE { reg {*}$l }
  # ---- the switch column: MOS rows right of the riser column, each over its channel
  set xr [expr {$xmax + 4.0}]
  set devs {}
  foreach {g gb} {GN0 GP0 GN1 GP1} a {DA DA} b {VGP VGN} {
    lappend devs [list $mtg_n $a $g $b VSS] [list $mtg_p $a $gb $b VDD_BR]
  }
  foreach {g gb} {GN1 GP1 GN0 GP0} a {DB DB} b {VGP VGN} {
    lappend devs [list $mtg_n $a $g $b VSS] [list $mtg_p $a $gb $b VDD_BR]
  }
  # their gate lines' drivers (inverters: output, input) and the lines' capacitors
  foreach {y a} {GN1 BSB GN0 BS} {
    lappend devs [list $mgdn_n $y $a VSS VSS] [list $mgdn_p $y $a VDD_BR VDD_BR]
  }
  foreach {y a} {GP1 BS GP0 BSB} {
    lappend devs [list $mgdp_n $y $a VSS VSS] [list $mgdp_p $y $a VDD_BR VDD_BR]
  }
  lappend devs [list $mgc VSS GN1 VSS VSS] [list $mgc VSS GN0 VSS VSS]
  lappend devs [list $mgcp VDD_BR GP1 VDD_BR VDD_BR] [list $mgcp VDD_BR GP0 VDD_BR VDD_BR]
  for {set i 0} {$i < 12} {incr i} {
    lappend devs [list $minv_n T${i}B T$i VSS VSS] [list $minv_p T${i}B T$i VDD_BR VDD_BR]
  }
  set cb {}; foreach i {6 7 8 9 10} { lappend cb T$i T${i}B }
  set fb {}; foreach i {0 1 2 3 4 5} { lappend fb T$i T${i}B }
  set devs [concat $devs [tree $mtc_n 0 [lrange $ctaps 1 32] $cb VCL VSS cl]]
  # the half selection: VCL - XMCL1 - ML - XMCL2 - VTC with XMCLS from ML to VDD_BR, and
  # VCH - XMCH1 - MH - XMCH2 - VTC with XMCHS from MH to VSS
  lappend devs [list $mhs_n VCL T11B ML VSS] [list $mhs_n ML T11B VTC VSS] [list $mhss_p ML T11B VDD_BR VDD_BR]
  lappend devs [list $mhss_n MH T11B VSS VSS] [list $mhs_p MH T11B VTC VDD_BR] [list $mhs_p VCH T11B MH VDD_BR]
  set devs [concat $devs [tree $mtc_p 1 [lrange $ctaps 33 64] $cb VCH VDD_BR ch]]
  # the mirror selection into VGN: taps C0..C63, each bit's lines swapped; its half selection on T11
  set cb2 {}; foreach i {6 7 8 9 10} { lappend cb2 T${i}B T$i }
  set devs [concat $devs [tree $mtc_n 0 [lrange $ctaps 0 31] $cb2 VCL2 VSS dl]]
  lappend devs [list $mhs_n VCL2 T11 ML2 VSS] [list $mhs_n ML2 T11 VTC2 VSS] [list $mhss_p ML2 T11 VDD_BR VDD_BR]
  lappend devs [list $mhss_n MH2 T11 VSS VSS] [list $mhs_p MH2 T11 VTC2 VDD_BR] [list $mhs_p VCH2 T11 MH2 VDD_BR]
  set devs [concat $devs [tree $mtc_p 1 [lrange $ctaps 32 63] $cb2 VCH2 VDD_BR dh]]
  set devs [concat $devs [tree $mtf_n 0 $ftaps $fb VTF VSS fl]]
  set ::NMOS [llength $devs]
  # count the risers first (nets met in more than one channel), to place the column
  array set chs {}
  foreach ch $::CHANNELS { foreach p $::CH($ch,pins) { set chs([lindex $p 0],$ch) 1 } }
  for {set i 0} {$i < [llength $devs]} {incr i $MOS_ROW} {
    foreach d [lrange $devs $i [expr {$i + $MOS_ROW - 1}]] { foreach n [lrange $d 1 4] { set chs($n,m$i) 1 } }
  }
  array set cnt {}
  foreach k [array names chs] { incr cnt([lindex [split $k ,] 0]) }
  set nr 0
  foreach n [array names cnt] { if {$cnt($n) > 1} { incr nr } }
  set xm [expr {$xr + 0.8 * $nr + 4.0}]
  set y 0.0
  set k 0
  for {set i 0} {$i < [llength $devs]} {incr i $MOS_ROW} {
    set row [lrange $devs $i [expr {$i + $MOS_ROW - 1}]]
    set hrow 0
    foreach d $row { set hrow [expr {max($hrow, $M([lindex $d 0],h))}] }
    # keep each MOS row and its channel clear of the resistor tiers' channels (the tracks
    # of both reach into the riser column)
    while 1 {
      set y0 [expr {$y - $hrow - 1.5}]
      set yb [expr {$y0 - 1.2 - 0.8 * $CH_MOS - 2.0}]
      set clash 0
      foreach band $::RES_BANDS {
        lassign $band bt bb
        if {$y > $bb - 2.0 && $yb < $bt + 2.0} { set y [expr {$bb - 2.0}]; set clash 1 }
      }
      if {!$clash} break
    }
    set ch m$k
    chan $ch [expr {$y0 - 1.2}] $CH_MOS
    mosrow $ch $xm $y0 $row
    set y [expr {[chan_bottom $ch] - 2.0}]
    incr k
  }
  wire_all $xr
  if {$::RISERS != $nr} { error "$::RISERS risers drawn, $nr counted" }
  # ---- ports, labelled on metal in this cell: on the net's riser, else on its first track
  array set rx $::RX; array set ty $::TY; array set in $::IN
  foreach n {VDD_BR VSS BS BSB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 VGP VGN} {
    set ch [lindex $in($n) 0]
    if {[info exists rx($n)]} { pin $n metal2 $rx($n) $ty($ch,$n) } else {
      set xs [lmap p $::CH($ch,pins) { if {[lindex $p 0] eq $n} { lindex $p 1 } else continue }]
      pin $n metal3 [tcl::mathfunc::min {*}$xs] $ty($ch,$n)
    }
  }
}
# ---- run (a test may source the procedures alone with ::LIBONLY set)
if {![info exists ::LIBONLY]} {
set ::LATE {}
set ::RES_BANDS {}
if {[catch {main} err]} { puts stderr "db_bridge: $err\n$::errorInfo"; exit 1 }
select top cell
set b [box values]
set W [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set H [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
foreach ch $::CHANNELS { puts "channel $ch: $::CH($ch,used) of $::CH($ch,n) tracks" }
puts "risers: $::RISERS; MOS: $::NMOS"
puts [format "db_bridge: %.1f x %.1f um, area %.0f um2 (%.4f mm2)" $W $H [expr {$W * $H}] [expr {$W * $H * 1e-6}]]
save db_bridge
gds write db_bridge.gds
quit -noprompt
}
