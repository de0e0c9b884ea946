# stack: the drawn current-reuse core of ebepll (design/stack.spice), one Magic Tcl script.
# `make layout` runs it in build/layout with the kit's Magic set-up:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/stack.tcl
# and it writes build/layout/stack.gds (cell `stack`). Every device is a cell of the kit's device
# generators (the sky130:: procedures, through magic::gencell_makecell); this script draws only the
# placement, the straps and the wires between them.
#
# Floor plan (um, origin at the lower left; the coil, a model outside the cell, is to the east):
#
#        +-- tail -----------+  +-- core ----+ ||  tank bus: two metal5 lanes, tank_p west,
#   west |  1:240 mirror,    |vt|  pair ABBA,| ||  tank_n east (pins on the lanes)
#   vss, |  boost, filter    |->|  varactors | ||
#   vdda +-------------------+  +------------+ ||
#   rails  (vss rail on metal5, vdda on metal4 between the rows)                  |
#        +-- ilfd -----------------+ gap  +-- bank --------+ ||
#        |  ring latches, loads,   | t1g  |  4-bit bank,   | ||
#        |  bank copy, ctap MIM    | t2g  |  inverters,    | ||
#        |                         | bb   |  injection MIMs| ||
#        +-------------------------+ ctap +----------------+ ||
#                                    ctap on metal5 under the bank to its pin at the east edge
#   south: vss rail (metal5), band bits b0-b3 on metal3 rails, pins of b0-b3 and div_* (metal4)
#
# Sections: each procedure draws inside its own box and returns its size and port rectangles; the
# top level places them and wires the ports. Layers: sections use li to metal4 (the MIMs' plates are
# metal3/metal4); the top level adds metal5 (tank lanes, vss, ctap) and metal3/metal4 in the channels.
# ======== drawing helpers ========
# drawing helpers (um)
proc R {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}
# place a kit device generator's cell with its origin at (x, y); returns the instance name
proc place {inst gen x y args} {
  set c [magic::gencell_makecell sky130::$gen {*}$args]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  identify $inst
  return $inst
}
# via1 at (x, y): cut box 0.26 square, m1 longer in y, m2 longer in x
proc v1 {x y} {
  R m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  R m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
  R m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
  R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# ---- a MOS device from the kit's generator, with its fingers strapped ----
# fet INST GEN X Y W L NF : one row of NF fingers of width W; strips alternate a (even) / b (odd).
# Draws: m2 bars over the a strips joined by an m2 spine at the right, over the b strips joined at
# the left; gate contacts joined by m1 bars (top and bottom) and an m1 spine at the right.
# Returns a dict: xa (a spine centre x), xb, ya0 ya1 (a spine y span), yb0 yb1, xg yg (gate via1 point),
# ring edges (x0 x1 y0 y1, outer edge of the body ring), and body (left ring side is on m1).
proc fpitch {l} { if {$l < 0.2} {return 0.48} else {return [expr {$l + 0.29}]} }
proc fet {inst gen x y w l nf {body 1}} {
  if {$body} {set vg 100} else {set vg 0}
  place $inst $gen $x $y w $w l $l nf $nf viagl $vg
  set p [fpitch $l]
  set x0 [expr {$x - $nf*$p/2.0}]
  set rx [expr {$nf*$p/2.0 + 0.655}]
  if {[string match *pfet* $gen]} {set ry [expr {$w/2.0 + 0.915}]} else {set ry [expr {$w/2.0 + 0.87}]}
  # gate bars (top and bottom), out to the spine at the right
  set xs [expr {$x + $rx + 0.35}]
  set gy0 [expr {$y + $w/2.0 + 0.21}]
  set gy1 [expr {$y + $w/2.0 + 0.39}]
  R m1 [expr {$x0 + 0.3}] $gy0 [expr {$xs + 0.3}] $gy1
  R m1 [expr {$x0 + 0.3}] [expr {$y - $w/2.0 - 0.39}] [expr {$xs + 0.3}] [expr {$y - $w/2.0 - 0.21}]
  R m1 $xs [expr {$y - $w/2.0 - 0.39}] [expr {$xs + 0.3}] $gy1
  # strap bars
  if {$w >= 2.0} {
    set n [expr {max(1, int(($w/2.0 - 0.2) / 0.9))}]
    set ya {}; set yb {}
    for {set k 0} {$k < $n} {incr k} {
      lappend ya [expr {$y + $w/2.0 - 0.35 - $k*0.9}]
      lappend yb [expr {$y - $w/2.0 + 0.35 + $k*0.9}]
    }
  } else {
    set ya [list [expr {$y + 0.25*$w}]]; set yb [list [expr {$y - 0.25*$w}]]
  }
  set xsa [expr {$x + $rx + 0.9}]
  set xsb [expr {$x - $rx - 0.9}]
  for {set i 0} {$i <= $nf} {incr i} {
    set xi [expr {$x0 + $i*$p}]
    if {$i % 2 == 0} {set ys $ya} else {set ys $yb}
    foreach yy $ys { v1 $xi $yy }
  }
  foreach yy $ya { R m2 [expr {$x0 - 0.18}] [expr {$yy - 0.15}] [expr {$xsa + 0.3}] [expr {$yy + 0.15}] }
  foreach yy $yb { R m2 [expr {$xsb - 0.3}] [expr {$yy - 0.15}] [expr {$x0 + $nf*$p + 0.18}] [expr {$yy + 0.15}] }
  set ya0 [expr {[tcl::mathfunc::min {*}$ya] - 0.15}]; set ya1 [expr {[tcl::mathfunc::max {*}$ya] + 0.15}]
  set yb0 [expr {[tcl::mathfunc::min {*}$yb] - 0.15}]; set yb1 [expr {[tcl::mathfunc::max {*}$yb] + 0.15}]
  R m2 [expr {$xsa - 0.3}] $ya0 [expr {$xsa + 0.3}] $ya1
  R m2 [expr {$xsb - 0.3}] $yb0 [expr {$xsb + 0.3}] $yb1
  # body: the ring's left side, on m1 in this cell too (a port label needs a shape here)
  if {$body} { R m1 [expr {$x - $rx}] [expr {$y - $w/2.0}] [expr {$x - $rx + 0.17}] [expr {$y + $w/2.0}] }
  return [dict create xk [expr {$x - $rx + 0.085}] yk [expr {$y + $w/2.0 - 0.35}] xa $xsa ya0 $ya0 ya1 $ya1 xb $xsb yb0 $yb0 yb1 $yb1 \
     xg [expr {$xs + 0.15}] yg [expr {($gy0 + $gy1)/2.0}] \
     x0 [expr {$x - $rx}] x1 [expr {$x + $rx}] y0 [expr {$y - $ry}] y1 [expr {$y + $ry}]]
}
# straight wire of width w between two points (one coordinate shared)
proc W {layer w x1 y1 x2 y2} {
  set h [expr {$w/2.0}]
  R $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
# a port label on metal in the top cell
proc pin {name layer x y} {
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  label $name c $layer
  port make
}

# ======== section tail ========
# sec_tail: the stack's tail current source (design/stack.spice, section "tail current").
#   west column : filter resistor XRF1-10 (one 20-segment res_high_po_0p35 field), the start-up
#                 switches XSF, XSDB, the stup inverter XIPS/XINS, the delay XRSD; MIMs XCF and XCSD
#                 over them on metal3/metal4
#   east        : the 1:240 mirror, five rows of 24/1 um lvt fingers; the diode XPD and the boost
#                 copies XPDB in the middle row, inside the array
# Floorplan (102.7 x 134 um):
#   - the quiet nodes (tg, i_vco, stup, stupb, stupbd) live in the west column, next to the i_vco and
#     stup ports (west); vt leaves at the other corner (east and south stubs at the south-east), so
#     tg and i_vco never run beside vt outside the array itself
#   - the filter resistor is a field exactly as tall as the array (20 x 125 um segments), and both
#     MIMs sit over it and the switch strip on metal3/metal4: they cost no area of their own
#   - between the strip and the array: the i_vco runner and the tg spine on metal3 (vertical);
#     everything that crosses them runs east-west on metal2 underneath
#   - the array: metal2 bars on the strips, metal3 straps (vdda/vt alternating), vt combed into a
#     metal3 bus along the south edge, vdda from one metal4 plate over the array
# All coordinates um, relative to the box's lower-left corner (ox, oy).

# ---- helpers (prefix tail_; R place v1 v2 W pin fet are the drawing helpers above) ----
proc tail_R {layer x1 y1 x2 y2} {
  R $layer [expr {$::tox+$x1}] [expr {$::toy+$y1}] [expr {$::tox+$x2}] [expr {$::toy+$y2}]
}
proc tail_W {layer w x1 y1 x2 y2} {
  W $layer $w [expr {$::tox+$x1}] [expr {$::toy+$y1}] [expr {$::tox+$x2}] [expr {$::toy+$y2}]
}
proc tail_v1 {x y} { v1 [expr {$::tox+$x}] [expr {$::toy+$y}] }
proc tail_v2 {x y} { v2 [expr {$::tox+$x}] [expr {$::toy+$y}] }
# via1 whose metals run along x (for horizontal bars only 0.26 tall)
proc tail_v1h {x y} {
  tail_R m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
  tail_R m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
  tail_R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc tail_v3 {x y} {
  tail_R m3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
  tail_R m4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
  tail_R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc tail_place {inst gen x y args} {
  place $inst $gen [expr {$::tox+$x}] [expr {$::toy+$y}] {*}$args
}
# the fet helper at a relative point; returns its dict in relative coordinates
proc tail_fet {inst gen x y w l nf} {
  set d [fet $inst $gen [expr {$::tox+$x}] [expr {$::toy+$y}] $w $l $nf]
  foreach k {xk xa xb xg x0 x1} { dict set d $k [expr {[dict get $d $k]-$::tox}] }
  foreach k {yk ya0 ya1 yb0 yb1 yg y0 y1} { dict set d $k [expr {[dict get $d $k]-$::toy}] }
  return $d
}

# One row of the array: a pfet_01v8_lvt generator cell of nf fingers of 24/1 um, body ring with
# metal1 on its top side (tied to the vdda straps there). The end fingers are dummies with
# source, drain and gate on one net (the LVS drops them), so every working finger has working or
# dummy poly on both sides.
#  mode tail : fingers 1..nf-2 work; odd strips and both end strips = source vdda, bars in the
#              upper half; even strips 2..nf-2 = drain vt, bars in the lower half; the dummies'
#              gates are strapped to their end strips (vdda); the working gates are joined on the
#              top metal1 bar and a metal2 bar that runs west to xw (the tg spine)
#  mode diode: nf = 10: finger 0 dummy on dbd; fingers 1-7 XPDB (strips 1,3,5,7 dbd, upper bars;
#              2,4,6,8 vdda, lower bars); finger 8 XPD (drain strip 9 = i_vco); finger 9 dummy on
#              i_vco (strips 9, 10 and its gate); gates 1-9 on the bottom metal1 bar and a metal2
#              i_vco bar west to xw
# Returns the bar spans per net and the ring box.
proc tail_row {inst x y nf mode xw} {
  tail_place $inst sky130_fd_pr__pfet_01v8_lvt $x $y w 24 l 1 nf $nf viagt 100
  set p 1.29
  set x0 [expr {$x - $nf*$p/2.0}]
  set xn [expr {$x0 + $nf*$p}]
  set ya {}; set yb {}
  # 13 bars a half at 0.9 um pitch: one via1 per strip and bar (~85 uA a bar at most)
  for {set k 0} {$k < 13} {incr k} {
    lappend ya [expr {$y + 11.65 - $k*0.9}]
    lappend yb [expr {$y - 11.65 + $k*0.9}]
  }
  for {set i 0} {$i <= $nf} {incr i} {
    set xi [expr {$x0 + $i*$p}]
    if {$mode eq "tail"} {
      if {$i % 2 == 1 || $i == 0 || $i == $nf} {set ys $ya} else {set ys $yb}
    } else {
      if {$i % 2 == 1 && $i < 9 || $i == 0} {set ys $ya} else {set ys $yb}
    }
    foreach yy $ys { tail_v1 $xi $yy }
  }
  # dummy gate (finger 0) strapped to strip 0 on metal1, over its own poly
  tail_R m1 [expr {$x0-0.115}] [expr {$y+11.75}] [expr {$x0+0.3}] [expr {$y+12.435}]
  set bars {}
  if {$mode eq "tail"} {
    set xv0 [expr {$x0+2*$p-0.18}]; set xv1 [expr {$xn-2*$p+0.18}]
    foreach yy $ya { tail_R m2 [expr {$x0-0.18}] [expr {$yy-0.15}] [expr {$xn+0.18}] [expr {$yy+0.15}] }
    foreach yy $yb { tail_R m2 $xv0 [expr {$yy-0.15}] $xv1 [expr {$yy+0.15}] }
    dict set bars vdda [list [expr {$x0-0.18}] [expr {$xn+0.18}] $ya]
    dict set bars vt [list $xv0 $xv1 $yb]
    # the east dummy's gate to strip nf
    tail_R m1 [expr {$xn-0.3}] [expr {$y+11.75}] [expr {$xn+0.115}] [expr {$y+12.435}]
    # working gates: top metal1 bar over their poly pads, a via1 on each, metal2 bar to the spine
    tail_R m1 [expr {$x0+$p+0.165}] [expr {$y+12.205}] [expr {$xn-$p-0.165}] [expr {$y+12.435}]
    for {set i 1} {$i < $nf-1} {incr i} { tail_v1h [expr {$x0+($i+0.5)*$p}] [expr {$y+12.32}] }
    tail_R m2 $xw [expr {$y+12.19}] [expr {$xn-$p-0.165}] [expr {$y+12.45}]
  } else {
    foreach yy $ya { tail_R m2 [expr {$x0-0.18}] [expr {$yy-0.15}] [expr {$x0+7*$p+0.18}] [expr {$yy+0.15}] }
    foreach yy $yb { tail_R m2 [expr {$x0+2*$p-0.18}] [expr {$yy-0.15}] [expr {$x0+8*$p+0.18}] [expr {$yy+0.15}] }
    dict set bars vdda [list [expr {$x0+2*$p-0.18}] [expr {$x0+8*$p+0.18}] $yb]
    dict set bars dbd [list [expr {$x0-0.18}] [expr {$x0+7*$p+0.18}] $ya]
    # strips 9 (XPD's drain) and 10: metal2 down to the i_vco gate bar (the diode connection)
    foreach xx [list [expr {$xn-$p}] $xn] {
      tail_R m2 [expr {$xx-0.15}] [expr {$y-12.45}] [expr {$xx+0.15}] [expr {[lindex $yb end]+0.15}]
    }
    tail_R m1 [expr {$x0+$p+0.165}] [expr {$y-12.435}] [expr {$xn-0.165}] [expr {$y-12.205}]
    for {set i 1} {$i < $nf} {incr i} { tail_v1h [expr {$x0+($i+0.5)*$p}] [expr {$y-12.32}] }
    tail_R m2 $xw [expr {$y-12.45}] [expr {$xn+0.15}] [expr {$y-12.19}]
  }
  set rx [expr {$nf*$p/2.0 + 0.655}]
  return [dict create bars $bars rx0 [expr {$x-$rx}] rx1 [expr {$x+$rx}] y $y]
}

proc sec_tail {ox oy} {
  set ::tox $ox; set ::toy $oy
  set Wd 102.7; set Ht 134.0

  # ================= the array =================
  # rows at a 26.33 um pitch: 25.83 um of ring and a 0.5 um gap (tap-to-tap spacing, the nwell
  # painted across it); row 1's nwell starts 1.1 um above the box edge
  set XA 31.3 ;# array's west ring edge: 0.8 um east of the tg spine (m3 spacing with margin)
  set yrow {}
  for {set k 0} {$k < 5} {incr k} { lappend yrow [expr {14.2 + $k*26.33}] }
  set y3 [lindex $yrow 2]
  set xspine 30.2 ;# tg spine (metal3, 0.6 um: DC, gates only), west of the array
  set xrun 29.0   ;# i_vco runner (metal3, 0.6 um: <= 0.2 mA while stup is high), 0.77 um off XCF's plate
  set cells {}
  # row 3 (70.2 um): the diode cell (dummy, 7 XPDB, XPD, dummy: 14.21 um) at the west end and
  # 40 tail fingers (+2 dummies, 55.49 um) beside it, 0.5 um apart: the reference sits in the
  # array's middle row with tail fingers on three sides
  set D [tail_row XPD_XPDB [expr {$XA+7.105}] $y3 10 diode [expr {$xrun-0.2}]]
  lappend cells [tail_row XPT_r3 [expr {$XA+14.71+27.745}] $y3 42 tail [expr {$xspine-0.2}]]
  # rows 1, 2, 4, 5: 50 tail fingers (+2 dummies, 68.39 um) each, centred on row 3
  foreach k {0 1 3 4} {
    lappend cells [tail_row XPT_r[expr {$k+1}] [expr {$XA+35.1}] [lindex $yrow $k] 52 tail [expr {$xspine-0.2}]]
  }
  lappend cells $D
  # one nwell over the array (joins the rows across their gaps)
  tail_R nwell [expr {$XA-0.18}] [expr {[lindex $yrow 0]-13.095}] [expr {$XA+70.38}] [expr {[lindex $yrow 4]+13.095}]
  # tg bars of the rows into the spine
  foreach yy $yrow { tail_v2 $xspine [expr {$yy+12.32}] }
  tail_R m3 [expr {$xspine-0.3}] [expr {[lindex $yrow 0]+12.0}] [expr {$xspine+0.3}] [expr {[lindex $yrow 4]+12.55}]

  # metal3 straps over the array, 0.8 um wide at 4.8 um, vdda and vt alternating (8 vdda, 7 vt:
  # ~0.8 mA a vt strap); via2 onto every bar of their own net, via1+via2 onto the ring tops.
  # vt straps end in a metal3 bus along the south edge (over row 1's lower, vt, half), vdda
  # straps rise into one metal4 plate over the whole array, via3 every 2 um, so the rows'
  # sources see no strap drop (estimate: ~0.09 Ohm of plate from the north stub to row 1, ~0.25 mV
  # at 5.5 mA, ~0.5 % of tail current between rows 1 and 5; hand estimate, not extracted: pex
  # here is "c"). Few, narrow straps and no plate of vt: 1.2 um
  # straps at 2.4 um under two metal4 plates (vdda north, vt south) gave vt 1.40 pF to vdda,
  # ~0.9 pF of it from the straps and plates (docs/notes/tail-vt-wiring-cap.md).
  set ybus0 1.3; set ybus1 5.3
  tail_R m3 $XA $ybus0 [expr {$Wd-1.0}] $ybus1
  for {set k 0} {$k < 15} {incr k} {
    set xs [expr {$XA + 0.6 + 4.8*$k}]
    if {$k % 2 == 0} {set net vdda; set y0 [expr {[lindex $yrow 0]}]; set y1 132.7} else {set net vt; set y0 $ybus0; set y1 [lindex $yrow 4]}
    tail_R m3 [expr {$xs-0.4}] $y0 [expr {$xs+0.4}] $y1
    foreach c $cells {
      set bars [dict get $c bars]
      if {[dict exists $bars $net]} {
        lassign [dict get $bars $net] bx0 bx1 ys
        if {$xs >= $bx0+0.25 && $xs <= $bx1-0.25} { foreach yy $ys { if {$yy > $y0 && $yy < $y1} { tail_v2 $xs $yy } } }
      }
      if {$net eq "vdda" && $xs >= [dict get $c rx0]+0.45 && $xs <= [dict get $c rx1]-0.45} {
        set yt [expr {[dict get $c y]+12.83}]
        tail_v1 $xs $yt; tail_v2 $xs $yt
      }
    }
    if {$net eq "vdda"} {
      for {set yy [expr {$y0+0.5}]} {$yy <= 132.2} {set yy [expr {$yy+2.0}]} { tail_v3 $xs $yy }
    }
  }
  # the bus also takes row 1's lower vt bars directly
  set c1 [lindex $cells 1]
  lassign [dict get [dict get $c1 bars] vt] bx0 bx1 ys
  for {set xx [expr {$bx0+0.6}]} {$xx <= $bx1-0.3} {set xx [expr {$xx+2.4}]} {
    foreach yy $ys { if {$yy > $ybus0+0.3 && $yy < $ybus1-0.3} { tail_v2 $xx $yy } }
  }
  # metal4 vdda plate (clear of the vt bus), its north stub; vt stubs east (metal3, 12.2 um: up to
  # 0.7 um under the last vdda strap, which starts at row 1's centre) and south
  tail_R m4 $XA 6.0 [expr {$Wd-1.0}] 132.8
  tail_R m4 45.0 132.8 75.0 $Ht              ;# vdda, north stub
  tail_R m3 [expr {$Wd-5.0}] $ybus0 $Wd 13.5 ;# vt, east stub
  tail_R m3 80.0 0.0 92.0 $ybus0             ;# vt, south stub

  # the diode's i_vco bar into the runner; one dbd bar (6th from the top) out west to XSDB
  set ydbd [expr {$y3 + 11.65 - 6*0.9}]
  tail_R m2 22.0 [expr {$ydbd-0.15}] [expr {$XA+1.0}] [expr {$ydbd+0.15}]
  set yiv [expr {$y3-12.32}]
  tail_v2 $xrun $yiv

  # ================= filter resistor XRF1-10 =================
  # 20 segments of 125 um (2 a schematic resistor: f1..f9 are the top junctions), at the
  # generator's 0.83 um pitch in one guard ring; both ends at the top: i_vco (west segment) next
  # to the i_vco port, tg (east segment) next to the tg spine
  set xr 9.89; set yr 66.5
  tail_place XRF sky130_fd_pr__res_high_po_0p35 $xr $yr l 125 nx 20 viagb 100
  set ht0 [expr {$yr+62.445}]; set ht1 [expr {$yr+64.55}]
  set hb0 [expr {$yr-64.55}]; set hb1 [expr {$yr-62.445}]
  for {set i 0} {$i < 19} {incr i} {
    set c0 [expr {$xr+($i-9.5)*0.83}]; set c1 [expr {$c0+0.83}]
    if {$i % 2 == 0} {
      tail_R m1 [expr {$c0-0.125}] $hb0 [expr {$c1+0.125}] $hb1
    } else {
      tail_R m1 [expr {$c0-0.125}] $ht0 [expr {$c1+0.125}] $ht1
    }
  }
  set cfirst [expr {$xr-9.5*0.83}]; set clast [expr {$xr+9.5*0.83}]
  # i_vco end (west segment): port stub, and a metal2 runner east along the heads
  set yi 129.3
  tail_v1 $cfirst $yi
  tail_R m2 1.4 [expr {$yi-0.15}] [expr {$xrun+0.2}] [expr {$yi+0.15}]
  tail_v2 1.6 $yi
  tail_R m3 0.0 [expr {$yi-0.5}] 2.3 [expr {$yi+0.5}]
  tail_v2 $xrun $yi
  tail_R m3 [expr {$xrun-0.3}] [expr {$yiv-0.3}] [expr {$xrun+0.3}] [expr {$yi+0.2}]
  # tg end (east segment): up to metal3 and east to the spine
  set yt 130.55
  tail_v1 $clast $yt; tail_v2 $clast $yt
  tail_R m3 14.0 [expr {$yt-0.3}] [expr {$xspine+0.3}] [expr {$yt+0.3}]
  # ring (vss) bottom side to the vss metal3 bar
  tail_R m3 1.2 1.05 26.0 1.6   ;# 1.4 um under XCSD's capm (capm.11)
  for {set xx 2.0} {$xx <= 17.6} {set xx [expr {$xx+2.0}]} {
    tail_v1 $xx 1.4; tail_v2 $xx 1.4
  }
  tail_R m3 5.0 0.0 10.0 1.05   ;# vss, south stub

  # ================= MIMs (metal3/metal4 over the west column) =================
  # XCF tg-vdda 25 x 25: top plate tg up to the tg wire, bottom plate's metal4 east to the vdda plate;
  # high in the column, next to the resistor's tg end; its metal3 ends 0.77 um west of the runner
  set xcf 14.5; set ycf 110.0
  tail_place XCF sky130_fd_pr__cap_mim_m3_1 $xcf $ycf w 25 l 25
  tail_R m4 14.2 [expr {$ycf+12.0}] 15.2 [expr {$yt+0.3}]
  tail_v3 14.7 $yt
  tail_R m4 [expr {$xcf+12.93}] [expr {$ycf-10.0}] [expr {$XA+0.5}] [expr {$ycf+10.0}]
  # XCSD stupbd-vss 20 x 20: in the south-west corner, where its bottom plate (vss) joins the vss
  # bar and stub directly; top plate up to the stupbd vertical
  set xcs 12.0; set ycs 13.0
  tail_place XCSD sky130_fd_pr__cap_mim_m3_1 $xcs $ycs w 20 l 20
  tail_R m3 5.0 1.05 10.0 [expr {$ycs-10.0}]
  # (the metal3 island stays 1.4 um off the capm: capm.11)
  tail_R m4 19.6 [expr {$ycs+9.5}] 20.2 25.45
  tail_v3 19.9 25.2
  tail_R m3 19.69 24.4 20.11 25.45
  tail_v2 19.9 24.65

  # ================= switch strip =================
  # the strip runs bottom to top in signal order: inverter (by the stup port), XRSD, XSDB (level
  # with the diode's dbd bars), XSF (level with the tg spine's upper half)
  set xbd 19.9 ;# stupbd vertical (metal2); lines that cross stupb to reach it jump on metal1
  set xsb 20.7 ;# stupb vertical (metal2)
  # inverter stup -> stupb (minimum size, static); drains on the west spines
  # XINS (0.5 um wide) is strapped here: the v1 helper's via pads would sit 0.1 um from its gate pads
  set xn 23.7; set yn 27.0
  tail_place XINS sky130_fd_pr__nfet_01v8 $xn $yn w 0.5 l 0.15 nf 1 viagl 100
  foreach xx [list [expr {$xn-0.24}] [expr {$xn+0.24}]] {
    tail_R m1 [expr {$xx-0.16}] [expr {$yn-0.13}] [expr {$xx+0.16}] [expr {$yn+0.13}]
    tail_R m2 [expr {$xx-0.16}] [expr {$yn-0.13}] [expr {$xx+0.16}] [expr {$yn+0.13}]
    tail_R via1 [expr {$xx-0.13}] [expr {$yn-0.13}] [expr {$xx+0.13}] [expr {$yn+0.13}]
  }
  # the bottom gate pad widened along x to the metal1 minimum area (it joins nothing: the top pad is used)
  tail_R m1 [expr {$xn-0.32}] [expr {$yn-0.64}] [expr {$xn+0.32}] [expr {$yn-0.41}]
  set N [dict create xk [expr {$xn-0.79}] y0 [expr {$yn-1.12}] ya0 [expr {$yn-0.13}] ya1 [expr {$yn+0.13}]]
  tail_R m2 [expr {$xsb-0.15}] [expr {$yn-0.13}] [expr {$xn-0.24}] [expr {$yn+0.13}]
  tail_R m2 [expr {$xn+0.24}] [expr {$yn-0.13}] 25.65 [expr {$yn+0.13}]
  set P [tail_fet XIPS sky130_fd_pr__pfet_01v8 23.7 31.0 1 0.15 1]
  set yy [expr {[dict get $P yb0]+0.15}]
  tail_R m2 [expr {$xsb-0.15}] [expr {$yy-0.15}] [dict get $P xb] [expr {$yy+0.15}]
  # gates: metal1 from XINS's top gate pad up to XIPS's bottom gate bar; stup arrives on metal3
  set xg $xn
  tail_R m1 [expr {$xg-0.145}] [expr {$yn+0.41}] [expr {$xg+0.145}] [expr {31.0-0.5-0.21}]
  set ys 28.9
  tail_v1 $xg $ys; tail_v2 $xg $ys
  tail_R m3 0.0 [expr {$ys-0.5}] [expr {$xg+0.2}] [expr {$ys+0.5}]
  # XIPS source and body to vdda (strap 0 of the array)
  set ya [expr {([dict get $P ya0]+[dict get $P ya1])/2.0}]
  tail_R m2 [dict get $P xa] [expr {$ya-0.15}] 31.45 [expr {$ya+0.15}]
  tail_v2 31.45 $ya
  set yk [expr {[dict get $P y0]+0.4}]
  tail_v1 [dict get $P xk] $yk
  tail_R m2 [expr {[dict get $P xk]-0.15}] [expr {$yk-0.15}] 31.45 [expr {$yk+0.15}]
  tail_v2 31.45 $yk
  # XINS source and body to vss: metal2 down to the vss bar
  set xv 25.5
  tail_R m2 [expr {$xv-0.15}] 1.2 [expr {$xv+0.15}] [expr {$yn+0.13}]
  tail_v2 $xv 1.4
  set yk [expr {[dict get $N y0]+0.35}]
  tail_v1 [dict get $N xk] $yk
  tail_R m2 [expr {[dict get $N xk]-0.15}] 24.85 [expr {[dict get $N xk]+0.15}] $yk
  tail_R m2 [expr {[dict get $N xk]-0.15}] 24.85 [expr {$xv+0.15}] 25.15

  # XRSD stupb -> stupbd, 20 um (the 15 ns delay with XCSD); ring's east side to vss
  set xrs 23.5; set yrs 48.5
  tail_place XRSD sky130_fd_pr__res_high_po_0p35 $xrs $yrs l 20 viagr 100
  tail_v1 $xrs [expr {$yrs-11.0}]
  tail_R m2 [expr {$xsb-0.15}] [expr {$yrs-11.15}] [expr {$xrs+0.18}] [expr {$yrs-10.85}]
  tail_R m1 [expr {$xbd-0.13}] [expr {$yrs+10.85}] [expr {$xrs+0.125}] [expr {$yrs+11.15}]
  tail_v1 $xbd [expr {$yrs+11.0}]
  tail_R m1 [expr {$xrs+0.625}] [expr {$yrs-12.0}] 27.3 [expr {$yrs-11.7}]
  tail_R m1 27.0 24.85 27.3 [expr {$yrs-11.7}]
  tail_v1 27.15 25.0
  tail_R m2 [expr {$xv-0.15}] 24.85 27.33 25.15

  # XSDB dbd - i_vco, gate stupbd: source strips (a) to the runner, drain (b) to the dbd bar; set
  # so that its drain line meets the diode cell's dbd bar at the same height (one straight wire)
  set yb [expr {$ydbd + 3.415 + 0.8}]
  set S [tail_fet XSDB sky130_fd_pr__pfet_01v8 24.2 $yb 5 0.15 2]
  tail_sw $S $xrun $ydbd $xbd 1

  # XSF i_vco - tg, gate stupb: source strips (a) to the tg spine, drain (b) to the runner
  set F [tail_fet XSF sky130_fd_pr__pfet_01v8_lvt 24.5 95.0 10 0.35 2]
  tail_sw $F $xspine [expr {[dict get $F y0]-0.8}] $xsb 0
  tail_v2 $xrun [expr {[dict get $F y0]-0.8}]

  # the two verticals of the strip
  tail_R m2 [expr {$xbd-0.15}] 24.4 [expr {$xbd+0.15}] [expr {[dict get $S y0]-0.25}]
  tail_R m2 [expr {$xsb-0.15}] 26.6 [expr {$xsb+0.15}] [expr {[dict get $F y0]-0.25}]

  set ports [dict create \
    i_vco [list [list m3 $ox [expr {$oy+$yi-0.5}] [expr {$ox+2.3}] [expr {$oy+$yi+0.5}]]] \
    stup [list [list m3 $ox [expr {$oy+$ys-0.5}] [expr {$ox+2.3}] [expr {$oy+$ys+0.5}]]] \
    vdda [list [list m4 [expr {$ox+45.0}] [expr {$oy+132.8}] [expr {$ox+75.0}] [expr {$oy+$Ht}]]] \
    vss [list [list m3 [expr {$ox+5.0}] $oy [expr {$ox+10.0}] [expr {$oy+1.05}]]] \
    vt [list [list m3 [expr {$ox+$Wd-1.0}] [expr {$oy+1.3}] [expr {$ox+$Wd}] [expr {$oy+13.5}]] \
             [list m3 [expr {$ox+80.0}] $oy [expr {$ox+92.0}] [expr {$oy+1.3}]]]]
  return [dict create size [list $Wd $Ht] ports $ports]
}

# wiring of a start-up switch drawn by tail_fet: a strips east to xa_to (via2 there), b strips down
# to yb_to and east (to the dbd bar, or to the runner), body up over the ring and east to the vdda
# strap, gate down on metal1 under the ring and west to the metal2 vertical at xg_to (via1)
proc tail_sw {d xa_to yb_to xg_to is_dbd} {
  set ya [expr {([dict get $d ya0]+[dict get $d ya1])/2.0}]
  tail_R m2 [dict get $d xa] [expr {$ya-0.15}] [expr {$xa_to+0.2}] [expr {$ya+0.15}]
  tail_v2 $xa_to $ya
  set xb [dict get $d xb]
  tail_R m2 [expr {$xb-0.3}] [expr {$yb_to-0.15}] [expr {$xb+0.3}] [dict get $d yb1]
  if {$is_dbd} {
    tail_R m2 [expr {$xb-0.3}] [expr {$yb_to-0.15}] 22.5 [expr {$yb_to+0.15}]
  } else {
    tail_R m2 [expr {$xb-0.3}] [expr {$yb_to-0.15}] 29.2 [expr {$yb_to+0.15}]
  }
  # body: the ring's west side, up over the ring, east to strap 0 of the array
  set yk [expr {[dict get $d y1]-0.5}]
  set yup [expr {[dict get $d y1]+0.6}]
  tail_v1 [dict get $d xk] $yk
  tail_R m2 [expr {[dict get $d xk]-0.15}] $yk [expr {[dict get $d xk]+0.15}] [expr {$yup+0.15}]
  tail_R m2 [expr {[dict get $d xk]-0.15}] [expr {$yup-0.15}] 31.45 [expr {$yup+0.15}]
  tail_v2 31.45 $yup
  # gate: metal1 spine down under the ring, west to the vertical
  set xg [dict get $d xg]
  set yg [expr {[dict get $d y0]-0.35}]
  tail_R m1 [expr {$xg-0.15}] [expr {$yg-0.15}] [expr {$xg+0.15}] [expr {[dict get $d y0]+0.715}]
  tail_R m1 [expr {$xg_to-0.13}] [expr {$yg-0.15}] [expr {$xg+0.15}] [expr {$yg+0.15}]
  tail_v1 $xg_to $yg
}

# ======== section core ========
# sec_core: the oscillator core of `stack` -- cross-coupled pfet_01v8_lvt pair XM1/XM2, the four
# coupling MIMs, the four varactor groups, their gate-bias resistors and the va / vvar decoupling.
#
# Floor plan (box 78.5 x 139 um, origin at the lower left):
#   * p/n axis: the horizontal line y = yc through the pair's row (54.8 um). Everything tank_p-side
#     (XCVAP, XCVBP, XVAP, XVBP, XRVAP, XRVBP) is above it, its tank_n twin is its mirror below.
#   * the pair in the middle of the box: four 14-finger cells A B B A (A = XM1, B = XM2), centred on
#     the vertical axis x = xc, so each device's halves mirror about it (common centroid).
#   * tank buses on metal4 right above (tank_p) and below (tank_n) the row, running straight east to
#     the ports; the coupling MIMs' top plates (metal4) sit on the buses, so the tank has no other wire.
#   * varactors above (below) the MIMs, bias resistors between the two groups, the decaps at the top
#     next to the north ports; bias risers (va, vctrl, vss west; vss, vctrl, vvar east) on metal2.
# Drawn with the kit's generators (magic::gencell_makecell) and the drawing helpers above.

# ---------- helpers (prefix core_) ----------
# a rectangle given with its corners in any order
proc core_R {layer x1 y1 x2 y2} {
  R $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
}
# single via3 (0.32 cut) with 0.44 pads
proc core_v3 {x y} {
  R m3 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
  R m4 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# m2 -> m4 at one point (via2 and via3 side by side on one m3 pad, 0.6 apart in x)
proc core_v24 {x y} {
  v2 $x $y
  R m3 [expr {$x-0.2}] [expr {$y-0.22}] [expr {$x+0.82}] [expr {$y+0.22}]
  core_v3 [expr {$x+0.6}] $y
}

# ---------- the pair: one 14-finger half of XM1 or XM2 ----------
# c: cell centre x; yc: row centre; s = +1 drains strapped in the upper band (A = XM1: its drain is
# tank_p, whose bus is above), s = -1 in the lower band (B = XM2, drain tank_n, bus below).
# Fingers: 10 um at 0.64 um pitch, strips x = c - 4.48 + 0.64 i; odd strips (7) are the drain, so the
# tank sees the smaller junction (ad 40.6 for 14 strips a device), even strips (8) the source.
proc core_half {inst c yc s} {
  place $inst sky130_fd_pr__pfet_01v8_lvt $c $yc w 10 l 0.35 nf 14 viagl 100 viagr 100
  # drain: a via1 + via2 stack on each drain strip at 5 points of the drain band (|y| 1.8-4.62 on
  # the tank side), onto an m3 plate; no m2 plate, which over the source strips and the gates added
  # ~4 fF of drain-source and ~2 fF of drain-gate a half (extracted test cell, one half alone)
  for {set i 1} {$i <= 13} {incr i 2} {
    set x [expr {$c-4.48+0.64*$i}]
    foreach d {2.05 2.65 3.25 3.85 4.45} { v1 $x [expr {$yc+$s*$d}]; v2 $x [expr {$yc+$s*$d}] }
  }
  # the m3 plate rises on a via3 array into the drain's metal4 finger, 6.6 um wide, which runs
  # straight into the bus (ends inside it at |y| = 6.6)
  core_R m3 [expr {$c-4.1}] [expr {$yc+$s*1.8}] [expr {$c+4.1}] [expr {$yc+$s*4.67}]
  core_R via3 [expr {$c-3.2}] [expr {$yc+$s*1.9}] [expr {$c+3.2}] [expr {$yc+$s*4.5}]
  core_R m4 [expr {$c-3.3}] [expr {$yc+$s*1.8}] [expr {$c+3.3}] [expr {$yc+$s*6.6}]
  # source: the same stacks on each source strip at 10 points from the far band edge to 0.95 past
  # the centre, onto the vt m3 plate (far band + the middle |y| < 1.4, where the vt bus runs); the
  # plate runs out over both ring sides, whose m1 is tied to it with via1 + via2 (body = vt)
  for {set i 0} {$i <= 14} {incr i 2} {
    set x [expr {$c-4.48+0.64*$i}]
    for {set k 0} {$k < 10} {incr k} {
      set y [expr {$yc-$s*(4.45-0.6*$k)}]
      v1 $x $y; v2 $x $y
    }
  }
  core_R m3 [expr {$c-5.73}] [expr {$yc-$s*4.62}] [expr {$c+5.73}] [expr {$yc+$s*1.4}]
  foreach sx {-1 1} {
    foreach yy {4 2 0} {
      v1 [expr {$c+$sx*5.05}] [expr {$yc-$s*$yy}]; v2 [expr {$c+$sx*5.05}] [expr {$yc-$s*$yy}]
    }
  }
  # gates: m1 bars over the contacts at both finger ends, m2 over them with a via1 a finger: both
  # ends of every finger driven (R_g / 4 of a one-end drive)
  foreach g {-1 1} {
    core_R m1 [expr {$c-4.315}] [expr {$yc+$g*5.205}] [expr {$c+4.315}] [expr {$yc+$g*5.435}]
    core_R m2 [expr {$c-4.4}] [expr {$yc+$g*5.14}] [expr {$c+4.4}] [expr {$yc+$g*5.5}]
    for {set j 0} {$j < 14} {incr j} { v1 [expr {$c-4.16+0.64*$j}] [expr {$yc+$g*5.32}] }
  }
  # gate net: the bus on the side opposite to the drain (A's gate is tank_n, below; B's tank_p,
  # above). Near side: m3 over the m2 bar (via2 between the fingers, via3 at every finger) into an
  # m4 strip that runs into the bus.
  set g [expr {-$s}]
  core_R m3 [expr {$c-4.4}] [expr {$yc+$g*5.12}] [expr {$c+4.4}] [expr {$yc+$g*5.52}]
  for {set j 0} {$j < 13} {incr j} {
    set xv [expr {$c-3.84+0.64*$j}]
    R via2 [expr {$xv-0.14}] [expr {$yc+$g*5.32-0.14}] [expr {$xv+0.14}] [expr {$yc+$g*5.32+0.14}]
  }
  for {set j 0} {$j < 14} {incr j} {
    set xv [expr {$c-4.16+0.64*$j}]
    R via3 [expr {$xv-0.16}] [expr {$yc+$g*5.32-0.16}] [expr {$xv+0.16}] [expr {$yc+$g*5.32+0.16}]
  }
  core_R m4 [expr {$c-4.7}] [expr {$yc+$g*5.1}] [expr {$c+4.7}] [expr {$yc+$g*6.6}]
  # far side (under the other bus): m3 only where it rises, and two 0.5 um m4 links at the cell's
  # ends (x +-4.2..4.7, over the vt plate, 0.1 um outside the drain's m3 plate and 0.9 um from its
  # m4 finger) that bring the far gate bar to the near strip. A full m3 bar there and links over
  # the drain plate's edge cost ~2.5 fF drain-gate a half (tank_p to tank_n, which counts twice)
  foreach sx {-1 1} {
    v2 [expr {$c+$sx*3.9}] [expr {$yc+$s*5.32}]
    core_R m3 [expr {$c+$sx*3.7}] [expr {$yc+$s*5.1}] [expr {$c+$sx*4.72}] [expr {$yc+$s*5.54}]
    set xl [expr {$c+$sx*4.45}]
    R via3 [expr {$xl-0.16}] [expr {$yc+$s*5.32-0.16}] [expr {$xl+0.16}] [expr {$yc+$s*5.32+0.16}]
    core_R m4 [expr {$c+$sx*4.2}] [expr {$yc+$s*5.56}] [expr {$c+$sx*4.7}] [expr {$yc+$g*5.6}]
  }
}

# ---------- a varactor cell, strapped ----------
# N units a row (2.78 um pitch), M rows (5.18 um); gate pads at (ux, uy +- 1.775), well strips at
# ux +- 0.43. Rows get m2 bars: gates at uy +- 1.775, well at uy. Gate bars run to a gate spine over
# the ring side `gs` (-1 left, +1 right), well bars to a well (vctrl) spine over the other side.
# Returns the spines, the ring and the rows' y.
# Full rules (varac.5) want the n-well 0.15 um past the varactor's poly, whose contact heads end at
# uy +- 1.94 while the generator's unit well ends at +- 1.955: each column's well is drawn out to the
# outer rows' +- 2.11 and joined across the rows (5.18 um pitch leaves 0.98 um, under the 1.27 um
# n-well spacing), and dev_sub_dist 0.35 (kit 0.14) moves the substrate ring 0.21 um out to keep it
# 0.255 um from that well. Cells of one group sit 1.33 um apart in well (n-well spacing 1.27).
proc core_var {inst N M cx cy gs} {
  place $inst sky130_fd_pr__cap_var_lvt $cx $cy w 3 l 0.18 nf $N m $M viagl 100 viagr 100 dev_sub_dist 0.35
  # flattened in place: the generator fills the space between the units with p-well, which the
  # wider n-well must replace rather than overlap
  flatten -doinplace $inst
  set hx [expr {($N-1)*1.39}]
  set hy [expr {($M-1)*2.59}]
  for {set j 0} {$j < $N} {incr j} {
    set ux [expr {$cx-$hx+2.78*$j}]
    R nwell [expr {$ux-0.755}] [expr {$cy-$hy-2.11}] [expr {$ux+0.755}] [expr {$cy+$hy+2.11}]
  }
  set gsx [expr {$cx+$gs*($hx+0.85)}]; set gsx2 [expr {$cx+$gs*($hx+1.45)}]
  set wsx [expr {$cx-$gs*($hx+0.85)}]; set wsx2 [expr {$cx-$gs*($hx+1.45)}]
  set rows {}
  for {set k 0} {$k < $M} {incr k} {
    set uy [expr {$cy-$hy+5.18*$k}]
    lappend rows $uy
    for {set j 0} {$j < $N} {incr j} {
      set ux [expr {$cx-$hx+2.78*$j}]
      v1 $ux [expr {$uy+1.775}]; v1 $ux [expr {$uy-1.775}]
      v1 [expr {$ux-0.43}] $uy; v1 [expr {$ux+0.43}] $uy
    }
    # gate bars from the last pad to the gate spine; well bar from the strips to the well spine
    set xa [expr {$cx-$gs*($hx+0.18)}]
    foreach d {1.775 -1.775} { core_R m2 $xa [expr {$uy+$d-0.15}] $gsx2 [expr {$uy+$d+0.15}] }
    core_R m2 [expr {$cx+$gs*($hx+0.61)}] [expr {$uy-0.15}] $wsx2 [expr {$uy+0.15}]
  }
  set ry [expr {$hy+2.565}]
  core_R m2 $gsx [expr {$cy-$ry}] $gsx2 [expr {$cy+$ry}]
  core_R m2 $wsx [expr {$cy-$ry}] $wsx2 [expr {$cy+$ry}]
  return [dict create gs [list $gsx $gsx2] ws [list $wsx $wsx2] rows $rows \
     x0 [expr {$cx-$hx-1.365}] x1 [expr {$cx+$hx+1.365}] y0 [expr {$cy-$ry}] y1 [expr {$cy+$ry}] hx $hx]
}

# ---------- the section ----------
proc sec_core {ox oy} {
  set Wd 78.5; set Ht 139.0
  set xc [expr {$ox+39.25}]; set yc [expr {$oy+54.8}]
  set X1 [expr {$ox+$Wd}]

  # ===== pair =====
  # A B B A at 10.63 um pitch: rings 0.36 um apart (tap spacing 0.27), one n-well over the row
  set cs {-15.945 -5.315 5.315 15.945}
  foreach d $cs t {A B B A} nm {XM1_1 XM2_1 XM2_2 XM1_2} {
    if {$t eq "A"} {set s 1} else {set s -1}
    core_half $nm [expr {$xc+$d}] $yc $s
  }
  R nwell [expr {$xc-21.26}] [expr {$yc-6.095}] [expr {$xc+21.26}] [expr {$yc+6.095}]
  # vt: the cells' m3 source plates joined by an m3 bus over the middle band (2.8 um, with the
  # plates 6 um and more of m3 in parallel across the row); 6 um wide west of the row (5.5 mA,
  # 0.5 um a mA on m3) out to the west edge
  R m3 [expr {$xc-21.6}] [expr {$yc-1.4}] [expr {$xc+21.6}] [expr {$yc+1.4}]
  R m3 $ox [expr {$yc-3.0}] [expr {$xc-21.0}] [expr {$yc+3.0}]
  # tank buses: m4 (the top metal allowed: least capacitance to the substrate), 3.3 um wide (3 um
  # asked for the tank's AC current), 0.55 um above / below the row's rings, from A1's drain finger
  # straight to the east edge: 58 um a side, of which 17 um is the port stub past the MIMs
  # (top edge 0.46 um from the MIMs' bottom-plate via3 strips: 0.4 um for metal4 wider than 3 um)
  R m4 [expr {$xc-19.3}] [expr {$yc+6.5}] $X1 [expr {$yc+9.8}]
  R m4 [expr {$xc-19.3}] [expr {$yc-9.8}] $X1 [expr {$yc-6.5}]

  # ===== coupling MIMs: right on the buses (plate 0.4 um past the bus), so the tank's only wire is
  # the bus itself; XCVA* flipped so that its bottom-plate via3 strip is on the outside and the two
  # MIMs mirror about x = xc, 1.34 um apart in m3 (capm 3.2 um apart, rule 0.84) =====
  foreach sy {1 -1} sfx {P N} {
    set ym [expr {$yc+$sy*20.4}]
    place XCVA$sfx sky130_fd_pr__cap_mim_m3_1 [expr {$xc-11.6}] $ym w 20 l 20
    select cell XCVA$sfx; sideways
    place XCVB$sfx sky130_fd_pr__cap_mim_m3_1 [expr {$xc+11.6}] $ym w 20 l 20
    # top plates (m4) onto the bus: tongues over the plates' near edge
    core_R m4 [expr {$xc-11.6-9.0}] [expr {$yc+$sy*9.7}] [expr {$xc-11.6+10.4}] [expr {$yc+$sy*11.2}]
    core_R m4 [expr {$xc+11.6-10.4}] [expr {$yc+$sy*9.7}] [expr {$xc+11.6+9.0}] [expr {$yc+$sy*11.2}]
  }

  # ===== varactors and resistors, top row and its mirror =====
  # x plan (rings): risers va 1.2-2.2, vctrl 2.8-3.8, vss 4.4-5.4 | XVA* 5.99-39.3 | XRVA* 39.58-41.63 |
  # XRVB* 42.15-44.2 | XVB* 44.48-72.23 | risers vss 73.1-74.1, vctrl 74.7-75.7, vvar 76.3-77.3.
  # Each group sits straight over its MIM (XVA* over XCVA*, XVB* over XCVB*) so that its gate net
  # is one short m3 strip; the resistors go between the groups, where both gate spines end, and
  # the risers at the box edges, clear of the tank (va outermost: it crosses the others on m3/m4;
  # vss innermost: it reaches the rings on m1 under the vctrl spines).
  set xva [expr {$ox+1.7}]; set xvc [expr {$ox+3.3}]; set xvs [expr {$ox+4.9}]
  set xvsE [expr {$ox+73.6}]; set xvcE [expr {$ox+75.2}]; set xvv [expr {$ox+76.8}]
  set xra [expr {$ox+40.6}]; set xrb [expr {$ox+43.17}]
  foreach sy {1 -1} sfx {P N} {
    # rows' centres: 36.545 and 47.22 above yc (XVA*: 12 + 11 units a row, two rows each cell:
    # 46 units; rings 0.365 um apart, tap spacing 0.27), 41.725 (XVB*: 10 x 4 = 40)
    set A1 [core_var XVA${sfx}_1 12 2 [expr {$ox+22.645}] [expr {$yc+$sy*36.545}] 1]
    set A2 [core_var XVA${sfx}_2 11 2 [expr {$ox+24.035}] [expr {$yc+$sy*47.22}] 1]
    set B1 [core_var XVB$sfx 10 4 [expr {$ox+58.355}] [expr {$yc+$sy*41.725}] -1]
    # gate bars next to the MIM: widened to 0.44 um for via2, then an m3 strip onto the MIM's bottom
    # plate (the plate's far edge is 30.6 from yc, the bar at 32.18): 1.6 um of gate wire
    set yb [expr {$yc+$sy*32.18}]
    foreach D [list $A1 $B1] xp0 [list [expr {$xc-22.53}] [expr {$xc+0.67}]] xp1 [list [expr {$xc-0.67}] [expr {$xc+22.53}]] {
      set cx [expr {([dict get $D x0]+[dict get $D x1])/2.0}]
      set hx [dict get $D hx]
      core_R m2 [expr {$cx-$hx-0.2}] [expr {$yb-0.22}] [expr {$cx+$hx+0.2}] [expr {$yb+0.22}]
      set xa [expr {max($xp0, $cx-$hx)+0.3}]; set xb [expr {min($xp1, $cx+$hx)-0.3}]
      core_R m3 [expr {$xa-0.3}] [expr {$yc+$sy*30.3}] [expr {$xb+0.3}] [expr {$yb+$sy*0.27}]
      # via2 cuts between the units (clear of the pads' via1)
      for {set j 0} {$j < 30} {incr j} {
        set xv [expr {$cx-$hx+1.39+2.78*$j}]
        if {$xv > $xb || $xv > $cx+$hx} break
        if {$xv < $xa} continue
        R via2 [expr {$xv-0.14}] [expr {$yb-0.14}] [expr {$xv+0.14}] [expr {$yb+0.14}]
      }
    }
    # XVA*'s two gate spines joined across the 0.365 um between the cells' rings
    set g [dict get $A1 gs]
    core_R m2 [lindex $g 0] [expr {$yc+$sy*41.0}] [lindex $g 1] [expr {$yc+$sy*42.8}]
    # resistors: 0p69 x 16 um, vertical, ring from 30.9 above yc; gate end near the MIM
    set yr [expr {$yc+$sy*41.66}]
    place XRVA$sfx sky130_fd_pr__res_high_po_0p69 $xra $yr l 16 viagl 100 viagr 100
    place XRVB$sfx sky130_fd_pr__res_high_po_0p69 $xrb $yr l 16 viagl 100 viagr 100
    set ye [expr {$yr-$sy*9.0}]
    v1 $xra $ye; v1 $xrb $ye
    core_R m2 [lindex $g 0] [expr {$ye-0.15}] [expr {$xra+0.18}] [expr {$ye+0.15}]
    set gB [dict get $B1 gs]
    core_R m2 [expr {$xrb-0.18}] [expr {$ye-0.15}] [lindex $gB 1] [expr {$ye+0.15}]
    # bias ends (va / vvar) far from the MIM: up on m2, via2 onto the m3 channel
    set yt [expr {$yr+$sy*9.0}]
    set ych [expr {$yc+$sy*52.7}]
    foreach xr [list $xra $xrb] xe [list $xva $xvv] {
      v1 $xr $yt
      core_R m2 [expr {$xr-0.14}] $yt [expr {$xr+0.14}] $ych
      v2 $xr $ych
      core_R m3 $xr [expr {$ych-0.3}] $xe [expr {$ych+0.3}]
      v2 $xe $ych
    }
    # vss: m1 bridges between the rings of a row (XVA*_1 - XRVA - XRVB - XVB, XVA*_2 - XVA*_1)
    # (segments from ring side to ring side, not over the resistors' bodies)
    set yq [expr {$yc+$sy*37.0}]
    core_R m1 [expr {[dict get $A1 x1]-0.2}] [expr {$yq-0.4}] [expr {$xra-0.82}] [expr {$yq+0.4}]
    core_R m1 [expr {$xra+0.82}] [expr {$yq-0.4}] [expr {$xrb-0.82}] [expr {$yq+0.4}]
    core_R m1 [expr {$xrb+0.82}] [expr {$yq-0.4}] [expr {[dict get $B1 x0]+0.2}] [expr {$yq+0.4}]
    core_R m1 [expr {[dict get $A2 x1]-0.23}] [expr {$yc+$sy*41.5}] [expr {[dict get $A2 x1]}] [expr {$yc+$sy*42.3}]
    # rings to the vss risers on m1 (under the vctrl spines), via1 onto the risers
    foreach yy [list [expr {$yc+$sy*34.0}] [expr {$yc+$sy*39.0}]] {
      core_R m1 [expr {$xvs-0.13}] [expr {$yy-0.4}] [expr {[dict get $A1 x0]+0.2}] [expr {$yy+0.4}]
      v1 $xvs $yy
      core_R m1 [expr {[dict get $B1 x1]-0.2}] [expr {$yy-0.4}] [expr {$xvsE+0.13}] [expr {$yy+0.4}]
      v1 $xvsE $yy
    }
    # vctrl: well spines to the vctrl risers with m3 hops over the vss risers
    foreach D [list $A1 $A2] {
      set w [dict get $D ws]
      foreach r [dict get $D rows] {
        set xw [expr {([lindex $w 0]+[lindex $w 1])/2.0}]
        v2 $xw $r
        core_R m3 $xvc [expr {$r-0.2}] $xw [expr {$r+0.2}]
        v2 $xvc $r
      }
    }
    set w [dict get $B1 ws]
    foreach r [dict get $B1 rows] {
      set xw [expr {([lindex $w 0]+[lindex $w 1])/2.0}]
      v2 $xw $r
      core_R m3 $xw [expr {$r-0.2}] $xvcE [expr {$r+0.2}]
      v2 $xvcE $r
    }
  }

  # ===== risers (m2, 1 um, 0.6 um apart: bias nets with no DC current; they join the two rows and
  # the decaps, which are at the top only) =====
  R m2 [expr {$xva-0.5}] [expr {$yc-52.7-0.3}] [expr {$xva+0.5}] [expr {$oy+125.0}]
  R m2 [expr {$xvc-0.5}] [expr {$yc-50.0}] [expr {$xvc+0.5}] [expr {$oy+108.6}]
  R m2 [expr {$xvs-0.5}] [expr {$oy+1.0}] [expr {$xvs+0.5}] [expr {$oy+131.0}]
  R m2 [expr {$xvsE-0.5}] [expr {$oy+1.0}] [expr {$xvsE+0.5}] [expr {$oy+131.0}]
  R m2 [expr {$xvcE-0.5}] [expr {$yc-50.0}] [expr {$xvcE+0.5}] [expr {$oy+108.6}]
  R m2 [expr {$xvv-0.5}] [expr {$yc-52.7-0.3}] [expr {$xvv+0.5}] [expr {$oy+125.0}]

  # ===== decaps (28 x 28 um, 1.6 pF) at the top, next to the north ports; XCDB flipped so that
  # both bottom-plate via3 strips face the 3 um gap at x = xc, where vctrl's stub comes down =====
  set yd [expr {$oy+123.2}]
  place XCDA sky130_fd_pr__cap_mim_m3_1 [expr {$xc-16.43}] $yd w 28 l 28
  place XCDB sky130_fd_pr__cap_mim_m3_1 [expr {$xc+16.43}] $yd w 28 l 28
  select cell XCDB; sideways
  # bottom plates (vss) out on m3 to the vss risers
  R m3 [expr {$xvs-0.5}] [expr {$yd-8.0}] [expr {$xc-16.43-14.8}] [expr {$yd+8.0}]
  R m3 [expr {$xc+16.43+14.8}] [expr {$yd-8.0}] [expr {$xvsE+0.5}] [expr {$yd+8.0}]
  foreach yy {-6 -3 0 3 6} {
    v2 $xvs [expr {$yd+$yy}]; v2 $xvsE [expr {$yd+$yy}]
  }
  # top plates (va, vvar) out on m4 over them to the va / vvar risers
  R m4 [expr {$xva-0.3}] [expr {$yd-2.0}] [expr {$xc-16.43-14.3}] [expr {$yd+2.0}]
  R m4 [expr {$xc+16.43+14.3}] [expr {$yd-2.0}] [expr {$xvv+0.3}] [expr {$yd+2.0}]
  core_v24 [expr {$xva-0.1}] [expr {$yd-1.0}]
  R m3 [expr {$xva-0.3}] [expr {$yd-1.22}] [expr {$xva+0.72}] [expr {$yd-0.78}]
  v2 $xvv [expr {$yd-1.0}]
  R m3 [expr {$xvv-0.82}] [expr {$yd-1.22}] [expr {$xvv+0.2}] [expr {$yd-0.78}]
  core_v3 [expr {$xvv-0.6}] [expr {$yd-1.0}]
  # vctrl: m4 channel under the decaps joins the two risers; stub up the gap to the north edge
  set yv [expr {$oy+108.35}]
  R m4 [expr {$xvc}] [expr {$yv-0.3}] [expr {$xvcE}] [expr {$yv+0.3}]
  core_v24 [expr {$xvc-0.3}] $yv
  v2 $xvcE $yv
  R m3 [expr {$xvcE-0.82}] [expr {$yv-0.2}] [expr {$xvcE+0.2}] [expr {$yv+0.22}]
  core_v3 [expr {$xvcE-0.6}] $yv
  R m4 [expr {$xc-0.5}] [expr {$yv-0.3}] [expr {$xc+0.5}] [expr {$oy+$Ht}]

  # ===== ports =====
  set ports [dict create]
  dict set ports tank_p [list [list m4 [expr {$X1-2.0}] [expr {$yc+6.5}] $X1 [expr {$yc+9.8}]]]
  dict set ports tank_n [list [list m4 [expr {$X1-2.0}] [expr {$yc-9.8}] $X1 [expr {$yc-6.5}]]]
  dict set ports vt [list [list m3 $ox [expr {$yc-3.0}] [expr {$ox+2.0}] [expr {$yc+3.0}]]]
  dict set ports vctrl [list [list m4 [expr {$xc-0.5}] [expr {$oy+$Ht-2.0}] [expr {$xc+0.5}] [expr {$oy+$Ht}]]]
  # va and vvar: m4 stubs straight up from their decaps' top plates
  R m4 [expr {$xc-16.43-1.5}] [expr {$yd+13.0}] [expr {$xc-16.43+1.5}] [expr {$oy+$Ht}]
  R m4 [expr {$xc+16.43-1.5}] [expr {$yd+13.0}] [expr {$xc+16.43+1.5}] [expr {$oy+$Ht}]
  dict set ports va [list [list m4 [expr {$xc-16.43-1.5}] [expr {$oy+$Ht-2.0}] [expr {$xc-16.43+1.5}] [expr {$oy+$Ht}]]]
  dict set ports vvar [list [list m4 [expr {$xc+16.43-1.5}] [expr {$oy+$Ht-2.0}] [expr {$xc+16.43+1.5}] [expr {$oy+$Ht}]]]
  # vss: south, m4 stub at the west vss riser, below the va channel (m3 at 1.8-2.4)
  R m2 [expr {$xvs-0.5}] [expr {$oy+1.0}] [expr {$xvs+0.5}] [expr {$oy+1.6}]
  v2 $xvs [expr {$oy+1.25}]
  R m3 [expr {$xvs-0.2}] [expr {$oy+1.05}] [expr {$xvs+1.02}] [expr {$oy+1.45}]
  core_v3 [expr {$xvs+0.8}] [expr {$oy+1.25}]
  R m4 [expr {$xvs-0.7}] $oy [expr {$xvs+2.3}] [expr {$oy+1.47}]
  dict set ports vss [list [list m4 [expr {$xvs-0.7}] $oy [expr {$xvs+2.3}] [expr {$oy+1.0}]]]
  # coordinates rounded to the 5 nm grid for the caller
  set out [dict create]
  dict for {net rects} $ports {
    dict set out $net [lmap r $rects {lmap v $r {expr {[string is double -strict $v] ? [format %.3f $v] : $v}}}]
  }
  return [dict create size [list $Wd $Ht] ports $out]
}

# ======== section bank ========
# sec_bank: the oscillator's 4-bit MIM bank, its bit inverters and the two injection capacitors
# (design/stack.spice: XIP0-3, XIN0-3, XCB0P..XCB3N, XSB0-3, XRB0P..XRB3N, XCI1, XCI2).
#
# Floorplan (x east, y north; the p/n mirror axis is the horizontal line y = Yc):
#   zone B (west)   the eight 60 um drain-bias resistors, as two blocks of 16 pieces of 15 um
#                   (p resistors above the axis, n below), bb joined across the axis; the bb0-3 stubs
#                   leave on the axis
#   zone A          XCI1 above the axis, XCI2 below, next to the bank so that the tank buses end there;
#                   their bottom plates (t1g/t2g) go out to the west edge on metal4 over the resistors
#   zone C (bank)   bit 0, 1, 2, 3 from west to east (the shortest d line to the smallest bit); each
#                   bit is whole 4.9 um unit MIMs with its differential switch on the axis between its
#                   p group (above) and n group (below)
#   south strip     the four bit inverters, each under its switch's gate line, with vdda, vss and the
#                   bb lines
# The tank buses (metal4, 3 um) run on the outer edge of each MIM half from XCI to the east edge.

# via1 + via2 stack (m1 - m2 - m3) at one point
proc bank_v12 {x y} { v1 $x $y; v2 $x $y }
# via3 (m3 - m4) at one point
proc bank_v3 {x y} {
  R m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# a generator cell at (x, y) with an orientation ("" = as drawn, "h" = mirrored east-west)
proc bank_place {gen x y orient args} {
  set c [magic::gencell_makecell sky130::$gen {*}$args]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  if {$orient eq ""} {
    getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  } else {
    getcell $c $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  }
}

proc sec_bank {ox oy} {
  # box: 110 um = resistors (20) + injection caps (16) + bank (65) + the east vss vertical and margins;
  # 56.2 um = south strip (34 um to the axis, set by the n resistor block's far links clearing the vss
  # rail) + the p resistor block (21.2 um) + the 1 um margin
  set Wd 110.0
  set Ht 56.2
  # axis: 34 um up, leaving the south strip (inverters, rails, bb lines) below the n half
  set Yc [expr {$oy + 34.0}]
  set ports [dict create]

  # ---------------- zone A: injection capacitors ----------------
  # 14 x 14 um MIM, mirrored (h) so that its bottom-plate via3 sits at the west, away from the tank bus;
  # centre 13.4 um off the axis: its top plate reaches the bus (15.4-18.4) and its cap stays clear of
  # the d lines and the bb columns near the axis; x: its cap 1.47 um (kit: 1.34) from bit 0's plate
  set xA [expr {$ox + 31.2}]
  foreach s {1 -1} {
    set yc [expr {$Yc + $s*13.4}]
    bank_place sky130_fd_pr__cap_mim_m3_1 $xA $yc h w 14 l 14
    # bottom plate out to the west edge: t1g / t2g stub (the divider's tail gates), metal4 from the
    # cap's via3 column, 1 um wide (the minimum: every fF here lowers the gates' share of the swing)
    R m4 $ox [expr {$yc - 0.5}] [expr {$xA - 7.6}] [expr {$yc + 0.5}]
  }
  dict set ports t1g [list [list m4 $ox [expr {$Yc + 12.9}] [expr {$ox + 1.5}] [expr {$Yc + 13.9}]]]
  dict set ports t2g [list [list m4 $ox [expr {$Yc - 13.9}] [expr {$ox + 1.5}] [expr {$Yc - 12.9}]]]

  # ---------------- tank buses ----------------
  # metal4, 3 um (tank AC current), from over XCI's top plate (it overlaps it) to the east edge; on the
  # outer edge of the MIM rows so that each column's top plate strip runs straight into it
  foreach s {1 -1} net {tank_p tank_n} {
    set y0 [expr {$Yc + $s*15.4}]; set y1 [expr {$Yc + $s*18.4}]
    R m4 [expr {$xA - 5.8}] [expr {min($y0,$y1)}] [expr {$ox + $Wd}] [expr {max($y0,$y1)}]
    dict set ports $net [list [list m4 [expr {$ox + $Wd - 2.0}] [expr {min($y0,$y1)}] [expr {$ox + $Wd}] [expr {max($y0,$y1)}]]]
  }

  # ---------------- zone B: drain-bias resistors ----------------
  # res_high_po_0p69, 16 pieces of l = 15 um a block (4 in series per 60 um resistor); the blocks sit
  # 0.6 um off the axis so that both terminals of every resistor face the axis; x: 3.35 um from the west
  # edge, leaving room for the bb stubs' fan-out
  set xB [expr {$ox + 13.3}]
  set pitch 1.17
  foreach s {1 -1} {
    bank_place sky130_fd_pr__res_high_po_0p69 $xB [expr {$Yc + $s*10.83}] "" l 15 nx 16 viagl 100
  }
  bank_px_init $xB $pitch
  # guard rings to vss: a metal1 column on the rings' west sides, down to the vss rail of the south strip
  R m1 [expr {$xB - 9.80}] [expr {$oy + 12.3}] [expr {$xB - 9.57}] [expr {$Yc + 19.0}]
  # resistor k (bit k) = pieces i0..i0+3 with i0 = 4 (3 - k): bit 0 eastmost, nearest its bit; bb at
  # piece i0, d at i0+3 (east end); links on metal1 at the pads
  for {set k 0} {$k < 4} {incr k} {
    set i0 [expr {4*(3-$k)}]
    set xa [bank_px $i0]; set xb [bank_px [expr {$i0+1}]]; set xc [bank_px [expr {$i0+2}]]; set xd [bank_px [expr {$i0+3}]]
    foreach s {1 -1} {
      # far-end links (i0, i0+1) and (i0+2, i0+3), near-end link (i0+1, i0+2)
      set f0 [expr {$Yc + $s*18.6}]; set f1 [expr {$Yc + $s*20.0}]
      R m1 [expr {$xa - 0.295}] [expr {min($f0,$f1)}] [expr {$xb + 0.295}] [expr {max($f0,$f1)}]
      R m1 [expr {$xc - 0.295}] [expr {min($f0,$f1)}] [expr {$xd + 0.295}] [expr {max($f0,$f1)}]
      set n0 [expr {$Yc + $s*1.6}]; set n1 [expr {$Yc + $s*3.0}]
      R m1 [expr {$xb - 0.295}] [expr {min($n0,$n1)}] [expr {$xc + 0.295}] [expr {max($n0,$n1)}]
      # d terminal: metal1 stub from the pad to this bit's d line (metal2), which runs east to the bank
      set yd [expr {$Yc + $s*[bank_ydw $k]}]
      R m1 [expr {$xd - 0.15}] [expr {min($Yc + $s*3.0, $yd)}] [expr {$xd + 0.15}] [expr {max($Yc + $s*3.0, $yd)}]
      v1 $xd $yd
      # bb terminal: via stack to the bb column (metal3), low on the pad, clear of the d lines
      bank_v12 $xa [expr {$Yc + $s*1.6}]
    }
  }

  # ---------------- zone C: the bank ----------------
  # unit 4.9 x 4.9 um MIM: metal3 6.76 x 5.3 um, pitch 7.96 (x) and 6.5 (y) inside a bit (the kit's
  # 1.2 um plate spacing); 2.0 um between bits; rows start 3.2 um off the axis, clear of the switch
  # bit 0 nearest the resistors: its d lines, which load the bit's unit alone, are the shortest and
  # pass under no other bit's plates (west to east 3, 2, 1, 0 gave d0 30 fF of wiring, 18 of it to
  # vss and d1 through a 96 um line)
  set groups {{0 1 1} {1 1 2} {2 2 2} {3 4 2}}
  set xl [expr {$ox + 40.4}]
  set xe [expr {$ox + 107.0}]
  foreach g $groups {
    lassign $g bit ncol nrow
    set xr [expr {$xl + $ncol*7.96 - 1.2}]
    set xm [expr {($xl + $xr)/2.0}]
    for {set j 0} {$j < $ncol} {incr j} {
      set xc [expr {$xl + 3.38 + 7.96*$j}]
      foreach s {1 -1} {
        for {set r 0} {$r < $nrow} {incr r} {
          bank_place sky130_fd_pr__cap_mim_m3_1 $xc [expr {$Yc + $s*(5.85 + 6.5*$r)}] "" w 4.9 l 4.9
        }
        # top plates: one 3 um metal4 strip a column (a tank net: 3 um; a column carries ~1.6 mA of
        # tank current at 5 GHz), over the caps' centres and 2.1 um clear of the bottom plates' via3
        # pads, into the bus
        set t0 [expr {$Yc + $s*5.85}]; set t1 [expr {$Yc + $s*15.6}]
        R m4 [expr {$xc - 2.23}] [expr {min($t0,$t1)}] [expr {$xc + 0.77}] [expr {max($t0,$t1)}]
      }
    }
    # bottom plates: a metal3 strap a bit and side over the switch's half (0.3 to 2.0 um off the axis:
    # the kit's 1.34 um from the first row's caps), joined to each column's units by a 0.31 um bridge
    # on the units' via3 edge (again 1.34 um from the caps); no fill between the units: metal3 near a
    # top plate's edge is tank capacitance (a solid plate cost ~0.35 fF a unit)
    set ptop [expr {3.2 + 6.5*($nrow-1) + 5.3}]
    foreach s {1 -1} {
      set p0 [expr {$Yc + $s*0.3}]; set p1 [expr {$Yc + $s*2.0}]
      R m3 $xl [expr {min($p0,$p1)}] $xr [expr {max($p0,$p1)}]
      for {set j 0} {$j < $ncol} {incr j} {
        set xc [expr {$xl + 3.38 + 7.96*$j}]
        set q0 [expr {$Yc + $s*1.9}]; set q1 [expr {$Yc + $s*($ptop - 0.5)}]
        R m3 [expr {$xc + 3.07}] [expr {min($q0,$q1)}] [expr {$xc + 3.38}] [expr {max($q0,$q1)}]
      }
      # this bit's d line (metal2, 0.2 um: bias only, no current) from its resistor at its own height
      # (bank_yd). Bits 0 and 1: in the band between the strap and the first row, under no plate,
      # down at the bit's west end into its strap; bits 2 and 3: under the first row, via2 up into
      # it between the first column's cap and its via3 (the kit keeps via2 0.1 um clear of a cap)
      set yd [expr {$Yc + $s*[bank_yd $bit]}]
      set xd [bank_px [expr {4*(3-$bit)+3}]]
      if {$bit == 1} {
        # west of the bank d1 runs 3.5 um off the axis, 0.95 um from d0, and steps into the band
        # just before bit 0
        set yw [expr {$Yc + $s*[bank_ydw 1]}]
        set xw [expr {$ox + 39.8}]
        R m2 [expr {$xd - 0.1}] [expr {$yw - 0.1}] [expr {$xw + 0.15}] [expr {$yw + 0.1}]
        R m2 [expr {$xw - 0.15}] [expr {min($yd,$yw) - 0.1}] [expr {$xw + 0.15}] [expr {max($yd,$yw) + 0.1}]
        set xd $xw
      }
      if {$bit < 2} {
        set xj [expr {$xl + 0.45}]
        R m2 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xj + 0.15}] [expr {$yd + 0.1}]
        set yj [expr {$Yc + $s*1.7}]
        R m2 [expr {$xj - 0.15}] [expr {min($yd,$yj) - 0.1}] [expr {$xj + 0.15}] [expr {max($yd,$yj) + 0.1}]
        v2 $xj $yj
      } else {
        R m2 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xl + 5.8}] [expr {$yd + 0.1}]
        v2 [expr {$xl + 5.58}] $yd
      }
    }
    # switch: nfet_01v8_lvt, 5 x 2^bit fingers of 4 um in one row (w = 20 nf = 5 m = 2^bit),
    # centred under its bit; drains (a strips, top half) to the p strap, sources (b, bottom) to the n
    set nf [expr {5 * (1 << $bit)}]
    set F [fet XSB$bit sky130_fd_pr__nfet_01v8_lvt $xm $Yc 4 0.15 $nf]
    set x0 [expr {$xm - $nf*0.48/2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
      set xi [expr {$x0 + $i*0.48}]
      # via2 between the strap's via1s (odd strips on the a bars, even on the b bars)
      foreach yy {1.65 0.75} {
        if {$i % 2 == 1} { v2 $xi [expr {$Yc + $yy}] } else { v2 $xi [expr {$Yc - $yy}] }
      }
    }
    # body ring's west side to the channel's vss lines (metal2, 3.5 um off the axis, both sides)
    set xk [dict get $F xk]
    R m1 [expr {$xk - 0.115}] [expr {$Yc - 3.68}] [expr {$xk + 0.115}] [expr {$Yc + 3.68}]
    v1 $xk [expr {$Yc + 3.5}]; v1 $xk [expr {$Yc - 3.5}]
    # gate: the helper's metal1 spine, a jog 3 um below the axis (under the ring's edge, clear of its
    # gate bar) to a column gap, then south on metal1 in the gap, under no top-plate strip, to the
    # inverter (bit 3: the gap between its columns 2 and 3; the others: the gap east of the bit)
    set xs [expr {[dict get $F xg] - 0.15}]
    if {$bit == 3} {
      set xg [expr {$xl + 3.38 + 7.96*2 + 3.98}]
    } else {
      set xg [expr {$xr + 1.0}]
    }
    R m1 $xs [expr {$Yc - 3.15}] [expr {$xs + 0.3}] [expr {$Yc - 2.0}]
    R m1 [expr {min($xs, $xg - 0.15)}] [expr {$Yc - 3.15}] [expr {max($xs + 0.3, $xg + 0.15)}] [expr {$Yc - 2.85}]
    R m1 [expr {$xg - 0.15}] [expr {$oy + 14.3}] [expr {$xg + 0.15}] [expr {$Yc - 2.85}]
    bank_v12 $xg [expr {$oy + 14.5}]
    # bit inverter under its gate line (static, minimum size): pfet below, nfet above
    bank_inv $bit $xg $oy
    set xl [expr {$xr + 2.0}]
  }
  # channel vss lines (0.4 um, no current: the switches' bodies), joined at the east end, east of every
  # d line, and taken down to the south vss rail
  foreach s {1 -1} {
    R m2 [expr {$ox + 40.6}] [expr {$Yc + $s*3.5 - 0.2}] [expr {$xe + 0.2}] [expr {$Yc + $s*3.5 + 0.2}]
  }
  R m2 [expr {$xe - 0.2}] [expr {$oy + 12.4}] [expr {$xe + 0.2}] [expr {$Yc + 3.7}]
  v1 $xe [expr {$oy + 12.6}]

  # ---------------- south strip: rails and bb lines ----------------
  # vdda rail (metal1, 1 um: the inverters draw no static current) from the west stub to the last pfet
  R m1 [expr {$ox + 1.0}] [expr {$oy + 1.2}] [expr {$ox + 99.0}] [expr {$oy + 2.2}]
  R m3 $ox [expr {$oy + 1.2}] [expr {$ox + 3.0}] [expr {$oy + 4.2}]
  foreach xx {1.5 2.3} { bank_v12 [expr {$ox + $xx}] [expr {$oy + 1.7}] }
  dict set ports vdda [list [list m3 $ox [expr {$oy + 1.2}] [expr {$ox + 3.0}] [expr {$oy + 4.2}]]]
  # vss rail (metal1) from the resistors' column to the east vertical, above the bb lines and 0.5 um
  # clear of XCI2's plate; 3 um stub to the south edge, under bit 0 (1.34 um clear of XCI2's cap)
  R m1 [expr {$xB - 9.80}] [expr {$oy + 12.3}] [expr {$xe + 0.3}] [expr {$oy + 12.9}]
  R m3 [expr {$ox + 40.5}] $oy [expr {$ox + 43.5}] [expr {$oy + 12.9}]
  foreach xx {41.2 42.0 42.8} { bank_v12 [expr {$ox + $xx}] [expr {$oy + 12.6}] }
  dict set ports vss [list [list m3 [expr {$ox + 40.5}] $oy [expr {$ox + 43.5}] [expr {$oy + 3.0}]]]

  # bb: from each inverter west on metal2 (bb3, the most eastern, highest: no crossings) to its
  # resistors' metal3 column, which rises through the n block and the axis to the p block
  set xinv [dict get $::bank_xinv]
  for {set k 0} {$k < 4} {incr k} {
    set yk [expr {$oy + 10.0 + 0.6*$k}]
    set xa [bank_px [expr {4*(3-$k)}]]
    set xi [dict get $xinv $k]
    R m2 [expr {$xa - 0.15}] [expr {$yk - 0.15}] [expr {$xi + 0.74}] [expr {$yk + 0.15}]
    R m2 [expr {$xi + 0.44}] [expr {$oy + 7.9}] [expr {$xi + 0.74}] [expr {$yk + 0.15}]
    v2 $xa $yk
    # (on metal1 over its own piece where it passes under the t2g stub, far from its metal4)
    R m3 [expr {$xa - 0.2}] [expr {$yk - 0.2}] [expr {$xa + 0.2}] [expr {$Yc - 16.0}]
    bank_v12 $xa [expr {$Yc - 16.0}]
    R m1 [expr {$xa - 0.15}] [expr {$Yc - 16.0}] [expr {$xa + 0.15}] [expr {$Yc - 10.0}]
    bank_v12 $xa [expr {$Yc - 10.0}]
    R m3 [expr {$xa - 0.2}] [expr {$Yc - 10.0}] [expr {$xa + 0.2}] [expr {$Yc + 1.8}]
    # on the axis: west on metal2, fanned out to 1 um metal4 stubs 3 um apart (the outer two turn
    # further east so that no line crosses another)
    set ya [expr {$Yc - 0.9 + 0.6*$k}]
    set ys [expr {$Yc + [lindex {-4.5 -1.5 1.5 4.5} $k]}]
    if {$k == 0 || $k == 3} {set xv [expr {$ox + 2.8}]} else {set xv [expr {$ox + 2.0}]}
    v2 $xa $ya
    R m2 [expr {$xv - 0.15}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$ya + 0.15}]
    R m2 [expr {$xv - 0.15}] [expr {min($ya,$ys) - 0.15}] [expr {$xv + 0.15}] [expr {max($ya,$ys) + 0.15}]
    v2 $xv $ys
    bank_v3 $xv $ys
    R m4 $ox [expr {$ys - 0.5}] [expr {$xv + 0.25}] [expr {$ys + 0.5}]
    dict set ports bb$k [list [list m4 $ox [expr {$ys - 0.5}] [expr {$ox + 1.5}] [expr {$ys + 0.5}]]]
    dict set ports b$k [list [list m3 [expr {$xi - 0.5}] $oy [expr {$xi + 0.5}] [expr {$oy + 3.0}]]]
  }
  return [dict create size [list $Wd $Ht] ports $ports]
}

# height of bit k's d line off the axis: bits 0, 1 in the band between the switch strap (to 2.0) and
# the vss line (3.3-3.7), 0.3 um apart; bits 2, 3 beyond the vss line, under the first row
proc bank_yd {k} { return [lindex {2.35 2.85 4.3 5.0} $k] }
# ... and west of the bank (no vss line there), spread
proc bank_ydw {k} { return [lindex {2.35 3.5 4.3 5.0} $k] }
# piece x of the resistor blocks
proc bank_px_init {xB pitch} { set ::bank_xB $xB; set ::bank_pitch $pitch; set ::bank_xinv [dict create] }
proc bank_px {i} { return [expr {$::bank_xB + ($i - 7.5)*$::bank_pitch}] }

# bit inverter N at gate x = x, in the south strip (pfet centre oy+4.0, nfet oy+7.9)
proc bank_inv {bit x oy} {
  set yp [expr {$oy + 4.0}]; set yn [expr {$oy + 7.9}]
  place XIP$bit sky130_fd_pr__pfet_01v8 $x $yp w 1 l 0.15 nf 1 viagl 100
  place XIN$bit sky130_fd_pr__nfet_01v8 $x $yn w 0.5 l 0.15 nf 1 viagl 100
  # sources (west strips) to their body ring's west side
  R m1 [expr {$x - 0.905}] [expr {$yp - 0.15}] [expr {$x - 0.105}] [expr {$yp + 0.15}]
  R m1 [expr {$x - 0.905}] [expr {$yn - 0.15}] [expr {$x - 0.105}] [expr {$yn + 0.15}]
  # pfet ring (well) down to the vdda rail, nfet ring up to the vss rail
  R m1 [expr {$x - 0.905}] [expr {$oy + 1.7}] [expr {$x - 0.675}] $yp
  R m1 [expr {$x - 0.905}] $yn [expr {$x - 0.675}] [expr {$oy + 12.6}]
  # gate: pfet's north contact to nfet's south contact, via stack to the b column (metal3)
  R m1 [expr {$x - 0.145}] [expr {$yp + 0.705}] [expr {$x + 0.145}] [expr {$yn - 0.41}]
  bank_v12 $x [expr {$oy + 6.1}]
  # b: 1 um stub at the south edge (the port), then a 0.4 um metal3 column (no current) past the gate
  # to the via stack where the switch's gate line (metal1) comes down, below the n tank bus
  R m3 [expr {$x - 0.2}] [expr {$oy + 0.0}] [expr {$x + 0.2}] [expr {$oy + 14.7}]
  R m3 [expr {$x - 0.5}] [expr {$oy + 0.0}] [expr {$x + 0.5}] [expr {$oy + 3.0}]
  # unused gate contacts (pfet south, nfet north) grown to metal1's minimum area
  R m1 [expr {$x - 0.145}] [expr {$yp - 1.035}] [expr {$x + 0.145}] [expr {$yp - 0.705}]
  R m1 [expr {$x - 0.145}] [expr {$yn + 0.41}] [expr {$x + 0.145}] [expr {$yn + 0.74}]
  # output: both drains (east strips, whole height) joined on metal1 0.165 um east of them, via1 to the
  # bb strap (metal2)
  R m1 [expr {$x + 0.105}] [expr {$yp - 0.5}] [expr {$x + 0.72}] [expr {$yp + 0.5}]
  R m1 [expr {$x + 0.105}] [expr {$yn - 0.25}] [expr {$x + 0.72}] [expr {$yn + 0.25}]
  R m1 [expr {$x + 0.50}] [expr {$yp - 0.5}] [expr {$x + 0.72}] [expr {$yn + 0.25}]
  v1 [expr {$x + 0.59}] $yn
  dict set ::bank_xinv $bit $x
}

# ======== section ilfd ========
# sec_ilfd: the stack's ring ILFD (two clocked latches), its bank copy and the 2 x 25 x 25 um
# centre-tap capacitor, drawn from the kit's generators. One procedure, sec_ilfd {ox oy}.
#
# Floor plan (y up; two stage columns, stage 1 = I at the west, stage 2 = Q at the east, each
# mirror-symmetric about its own vertical axis: the p side of a stage is west of its axis):
#   y   0 -   7  bit buses: bb0..bb3 and b0..b3 (m2); port stubs on the south edge
#   y   7 -  25  bank copy: the 1.5 um MIM columns over the drain resistors (0p69, 5 series pieces
#                of l 12 a resistor, 20 pieces a side in one ring), switch stack on the axis
#   y  21 -  28  div bar (m4), r-node tracks (m2) over the resistors' top ends, t1g / t2g tracks
#   y  28 -  40  tails (input-pair tail west, cross-pair tail east)
#   y  40 -  70  input pair, gate channel (g1p g2p g1n g2n), cross-coupled pair; 20 um coupling
#                MIMs at both sides with their top plates (div) facing the div trunks
#   y  70 - 110  loads, ctap bus (m4), centre-tap MIM with the gate-bias resistors beside it
# The div nets run on m4 trunks 8 um either side of each axis, from the loads straight down past the
# pairs and the bank copy to the south edge (high metal, symmetric); the tails' vss returns on an m4
# trunk on the axis, which goes on up over the core to the centre-tap MIM's bottom plate.


# ---- helpers (prefix ilfd_) ----
# via3 with m3/m4 pads (cut 0.2 + enclosures, drawn as Magic's 0.32 contact)
proc ilfd_v3 {x y} {
  # pads 0.5 um square: the metal3/metal4 minimum area (0.24 um2) on a lone stack
  R m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a via stack from m1 (1), m2 (2) or m3 (3) up to m2..m4 at one point
proc ilfd_stack {x y from to} {
  if {$from <= 1 && $to >= 2} { v1 $x $y }
  if {$from <= 2 && $to >= 3} { v2 $x $y }
  if {$from <= 3 && $to >= 4} { ilfd_v3 $x $y }
}
# place a generator cell, optionally mirrored left-right (orientation h) about its origin
proc ilfd_place {inst gen x y flip args} {
  set c [magic::gencell_makecell sky130::$gen {*}$args]
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  if {$flip} {
    getcell $c h child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  } else {
    getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  }
  identify $inst
  return $inst
}
# MOS device with strapped fingers, either hand. par: which strips are "a" (i % 2 == par);
# sa / sg: side (+1 east, -1 west) of the a spine (b spine opposite) and of the m1 gate spine;
# vg: guard-ring sides that get metal1 (l r t b). a strips are strapped in the top half of the
# fingers, b strips in the bottom half (m2 bars, 0.9 um apart, as the shared fet helper does).
proc ilfd_fet {inst gen x y w l nf par sa sg vg {flip 0}} {
  set a {}
  # vg names the sides as drawn; a mirrored cell gets the generator's other side
  foreach s $vg { if {$flip} {set s [string map {l r r l} $s]}; lappend a viag$s 100 }
  ilfd_place $inst $gen $x $y $flip w $w l $l nf $nf {*}$a
  set p [fpitch $l]
  set x0 [expr {$x - $nf*$p/2.0}]
  set x1 [expr {$x + $nf*$p/2.0}]
  set rx [expr {$nf*$p/2.0 + 0.655}]
  set ry [expr {$w/2.0 + 0.87}]
  # gate: m1 bars over the poly contacts above and below the fingers, joined by a spine
  set xg [expr {$x + $sg*($rx + 0.5)}]
  set gt0 [expr {$y + $w/2.0 + 0.21}]; set gt1 [expr {$y + $w/2.0 + 0.39}]
  set gb0 [expr {$y - $w/2.0 - 0.39}]; set gb1 [expr {$y - $w/2.0 - 0.21}]
  if {$sg > 0} { set bx0 [expr {$x0 + 0.3}]; set bx1 [expr {$xg + 0.15}] } else { set bx0 [expr {$xg - 0.15}]; set bx1 [expr {$x1 - 0.3}] }
  R m1 $bx0 $gt0 $bx1 $gt1
  R m1 $bx0 $gb0 $bx1 $gb1
  R m1 [expr {$xg - 0.15}] $gb0 [expr {$xg + 0.15}] $gt1
  # straps
  if {$w >= 2.0} {
    set n [expr {max(1, int(($w/2.0 - 0.2) / 0.9))}]
    set ya {}; set yb {}
    for {set k 0} {$k < $n} {incr k} {
      lappend ya [expr {$y + $w/2.0 - 0.35 - $k*0.9}]
      lappend yb [expr {$y - $w/2.0 + 0.35 + $k*0.9}]
    }
  } else {
    set ya [list [expr {$y + 0.25*$w}]]; set yb [list [expr {$y - 0.25*$w}]]
  }
  set xsa [expr {$x + $sa*($rx + 0.9)}]
  set xsb [expr {$x - $sa*($rx + 0.9)}]
  for {set i 0} {$i <= $nf} {incr i} {
    set xi [expr {$x0 + $i*$p}]
    if {$i % 2 == $par} {set ys $ya} else {set ys $yb}
    foreach yy $ys { v1 $xi $yy }
  }
  foreach yy $ya {
    if {$sa > 0} { R m2 [expr {$x0 - 0.18}] [expr {$yy - 0.15}] [expr {$xsa + 0.3}] [expr {$yy + 0.15}] } \
    else { R m2 [expr {$xsa - 0.3}] [expr {$yy - 0.15}] [expr {$x1 + 0.18}] [expr {$yy + 0.15}] }
  }
  foreach yy $yb {
    if {$sa < 0} { R m2 [expr {$x0 - 0.18}] [expr {$yy - 0.15}] [expr {$xsb + 0.3}] [expr {$yy + 0.15}] } \
    else { R m2 [expr {$xsb - 0.3}] [expr {$yy - 0.15}] [expr {$x1 + 0.18}] [expr {$yy + 0.15}] }
  }
  set ya0 [expr {[tcl::mathfunc::min {*}$ya] - 0.15}]; set ya1 [expr {[tcl::mathfunc::max {*}$ya] + 0.15}]
  set yb0 [expr {[tcl::mathfunc::min {*}$yb] - 0.15}]; set yb1 [expr {[tcl::mathfunc::max {*}$yb] + 0.15}]
  if {$w >= 2.0} {
    R m2 [expr {$xsa - 0.3}] $ya0 [expr {$xsa + 0.3}] $ya1
    R m2 [expr {$xsb - 0.3}] $yb0 [expr {$xsb + 0.3}] $yb1
  }
  return [dict create xa $xsa xb $xsb ya $ya yb $yb ya0 $ya0 ya1 $ya1 yb0 $yb0 yb1 $yb1 xg $xg \
     gt [expr {($gt0+$gt1)/2.0}] gb [expr {($gb0+$gb1)/2.0}] rx $rx ry $ry x0 $x0 x1 $x1]
}
# mirrored x: u is a west-side (p side) offset from the stage axis X, s = -1 west, +1 east
proc ilfd_x {X s u} { return [expr {$X - $s*$u}] }
# rectangle given by its west-side offsets u1 < u2, mirrored to the east for s = +1
proc ilfd_RS {layer X s u1 y1 u2 y2} {
  if {$s < 0} { R $layer [expr {$X+$u1}] $y1 [expr {$X+$u2}] $y2 } else { R $layer [expr {$X-$u2}] $y1 [expr {$X-$u1}] $y2 }
}

# ---- one stage column about the axis X ----
# nets: k = 1 (I) or 2 (Q). Only the ports are labelled; the nets below are for the reader.
proc ilfd_stage {k X oy} {
  upvar 1 Y Y
  # y levels (absolute, um). The core (tails and up) is counted from c = oy - 17.2: its numbers
  # date from a first drawing that gave the drain resistors a band of their own under the bank
  set c [expr {$oy - 17.2}]
  set yT [expr {$c + 51.3}]   ;# tails
  set yI [expr {$c + 63.4}]   ;# input pair
  set yL [expr {$c + 80.7}]   ;# cross-coupled pair
  set yLd [expr {$c + 91.2}]  ;# loads (centre)
  # the loads' length (design/stack.spice XRL*) and how far each end sits inside where a 3 um
  # piece's ends were, so that the contacts, straps and ring ties below follow the length
  set lLd 1.8
  set dLd [expr {(3.0 - $lLd) / 2.0}]
  set yCT [expr {$c + 113.5}] ;# centre-tap MIM and the gate-bias resistors
  set yCC [expr {$c + 72.3}]  ;# coupling MIMs, centred on the gate channel
  set yR [expr {$oy + 16.2}]   ;# bank-copy resistors, under the bank-copy MIM columns
  set ytop [expr {$oy + 20.4}] ;# top edge of the bank-copy MIM columns (top-aligned)
  set ysw [list [expr {$oy+10.7}] [expr {$oy+13.8}] [expr {$oy+16.9}] [expr {$oy+20.0}]] ;# switch rows, bit 0..3
  set ydiv [expr {$oy + 21.3}] ;# div bar over the bank columns (m4)
  set yvt [expr {$c + 69.8}]  ;# local vss track in the gate channel
  set gy [dict get $Y g]
  set ty [dict get $Y t]

  # stage nets (p side west): gate nets of the input row, the cross row, and the coupling MIMs' bottoms
  if {$k == 1} {
    set gI {-1 g1n 1 g1p}; set gL {-1 g2n 1 g2p}; set gC {-1 g2p 1 g2n}; set tT {-1 t1g 1 t2g}
  } else {
    set gI {-1 g2n 1 g2p}; set gL {-1 g1p 1 g1n}; set gC {-1 g1n 1 g1p}; set tT {-1 t2g 1 t1g}
  }
  set n [expr {$k}]
  foreach s {-1 1} {
    if {$s < 0} {set sd P; set sdn B; set fl 0} else {set sd N; set sdn A; set fl 1}

    # tails, w 70 = 7 x 10 um: drains (s net) on the inner spines, sources (vss) on the outer ones;
    # the input tail west, the cross-pair tail east, 7.6 um apart so the s nets rise on m3 side by side
    set tn [expr {$s < 0 ? "XT$n" : "XT${n}B"}]
    set D [ilfd_fet $tn sky130_fd_pr__nfet_01v8_lvt [ilfd_x $X $s -3.8] $yT 10 0.15 7 [expr {$s<0?0:1}] [expr {-$s}] [expr {-$s}] [expr {$s<0?"l":"r"}] $fl]
    # source spine widened to 0.75 um (~2.8 mA peak) and its vias down to the vss bar (m3)
    ilfd_RS m2 $X $s -7.485 [dict get $D yb0] -6.735 [dict get $D yb1]
    # (m3 strip over it with six via2s: ~0.45 mA a via at the tail's ~2.8 mA peak)
    ilfd_RS m3 $X $s -7.45 [expr {$c+46.6}] -6.75 [expr {$c+50.3}]
    foreach yy {46.95 47.6 48.25 48.9 49.55 50.2} { v2 [ilfd_x $X $s -7.035] [expr {$c+$yy}] }
    # guard ring tied to the source bars (vss) where they cross the ring's metal1 side
    foreach yy [dict get $D yb] { v1 [ilfd_x $X $s [expr {-3.8 - [dict get $D rx] + 0.085}]] $yy }
    # drain: vias from the inner a spine to the s net's m3 riser
    foreach yy [dict get $D ya] { v2 [dict get $D xa] $yy }
    # gate: the inner spine runs down to its tail-gate track (t1g or t2g)
    set tnet [dict get $tT $s]
    set xg [dict get $D xg]
    R m1 [expr {$xg-0.15}] [expr {[dict get $ty $tnet]-0.2}] [expr {$xg+0.15}] [dict get $D gb]
    v1 $xg [dict get $ty $tnet]

    # input pair, 50 = 5 x 10 um: drains on the outer spines (toward the div trunks), sources inner
    set D [ilfd_fet XI${n}$sdn sky130_fd_pr__nfet_01v8_lvt [ilfd_x $X $s -3.36] $yI 10 0.15 5 [expr {$s<0?0:1}] $s $s t $fl]
    dict set DI $s $D
    # drain to the div trunk at u = -8 (via2 + via3)
    foreach yy [dict get $D ya] {
      ilfd_RS m2 $X $s -8.15 [expr {$yy-0.15}] -6.115 [expr {$yy+0.15}]
      v2 [ilfd_x $X $s -8.0] $yy; ilfd_v3 [ilfd_x $X $s -8.0] $yy
    }
    # gate: outer spine up to its gate track
    set gnet [dict get $gI $s]; set xg [dict get $D xg]
    R m1 [expr {$xg-0.15}] [dict get $D gt] [expr {$xg+0.15}] [expr {[dict get $gy $gnet]+0.2}]
    v1 $xg [dict get $gy $gnet]
    # ring (top side on m1) to the local vss track
    ilfd_RS m1 $X $s -4.53 [expr {$yI + 5.6}] -4.27 $yvt
    v1 [ilfd_x $X $s -4.4] $yvt

    # cross-coupled pair, 60 = 6 x 10 um: the four-strip side (source, as = 11.6) inner, drains outer
    set D [ilfd_fet XL${n}$sdn sky130_fd_pr__nfet_01v8_lvt [ilfd_x $X $s -3.6] $yL 10 0.15 6 0 [expr {-$s}] $s {t b} $fl]
    dict set DL $s $D
    foreach yy [list [expr {$yL-4.65}] [expr {$yL-2.85}] [expr {$yL-1.05}]] {
      ilfd_RS m2 $X $s -8.15 [expr {$yy-0.15}] -6.595 [expr {$yy+0.15}]
      v2 [ilfd_x $X $s -8.0] $yy; ilfd_v3 [ilfd_x $X $s -8.0] $yy
    }
    set gnet [dict get $gL $s]; set xg [dict get $D xg]
    R m1 [expr {$xg-0.15}] [expr {[dict get $gy $gnet]-0.2}] [expr {$xg+0.15}] [dict get $D gb]
    v1 $xg [dict get $gy $gnet]
    # ring bottom (m1) down across the gate tracks to the local vss track; ring top joined to the loads' ring
    ilfd_RS m1 $X $s -2.63 [expr {$yvt-0.1}] -2.37 [expr {$yL - 5.7}]
    v1 [ilfd_x $X $s -2.5] $yvt
    ilfd_RS m1 $X $s -5.5 [expr {$yL + 5.7}] -1.7 [expr {$yLd - 3.95 + $dLd}]

    # local vss track joined to the tails' source spines by an m1 riser beside the pairs
    ilfd_RS m1 $X $s -7.4 [expr {$c+48.8}] -7.0 [expr {$yvt+0.18}]
    v1 [ilfd_x $X $s -7.2] [expr {$c+49.0}]
    v1 [ilfd_x $X $s -7.2] $yvt

    # coupling MIM 20 x 20 (XCC): top plate (div) faces the trunk, bottom plate (gate net) outside;
    # its cap edge 1.4 um from the trunk's via pads (capm.11: 1.34 um to unrelated metal3)
    if {$k == 1} { set cn [expr {$s<0 ? "XCC1" : "XCC2"}] } else { set cn [expr {$s<0 ? "XCC4" : "XCC3"}] }
    set xc [ilfd_x $X $s -20.35]
    ilfd_place $cn sky130_fd_pr__cap_mim_m3_1 $xc $yCC [expr {$s<0}] w 20 l 20
    # top plate to the div trunk (m4 bridge)
    ilfd_RS m4 $X $s -10.1 [expr {$yCC-1.5}] -7.5 [expr {$yCC+1.5}]
    # bottom plate: m3 tab at its inner edge onto its gate track (in the gate channel, under the
    # top plate's bridge: the tracks then span only the cores, 83 um instead of 127 um)
    set cg [dict get $gC $s]
    ilfd_RS m3 $X $s -9.55 [expr {[dict get $gy $cg]-0.2}] -8.7 [expr {[dict get $gy $cg]+0.2}]
    v2 [ilfd_x $X $s -8.95] [dict get $gy $cg]
    # the same bottom plate up to its bias resistor's top end (m3 tab, 0.4 um, beside the resistor)
    ilfd_RS m3 $X $s -18.1 [expr {$yCC+10.0}] -17.7 [expr {$yCT+9.3}]
    ilfd_RS m3 $X $s -18.1 [expr {$yCT+8.9}] -16.8 [expr {$yCT+9.3}]
    v2 [ilfd_x $X $s -17.0] [expr {$yCT+9.1}]; v1 [ilfd_x $X $s -17.0] [expr {$yCT+9.1}]

    # gate bias resistor (XRG, 0p69 l 16): bottom end to ctap (m4 down to the bus), top end to the gate net
    if {$k == 1} { set rn [expr {$s<0 ? "XRG2P" : "XRG2N"}] } else { set rn [expr {$s<0 ? "XRG1N" : "XRG1P"}] }
    ilfd_place $rn sky130_fd_pr__res_high_po_0p69 [ilfd_x $X $s -17.0] $yCT 0 l 16 viagl 100 viagr 100
    ilfd_stack [ilfd_x $X $s -17.0] [expr {$yCT-9.1}] 1 4
    ilfd_RS m4 $X $s -17.6 [expr {$c+99.8}] -16.4 [expr {$yCT-8.8}]
    # guard ring (inner side) to the centre-tap MIM's bottom plate (vss, m3)
    set xr [ilfd_x $X $s [expr {-17.0 + 0.995 - 0.085}]]
    R m1 [expr {$xr-0.13}] [expr {$yCT-0.3}] [expr {$xr+0.13}] [expr {$yCT+0.3}]
    v1 $xr $yCT; v2 $xr $yCT
    ilfd_RS m3 $X $s -16.3 [expr {$yCT-0.25}] -13.2 [expr {$yCT+0.25}]

    # stage 2 only: the tail-gate bias resistors XRI1 (t1g, west) and XRI2 (t2g, east) beside them:
    # top end to ctap (m4 down to the bus), bottom end to the tail-gate track (m1 riser)
    if {$k == 2} {
      set rn [expr {$s<0 ? "XRI1" : "XRI2"}]; set tnet [expr {$s<0 ? "t1g" : "t2g"}]
      ilfd_place $rn sky130_fd_pr__res_high_po_0p69 [ilfd_x $X $s -21.5] $yCT 0 l 16 viagl 100 viagr 100
      ilfd_stack [ilfd_x $X $s -21.5] [expr {$yCT+9.1}] 1 4
      ilfd_RS m4 $X $s -22.1 [expr {$c+99.8}] -20.9 [expr {$yCT+9.4}]
      ilfd_RS m1 $X $s -21.65 [expr {[dict get $ty $tnet]-0.2}] -21.35 [expr {$yCT-9.1}]
      v1 [ilfd_x $X $s -21.5] [dict get $ty $tnet]
      # its ring joined to the XRG ring (m1 bridge between the facing sides)
      ilfd_RS m1 $X $s -20.6 [expr {$yCT-0.25}] -17.9 [expr {$yCT+0.25}]
    }

    # loads: bottom end of each 5p73 piece (div) to the trunk; top end up to the ctap bus
    # (1.3 mA a load: ten via1s, two via2/via3 pairs into the trunk; five stacks at the top end)
    foreach u {-1.0 -2.1 -3.2 -4.3 -5.4} { foreach dy {-2.9 -2.1} { v1 [ilfd_x $X $s $u] [expr {$yLd+$dy+$dLd}] } }
    ilfd_RS m2 $X $s -8.15 [expr {$yLd-3.2+$dLd}] -0.8 [expr {$yLd-1.8+$dLd}]
    foreach dy {-2.9 -2.1} { v2 [ilfd_x $X $s -8.0] [expr {$yLd+$dy+$dLd}]; ilfd_v3 [ilfd_x $X $s -8.0] [expr {$yLd+$dy+$dLd}] }
    foreach u {-1.0 -2.1 -3.2 -4.3 -5.4} {
      v1 [ilfd_x $X $s $u] [expr {$yLd+3.0-$dLd}]
      ilfd_RS m2 $X $s [expr {$u-0.14}] [expr {$yLd+2.8-$dLd}] [expr {$u+0.14}] [expr {$c+96.4}]
      v2 [ilfd_x $X $s $u] [expr {$c+96.2}]; ilfd_v3 [ilfd_x $X $s $u] [expr {$c+96.2}]
    }

    # div trunk (m4, 1 um): pairs and load down past the tails and the bank to the south edge
    ilfd_RS m4 $X $s -8.5 $oy -7.5 [expr {$yLd-1.8+$dLd}]

    # ---- bank copy, p columns west (bottom-plate strip inner), n columns mirrored ----
    # columns: j = 0 bit 0 (1 unit), 1 bit 1 (2), 2 bit 2 (4), 3 and 4 bit 3 (4 + 4), pitch 4.56
    set bitname [expr {$s<0 ? "P" : "N"}]
    foreach {j ny} {0 1 1 2 2 4 3 4 4 4} {
      set bit [lindex {0 1 2 3 3} $j]
      set u [expr {-10.6 - 4.56*$j}]
      if {$ny == 1} {set yc [expr {$ytop - 0.95}]} elseif {$ny == 2} {set yc [expr {$ytop - 2.5}]} else {set yc [expr {$ytop - 5.6}]}
      set inst XCR${n}${bit}${bitname}
      if {$j == 4} {set inst XCR${n}3${bitname}_b}
      ilfd_place $inst sky130_fd_pr__cap_mim_m3_1 [ilfd_x $X $s $u] $yc [expr {$s>0}] w 1.5 l 1.5 ny $ny
      # top-plate strip up to the div bar
      ilfd_RS m4 $X $s [expr {$u-0.99}] [expr {$yc}] [expr {$u-0.47}] [expr {$ydiv+0.3}]
      # bottom plate: m3 tab up from the top unit, under the div bar, to the bit's r track
      ilfd_RS m3 $X $s [expr {$u-0.25}] [expr {$ytop-0.3}] [expr {$u+0.25}] [expr {[dict get $Y r $bit]+0.2}]
      v2 [ilfd_x $X $s $u] [dict get $Y r $bit]
    }
    # div bar over the columns, joined to the trunk
    ilfd_RS m4 $X $s [expr {-10.6-4.56*4-0.99}] $ydiv -7.5 [expr {$ydiv+1.2}]

    # ---- bank-copy drain resistors: 5 pieces of l 12 in series each (60 um), 20 pieces a side in
    # one ring under that side's MIM columns (poly and m1 under m3: the band costs no height) ----
    # group per bit (outer to inner: bit 3, 2, 1, 0); r end at the top of the group's outer piece,
    # bb end at the bottom of its inner piece
    set rn [expr {$s<0 ? "XRR${k}_p" : "XRR${k}_n"}]
    ilfd_place $rn sky130_fd_pr__res_high_po_0p69 [ilfd_x $X $s -17.11] $yR 0 l 12 nx 20 viagl 100 viagr 100
    foreach bit {3 2 1 0} g {0 1 2 3} {
      set i0 [expr {5*$g}]
      set xp {}
      for {set i $i0} {$i < $i0+5} {incr i} { lappend xp [expr {-28.225 + 1.17*$i}] }
      # series links: bottom 0-1, top 1-2, bottom 2-3, top 3-4
      foreach a {0 1 2 3} {
        set ua [lindex $xp $a]; set ub [lindex $xp [expr {$a+1}]]
        if {$a % 2 == 0} {set yy [expr {$yR-7.0}]} else {set yy [expr {$yR+7.0}]}
        ilfd_RS m1 $X $s [expr {$ua-0.25}] [expr {$yy-0.4}] [expr {$ub+0.25}] [expr {$yy+0.4}]
      }
      # r end: m1 riser to the r track
      set ur [lindex $xp 0]
      ilfd_RS m1 $X $s [expr {$ur-0.15}] [expr {min($yR+7.0, [dict get $Y r $bit]-0.18)}] [expr {$ur+0.15}] [expr {max($yR+7.0, [dict get $Y r $bit]+0.18)}]
      v1 [ilfd_x $X $s $ur] [dict get $Y r $bit]
      # bb end: m1 drop to the bb track
      set ub [lindex $xp 4]
      ilfd_RS m1 $X $s [expr {$ub-0.15}] [expr {[dict get $Y bb $bit]-0.18}] [expr {$ub+0.15}] [expr {$yR-7.0}]
      v1 [ilfd_x $X $s $ub] [dict get $Y bb $bit]
      # r track: from the switch riser out past the tab and the resistor end
      set xv [expr {-4.6 - 0.7*$bit}]
      set uo [expr {min(-10.6 - 4.56*[lindex {0 1 2 4} $bit], $ur)}]
      ilfd_RS m2 $X $s [expr {$uo-0.2}] [expr {[dict get $Y r $bit]-0.15}] [expr {$xv+0.2}] [expr {[dict get $Y r $bit]+0.15}]
    }

    # ---- switch stack (both sides drawn per row below) ----
  }

  # ---- things on the axis ----
  # s nets: m3 risers from the tails' inner spines to the pairs' source spines (1.2 um each)
  R m3 [expr {$X-1.4}] [expr {$yT+0.7}] [expr {$X-0.2}] [expr {$yI-0.9}]
  R m3 [expr {$X+0.2}] [expr {$yT+0.7}] [expr {$X+1.4}] [expr {$yL+4.9}]
  set D [dict get $DI -1]
  foreach yy [dict get $D yb] { v2 [dict get $D xb] $yy; R m2 [expr {$X-0.9}] [expr {$yy-0.15}] [expr {$X+0.9}] [expr {$yy+0.15}] }
  set D [dict get $DL 1]
  foreach yy [dict get $D ya] { v2 [dict get $D xa] $yy; R m2 [expr {$X-0.9}] [expr {$yy-0.15}] [expr {$X+0.9}] [expr {$yy+0.15}] }
  # local vss track in the gate channel
  R m2 [expr {$X-7.4}] [expr {$yvt-0.15}] [expr {$X+7.4}] [expr {$yvt+0.15}]
  # tails' vss bar (m3) and the vss trunk (m4, 3 um) down to the south edge
  R m3 [expr {$X-7.6}] [expr {$c+46.6}] [expr {$X+7.6}] [expr {$c+48.7}]
  R m4 [expr {$X-1.5}] $oy [expr {$X+1.5}] [expr {$c+48.7}]
  # nine via3s onto the trunk for the stage's ~2.8 mA
  foreach xx {-0.8 0.0 0.8} { foreach yy {46.95 47.65 48.35} { ilfd_v3 [expr {$X+$xx}] [expr {$c+$yy}] } }

  # loads: two 5p73 pieces of length lLd in one guard ring (p west, n east), ring on m1 on top and bottom
  ilfd_place XRL${k}_pair sky130_fd_pr__res_high_po_5p73 $X $yLd 0 l $lLd nx 2 viagt 100 viagb 100
  # centre-tap MIM (one of XCT's two units), top plate to the ctap bus, bottom plate (vss)
  # down to the loads' ring (the ring ties of the upper part of the stage)
  ilfd_place XCT_$k sky130_fd_pr__cap_mim_m3_1 $X $yCT 0 w 25 l 25
  R m4 [expr {$X-12.5}] [expr {$c+100.1}] [expr {$X+11.0}] [expr {$yCT-12.0}]
  # (its return to the tails' vss: an m4 trunk up the axis over the core, under the ctap bus on m3;
  # through the rings alone, li sides, it would have been several hundred ohms)
  R m3 [expr {$X-0.4}] [expr {$c+94.25}] [expr {$X+0.4}] [expr {$yCT-12.5}]
  ilfd_v3 $X [expr {$c+94.5}]; ilfd_v3 $X [expr {$c+95.1}]
  R m4 [expr {$X-0.75}] [expr {$c+48.0}] [expr {$X+0.75}] [expr {$c+95.35}]
  v2 $X [expr {$c+95.75}]; v1 $X [expr {$c+95.75}]
  R m1 [expr {$X-0.13}] [expr {$yLd+3.95-$dLd}] [expr {$X+0.13}] [expr {$c+95.8}]


  # switch stack on the axis: bit 0 one 1-um finger centred; bits 1..3 two devices of 2^(N-1)
  # fingers mirrored about the axis (p strips and n strips mirror-symmetric), gate spine shared on
  # the axis; p strips strapped at the top bar (m2, to the west), n strips at the bottom bar (east)
  foreach bit {0 1 2 3} {
    set yy [lindex $ysw $bit]
    set xv [expr {4.6 + 0.7*$bit}]
    set xb [lindex {-2.1 -1.4 1.4 2.1} $bit]
    if {$bit == 0} {
      set D [ilfd_fet XSR${k}0 sky130_fd_pr__nfet_01v8_lvt $X $yy 1 0.15 1 0 1 1 {t b}]
      set xgv [expr {$X + 0.8}]
      set pl [dict get $D x0]; set pr [dict get $D x0]; set nl [dict get $D x1]; set nr [dict get $D x1]
    } else {
      set nf [expr {1 << ($bit-1)}]
      set rx [expr {$nf*0.48/2.0 + 0.655}]
      set d [expr {$rx + 0.5}]
      # west device: even strips p (top), odd n; east device: the mirror image
      set DW [ilfd_fet XSR${k}${bit}_w sky130_fd_pr__nfet_01v8_lvt [expr {$X-$d}] $yy 1 0.15 $nf 0 1 1 {t b}]
      set DE [ilfd_fet XSR${k}${bit}_e sky130_fd_pr__nfet_01v8_lvt [expr {$X+$d}] $yy 1 0.15 $nf [expr {$nf%2==0 ? 1 : 0}] -1 -1 {t b} 1]
      set xgv $X
      set pl [dict get $DW x0]; set nr [dict get $DE x1]
    }
    # bars: p from the west riser to the east end, n from the west end to the east riser
    R m2 [expr {$X-$xv-0.2}] [expr {$yy+0.1}] [expr {$X+$xv-0.9}] [expr {$yy+0.4}]
    R m2 [expr {$X-$xv+0.9}] [expr {$yy-0.4}] [expr {$X+$xv+0.2}] [expr {$yy-0.1}]
    v2 [expr {$X-$xv}] [expr {$yy+0.25}]
    v2 [expr {$X+$xv}] [expr {$yy-0.25}]
    # (risers up to the r tracks over the drain resistors' top ends)
    R m3 [expr {$X-$xv-0.15}] [expr {$yy+0.05}] [expr {$X-$xv+0.15}] [expr {[dict get $Y r $bit]+0.2}]
    R m3 [expr {$X+$xv-0.15}] [expr {$yy-0.45}] [expr {$X+$xv+0.15}] [expr {[dict get $Y r $bit]+0.2}]
    v2 [expr {$X-$xv}] [dict get $Y r $bit]
    v2 [expr {$X+$xv}] [dict get $Y r $bit]
    # gate: via on the top gate bar, m2 to the bit's riser (m3) down to its b track
    v1 $xgv [expr {$yy+0.8}]
    R m2 [expr {min($xgv,$X+$xb)-0.15}] [expr {$yy+0.65}] [expr {max($xgv,$X+$xb)+0.15}] [expr {$yy+0.95}]
    v2 [expr {$X+$xb}] [expr {$yy+0.8}]
    R m3 [expr {$X+$xb-0.15}] [expr {[dict get $Y b $bit]-0.2}] [expr {$X+$xb+0.15}] [expr {$yy+0.8}]
    v2 [expr {$X+$xb}] [dict get $Y b $bit]
  }
  # ring ties between the switch rows (m1), out to the drain resistors' rings on both sides,
  # and from the top row to the vss trunk
  foreach {a b hw} {0 1 5.15 1 2 5.15 2 3 5.15} {
    R m1 [expr {$X-$hw}] [expr {[lindex $ysw $a]+1.2}] [expr {$X+$hw}] [expr {[lindex $ysw $b]-1.2}]
  }
  R m1 [expr {$X-1.0}] [expr {[lindex $ysw 3]+1.2}] [expr {$X+1.0}] [expr {$oy+21.7}]
  ilfd_stack $X [expr {$oy+21.65}] 1 4
}

proc sec_ilfd {ox oy} {
  set Wd 133.1; set Ht 110.1
  set c [expr {$oy - 17.2}]
  # stage pitch 65.5 um: the two stages' coupling MIMs (g2n, g1n) 2.9 um apart at the middle
  # (at 0.44 um, the closest capm.11 allows, they put 11.4 fF between g1n and g2n)
  set X1 [expr {$ox + 32.4}]; set X2 [expr {$ox + 97.9}]
  # shared track heights (absolute)
  set Y [dict create]
  # gate tracks 1.1 um apart, in the order g1p g2p g1n g2n: neighbours are in quadrature, never in
  # antiphase (0.7 um with g1p next to g1n gave 12.6 fF between the two gates of a pair)
  foreach nn {g1p g2p g1n g2n} yy {70.8 71.9 73.0 74.1} { dict set Y g $nn [expr {$c+$yy}] }
  # the tail-gate tracks 2 um apart (0.4 um gave 7.5 fF between t1g and t2g, across the injection),
  # t1g 1.1 um over the r tracks (0.5 um gave it 3 fF to the bit-3 r nodes that t2g did not see)
  dict set Y t t1g [expr {$oy+25.8}]; dict set Y t t2g [expr {$oy+27.8}]
  foreach b {0 1 2 3} {
    dict set Y r $b [expr {$oy+22.45+0.65*$b}]
    dict set Y bb $b [expr {$oy+1.8+0.7*$b}]
    dict set Y b $b [expr {$oy+4.6+0.7*$b}]
  }
  ilfd_stage 1 $X1 $oy
  ilfd_stage 2 $X2 $oy
  set E [expr {$ox + $Wd}]
  # gate tracks across both stages (m2), between the coupling MIMs' inner tabs
  foreach nn {g1p g1n g2p g2n} {
    set yy [dict get $Y g $nn]
    R m2 [expr {$X1-9.1}] [expr {$yy-0.15}] [expr {$X2+9.1}] [expr {$yy+0.15}]
  }
  # tail-gate tracks, to the east stubs (t2g on to XRI2 east of stage 2)
  set y1 [dict get $Y t t1g]; set y2 [dict get $Y t t2g]
  # (t1g's stub above t2g's, clear of the div bar over stage 2's east bank: 2 fF to div_qn there)
  R m2 [expr {$X1-1.2}] [expr {$y1-0.15}] [expr {$X2+9.7}] [expr {$y1+0.15}]
  R m2 [expr {$X1-1.2}] [expr {$y2-0.15}] [expr {$X2+21.7}] [expr {$y2+0.15}]
  v2 [expr {$X2+9.5}] $y1
  R m3 [expr {$X2+9.3}] [expr {$y1-0.2}] [expr {$X2+9.7}] [expr {$c+48.9}]
  R m3 [expr {$X2+9.3}] [expr {$c+47.9}] $E [expr {$c+48.9}]
  v2 [expr {$X2+10.5}] $y2
  R m3 [expr {$X2+10.3}] [expr {$y2-0.2}] [expr {$X2+10.7}] [expr {$c+45.9}]
  R m3 [expr {$X2+10.3}] [expr {$c+44.9}] $E [expr {$c+45.9}]
  # bit buses (m2): b to the south stubs, bb to the east stubs
  set ports [dict create]
  foreach b {0 1 2 3} {
    set yb [dict get $Y b $b]
    R m2 [expr {$X1-2.3}] [expr {$yb-0.15}] [expr {$X2+2.3}] [expr {$yb+0.15}]
    set xs [expr {$X1 + 12.0 + 3.0*$b}]
    v2 $xs $yb
    R m3 [expr {$xs-0.5}] $oy [expr {$xs+0.5}] [expr {$yb+0.2}]
    dict set ports b$b [list m3 [expr {$xs-0.5}] $oy [expr {$xs+0.5}] [expr {$oy+2.0}]]
    set ybb [dict get $Y bb $b]
    R m2 [expr {$X1-23.75}] [expr {$ybb-0.15}] [expr {$X2+34.2}] [expr {$ybb+0.15}]
    # risers east of the bank columns (1.34 um from their caps, capm.11)
    set xe [expr {$X2 + 34.0 - 0.7*$b}]
    set ye [expr {$oy + 10.5 + 3.0*$b}]
    v2 $xe $ybb
    R m3 [expr {$xe-0.15}] [expr {$ybb-0.2}] [expr {$xe+0.15}] [expr {$ye+0.5}]
    R m3 [expr {$xe-0.15}] [expr {$ye-0.5}] $E [expr {$ye+0.5}]
    dict set ports bb$b [list m3 [expr {$E-2.0}] [expr {$ye-0.5}] $E [expr {$ye+0.5}]]
  }
  # vss: the two stages' facing resistor rings joined (m1)
  R m1 [expr {$X1+29.0}] [expr {$oy+16.0}] [expr {$X2-29.0}] [expr {$oy+16.5}]
  # ctap bus (m4, 4.5 um): loads, bias resistors, centre-tap MIMs; stub on the east edge
  R m4 [expr {$X1-18.2}] [expr {$c+95.8}] $E [expr {$c+100.3}]
  dict set ports ctap [list m4 [expr {$E-2.0}] [expr {$c+95.8}] $E [expr {$c+100.3}]]
  dict set ports t1g [list m3 [expr {$E-2.0}] [expr {$c+47.9}] $E [expr {$c+48.9}]]
  dict set ports t2g [list m3 [expr {$E-2.0}] [expr {$c+44.9}] $E [expr {$c+45.9}]]
  dict set ports div_ip [list m4 [expr {$X1-8.5}] $oy [expr {$X1-7.5}] [expr {$oy+2.0}]]
  dict set ports div_in [list m4 [expr {$X1+7.5}] $oy [expr {$X1+8.5}] [expr {$oy+2.0}]]
  dict set ports div_qp [list m4 [expr {$X2-8.5}] $oy [expr {$X2-7.5}] [expr {$oy+2.0}]]
  dict set ports div_qn [list m4 [expr {$X2+7.5}] $oy [expr {$X2+8.5}] [expr {$oy+2.0}]]
  dict set ports vss [list [list m4 [expr {$X1-1.5}] $oy [expr {$X1+1.5}] [expr {$oy+2.0}]] \
                           [list m4 [expr {$X2-1.5}] $oy [expr {$X2+1.5}] [expr {$oy+2.0}]]]
  return [dict create size [list $Wd $Ht] ports $ports]
}

# ======== top level ========
# ---- top level: the four sections placed, the wires between them, the tank bus, the pins ----
# via stack over a rectangle, from metal LO up to metal HI (1..5); each via layer inset from the
# rectangle so that every metal encloses it on all sides
proc vs {x1 y1 x2 y2 lo hi} {
  for {set k $lo} {$k < $hi} {incr k} {
    R m$k $x1 $y1 $x2 $y2
    R m[expr {$k+1}] $x1 $y1 $x2 $y2
    set s [expr {$k == 4 ? 0.2 : 0.1}]
    R via$k [expr {$x1+$s}] [expr {$y1+$s}] [expr {$x2-$s}] [expr {$y2-$s}]
  }
}
# a section's port rectangles for one net (a single rectangle or a list of them)
proc prects {sec net} {
  set r [dict get $sec ports $net]
  if {[string match m* [lindex $r 0]] && [llength $r] == 5} { return [list $r] }
  return $r
}
proc pr {sec net {k 0}} { return [lindex [prects $sec $net] $k] }
proc lay_of {r} { return [string index [lindex $r 0] 1] }
proc cx {r} { return [expr {([lindex $r 1]+[lindex $r 3])/2.0}] }
proc cy {r} { return [expr {([lindex $r 2]+[lindex $r 4])/2.0}] }

proc stack_top {} {
  # channel widths (um): west (vss and vdda rails), south (vss rail, band bits, pins), the gap
  # between divider and bank (their seven crossing nets and the centre tap), between the rows,
  # between tail and core (vt), north (vdda rail, control pins), east (the tank bus)
  set WC 12.0; set SC 24.0; set G 24.0; set MC 14.0; set VG 10.0; set NC 8.0; set EC 16.0
  # the divider first, at the south-west corner: its size places the rest; the other sections' sizes
  # (each procedure returns its own; checked below)
  array set SZ {bank {110.0 56.2} core {78.5 139.0} tail {102.7 134.0}}
  set xi $WC; set yi $SC
  set I [sec_ilfd $xi $yi]
  set SZ(ilfd) [dict get $I size]
  set rowtop [expr {$yi + [lindex $SZ(ilfd) 1]}]
  set xb [expr {$xi + [lindex $SZ(ilfd) 0] + $G}]
  set yb [expr {$rowtop - [lindex $SZ(bank) 1]}]
  set xE [expr {$xb + [lindex $SZ(bank) 0]}]
  set yt [expr {$rowtop + $MC}]
  set xc [expr {$xE - [lindex $SZ(core) 0]}]
  set xt [expr {$xc - $VG - [lindex $SZ(tail) 0]}]
  set B [sec_bank $xb $yb]
  set C [sec_core $xc $yt]
  set T [sec_tail $xt $yt]
  foreach {name D} [list ilfd $I bank $B core $C tail $T] {
    if {[dict get $D size] != $SZ($name)} { error "section $name is [dict get $D size], not $SZ($name)" }
  }
  set Ei [expr {$xi + [lindex $SZ(ilfd) 0]}]
  set ytop [expr {$yt + max([lindex $SZ(tail) 1], [lindex $SZ(core) 1])}]
  set H [expr {$ytop + $NC}]
  set Wc [expr {$xE + $EC}]

  # ---- supplies ----
  # vss: metal5, the west rail, the south rail and the rail between the rows
  R m5 1 2 5 [expr {$H - 2}]
  R m5 1 2 [expr {$xb + 60}] 6
  R m5 1 [expr {$rowtop + 2}] [expr {[cx [pr $C vss]] + 2}] [expr {$rowtop + 6}]
  # vdda: metal4, the west rail, the north rail to the tail's plate, the rail between the rows to the gap
  R m4 7 8 11 [expr {$ytop + 5}]
  set tv [pr $T vdda]
  R m4 7 [expr {$ytop + 1}] [lindex $tv 3] [expr {$ytop + 5}]
  R m4 [lindex $tv 1] [lindex $tv 2] [lindex $tv 3] [expr {$ytop + 5}]
  set xvd [expr {$Ei + 2.0}]
  R m4 7 [expr {$rowtop + 8}] [expr {$xvd + 3}] [expr {$rowtop + 11}]
  # the bank's inverters' vdda: up the gap on metal4
  set bv [pr $B vdda]
  R m3 $xvd [lindex $bv 2] [lindex $bv 3] [lindex $bv 4]
  vs $xvd [lindex $bv 2] [expr {$xvd + 3}] [lindex $bv 4] 3 4
  R m4 $xvd [lindex $bv 2] [expr {$xvd + 3}] [expr {$rowtop + 11}]
  # section vss ports down to the rails
  foreach r [prects $I vss] {
    lassign $r l x1 y1 x2 y2
    R m4 $x1 2 $x2 $y2
    vs $x1 2 $x2 6 4 5
  }
  set r [pr $B vss]; lassign $r l x1 y1 x2 y2
  vs $x1 $y1 $x2 [expr {$y1 + 3}] 3 4
  R m4 $x1 2 $x2 [expr {$y1 + 3}]
  vs $x1 2 $x2 6 4 5
  set r [pr $T vss]; lassign $r l x1 y1 x2 y2
  R m3 $x1 [expr {$rowtop + 2}] $x2 $y2
  vs $x1 [expr {$rowtop + 2}] $x2 [expr {$rowtop + 6}] 3 5
  set r [pr $C vss]; lassign $r l x1 y1 x2 y2
  R m4 $x1 [expr {$rowtop + 2}] $x2 $y2
  vs $x1 [expr {$rowtop + 2}] $x2 [expr {$rowtop + 6}] 4 5

  # ---- vt: tail to pair, metal3, 6 um (the tail's 5.5 mA) ----
  set tr [pr $T vt 0]; set cr [pr $C vt]
  set xv1 [expr {$xt + [lindex $SZ(tail) 0] - 1.0}]
  set xv2 [expr {$xc + 1.0}]
  R m3 $xv1 [lindex $tr 2] [expr {$xv1 + 8}] [lindex $tr 4]
  R m3 [expr {$xv1 + 2}] [lindex $tr 2] [expr {$xv1 + 8}] [lindex $cr 4]
  R m3 [expr {$xv1 + 2}] [lindex $cr 2] $xv2 [lindex $cr 4]

  # ---- the tank bus: two metal5 lanes in the east channel, p west, n east; each section's metal4
  # ---- stubs run east under them (tank_n's under the p lane) to via4 ----
  set xp1 [expr {$xE + 2}]; set xp2 [expr {$xE + 6}]
  set xn1 [expr {$xE + 10}]; set xn2 [expr {$xE + 14}]
  foreach net {tank_p tank_n} x2 [list $xp2 $xn2] x1 [list $xp1 $xn1] {
    set ys {}
    foreach S [list $B $C] {
      set r [pr $S $net]; lassign $r l rx1 ry1 rx2 ry2
      R m4 $rx1 $ry1 $x2 $ry2
      vs $x1 $ry1 $x2 $ry2 4 5
      lappend ys $ry1 $ry2
    }
    R m5 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
    set lane($net) [list $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]]
  }

  # ---- the gap between divider and bank: verticals on metal4, horizontals on metal3 ----
  set k 0
  foreach net {t1g t2g bb0 bb1 bb2 bb3} {
    set x [expr {$Ei + 7.0 + 2.0*$k}]
    set rb [pr $B $net]; set ri [pr $I $net]
    set ye [cy $rb]; set yw [cy $ri]
    # bank side: its metal4 stub down to metal3, west to the lane
    vs [lindex $rb 1] [expr {$ye - 0.5}] [expr {[lindex $rb 1] + 1.0}] [expr {$ye + 0.5}] 3 4
    R m3 [expr {$x - 0.5}] [expr {$ye - 0.5}] [expr {[lindex $rb 1] + 1.0}] [expr {$ye + 0.5}]
    # divider side: its metal3 stub east to the lane, from the stub's last 0.4 um only (the divider's
    # bb columns rise inside its stub rectangles: a wire over the whole rectangle shorted bb0 to bb1)
    R m3 [expr {[lindex $ri 3] - 0.4}] [expr {$yw - 0.5}] [expr {$x + 0.5}] [expr {$yw + 0.5}]
    vs [expr {$x - 0.5}] [expr {$ye - 0.5}] [expr {$x + 0.5}] [expr {$ye + 0.5}] 3 4
    vs [expr {$x - 0.5}] [expr {$yw - 0.5}] [expr {$x + 0.5}] [expr {$yw + 0.5}] 3 4
    R m4 [expr {$x - 0.5}] [expr {min($ye,$yw) - 0.5}] [expr {$x + 0.5}] [expr {max($ye,$yw) + 0.5}]
    incr k
  }
  # ctap: metal5 from the divider's stub, down the gap's east side and east under the bank to the pin
  set r [pr $I ctap]; lassign $r l x1 y1 x2 y2
  set xk1 [expr {$xb - 6.0}]; set xk2 [expr {$xb - 1.5}]
  set yk1 [expr {$yb - 12.0}]; set yk2 [expr {$yb - 7.5}]
  vs $x1 $y1 $x2 $y2 4 5
  R m5 $x1 $y1 $xk2 $y2
  R m5 $xk1 $yk1 $xk2 $y2
  R m5 $xk1 $yk1 $Wc $yk2

  # ---- south: band bits on metal3 rails, metal4 drops and pins; the divider outputs' pins ----
  for {set b 0} {$b < 4} {incr b} {
    set yr [expr {9.0 + 2.5*$b}]
    set ri [pr $I b$b]; set rb [pr $B b$b]
    set xpin [expr {$Ei + 2.0 + 3.0*$b}]
    set xs [list [cx $ri] [cx $rb] $xpin]
    R m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$yr - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$yr + 0.5}]
    foreach r [list $ri $rb] {
      set x [cx $r]
      vs [expr {$x - 0.5}] [lindex $r 2] [expr {$x + 0.5}] [expr {[lindex $r 2] + 1.0}] 3 4
      R m4 [expr {$x - 0.5}] [expr {$yr - 0.5}] [expr {$x + 0.5}] [expr {[lindex $r 2] + 1.0}]
      vs [expr {$x - 0.5}] [expr {$yr - 0.5}] [expr {$x + 0.5}] [expr {$yr + 0.5}] 3 4
    }
    vs [expr {$xpin - 0.5}] [expr {$yr - 0.5}] [expr {$xpin + 0.5}] [expr {$yr + 0.5}] 3 4
    R m4 [expr {$xpin - 0.5}] 0 [expr {$xpin + 0.5}] [expr {$yr + 0.5}]
    pin b$b m4 $xpin 0.5
  }
  foreach net {div_ip div_in div_qp div_qn} {
    set r [pr $I $net]; lassign $r l x1 y1 x2 y2
    R m4 $x1 0 $x2 $y2
    pin $net m4 [cx $r] 0.5
  }

  # ---- west: the tail's bias input and start-up flag out to the edge ----
  foreach net {i_vco stup} {
    set r [pr $T $net]; lassign $r l x1 y1 x2 y2
    R m3 0 $y1 $x2 $y2
    pin $net m3 0.5 [cy $r]
  }
  # ---- north: the control and bias inputs of the core out to the edge ----
  foreach net {vctrl va vvar} {
    set r [pr $C $net]; lassign $r l x1 y1 x2 y2
    R m4 $x1 $y1 $x2 $H
    pin $net m4 [cx $r] [expr {$H - 0.5}]
  }
  # ---- pins on the supplies and the tank bus ----
  pin vss m5 3 [expr {$H - 4}]
  pin vdda m4 9 [expr {$ytop + 3}]
  pin tank_p m5 [expr {$xp1 + 2}] [expr {([lindex $lane(tank_p) 1] + [lindex $lane(tank_p) 3])/2.0}]
  pin tank_n m5 [expr {$xn1 + 2}] [expr {([lindex $lane(tank_n) 1] + [lindex $lane(tank_n) 3])/2.0}]
  pin ctap m5 [expr {$Wc - 1}] [expr {($yk1 + $yk2)/2.0}]
  return [list $Wc $H]
}

# ======== draw, check, write ========
cellname create stack
load stack
set size [stack_top]
puts "stack size [lindex $size 0] x [lindex $size 1] um"
# the GDS first: switching Magic to its full DRC style before writing changed the written poly
# resistors (they extracted as res_generic_po: docs/notes/layout-drc-style-gds.md)
gds write stack.gds
select top cell
drc style drc(full)
drc check
drc catchup
# Magic's full rules flag licon.16 ('all taps must be contacted') on every varactor gate that the
# kit's own generator draws (a single cap_var_lvt unit straight from the generator gives one): the
# tech file counts the varactor as a tap but not as a contacted one (docs/notes/layout-varactor-licon16.md).
# The sign-off lists that item as a tool row; this stands in for it: every licon.16 box must lie on a
# varactor gate (checked on a flattened copy), no other rule may have a box, and there must be at
# least one box a varactor unit (else the full rules did not run).
set l16 {}; set nother 0
foreach {why boxes} [drc listall why] {
  if {[string match *licon.16* $why]} { lappend l16 {*}$boxes } else {
    incr nother [llength $boxes]
    puts "DRC: [llength $boxes] of '$why' at [lmap v [lindex $boxes 0] {expr {$v*0.005}}]"
  }
}
flatten stack_flat
load stack_flat
set off 0
foreach b $l16 {
  box values {*}$b
  select clear
  select area varactor
  if {[llength [lindex [what -list] 0]] == 0} {
    incr off
    puts "licon.16 off a varactor at [lmap v $b {expr {$v*0.005}}]"
  }
}
# the full rules must have run: each varactor unit of the schematic gives at least one licon.16 box
set nvar 0
set f [open [file join [file dirname [info script]] .. design stack.spice]]
foreach ln [split [read $f] \n] {
  if {[regexp {^X\S+\s.*sky130_fd_pr__cap_var_lvt\s.*\sm=(\d+)} $ln -> m]} { incr nvar $m }
}
close $f
puts "magic_licon16_boxes = [llength $l16] (off a varactor gate: $off; varactor units in the schematic: $nvar)"
puts "magic_other_errors = $nother"
if {$nvar > 0 && [llength $l16] >= $nvar && $off == 0 && $nother == 0} { puts "stack drawn" } else { puts "stack DRC not clean" }
quit -noprompt
