# device sizes: w l (um), units drawn per device
set size {
  reset_nmos    {1.2 0.15}
  reset_pmos    {0.5 0.35}
  swap_nmos     {4 0.15}
  swap_pmos     {2 0.35}
  swap_out_nmos {8 0.15}
  swap_out_pmos {2 0.35}
  cf_unit       {10 10}
  trim_width    0.69
  trim_base     {23.56 23.56 23.56 23.56}
  trim_steps    {1.51 3.45 3.65 3.85 4.07 4.28 3.81 3.99 4.19 4.39 4.61 4.82 5.04 5.28 1.94}
  trim_switch   {2 0.15}
  blank_nmos    {4 0.15}
  blank_pmos    {2 0.35}
  cmfb_tail     {48 3 4}
  cmfb_pair     {12 1 2}
  cmfb_degen    {0.35 8}
  cmfb_diode    {3.88 0.5}
  cmfb_casc     {4 0.5}
  cmfb_bcp      {24 3 2}
  cmfb_bcn      {0.42 2}
  ota_tail      {160 2 20}
  ota_ref       {16 2 2}
  ota_refc      {8 2 1}
  ota_load      {64 2 8}
  ota_bfn       {16 2 2}
  ota_bcp       {0.42 2}
  ota_pair      {30 0.5 6}
  ota_pcasc     {12 0.5 2}
  ota_pout      {60 0.5 6}
  ota_pc        {1.5 0.5}
  ota_fp        {8 0.35 2}
  ota_fpc       {4 0.35}
  ota_bn        {4 0.5}
  ota_bcn       {2 0.5}
  ota_bfp       {4 0.5}
  ota_bnc       {0.42 2}
  ota_fix       {12 0.5 2}
  ota_sink      {12 0.5 4}
  ota_ncasc     {8 0.5 1}
  ota_nout      {45 0.5 5}
  ota_fn        {24 0.5 2}
  ota_fnc       {12 0.5}
  ota_nc        {1.125 0.5}
  ota_cb        {28 28}
  ota_cc        {13 13}
  ota_rz        {0.69 3}
}

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# drawing primitives, in um; magic's internal grid is 5 nm with this rc file
proc um {value} { return [expr {round($value * 200.0)}] }

proc at {x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
      [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

proc hwire {layer width x1 x2 y} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer width x y1 y2} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {kind x y} {
  set h [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
  at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  sky130::${kind}_draw
}

proc stack {from to x y} {
  set order {metal1 via1 metal2 via2 metal3 via3 metal4}
  for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i 2} {
    via [lindex $order [expr {$i + 1}]] $x $y
  }
}

# substrate or well tap strip, with its metal1
proc tapstrip {kind x1 x2 y} {
  at $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
  paint [dict get {p psc n nsc} $kind]
  box grow e 0.08um; box grow w 0.08um
  paint li
  box grow e 0.04um; box grow w 0.04um
  paint [dict get {p psd n nsd} $kind]
  rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
  rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

set serial 0
proc device {type x y args} {
  global serial
  set name d[incr serial]
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
  set def [instance list celldef $name]
  select cell $name
  delete
  getcell $def child 0 0 parent [um $x] [um $y]
  identify $name
}

proc pin {name layer x y} {
  at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
  label $name c $layer
  port make
}

# channel of metal3 spines, one per net
proc channel {x0 dir nets {pitch 0.8}} {
  global spine
  set x $x0
  foreach net $nets {
    if {![dict exists $spine $net]} {
      dict set spine $net $x
      set x [expr {$x - $dir * $pitch}]
    }
  }
  return $x
}

proc reach {net y} {
  global extent
  if {[dict exists $extent $net]} {
    lassign [dict get $extent $net] low high
    dict set extent $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
  } else {
    dict set extent $net [list $y $y]
  }
}

# run a wire on metal1, metal2 or metal4 to the net's spine
proc tospine {net layer y x} {
  global spine
  set xs [dict get $spine $net]
  set width [dict get {metal1 0.23 metal2 0.26 metal4 0.3} $layer]
  hwire $layer $width $x $xs $y
  if {$layer eq "metal4"} {
    via via3 $xs $y
  } else {
    stack $layer metal3 $xs $y
  }
  reach $net $y
  lappend ::feeds [list $net $layer $y $x]
}

proc spines {{labels {}}} {
  global spine extent
  dict for {net range} $extent {
    lassign $range low high
    set x [dict get $spine $net]
    vwire metal3 0.4 $x [expr {$low - 0.4}] [expr {$high + 0.4}]
    if {$net in $labels} { pin $net metal3 $x [expr {($low + $high) / 2.0}] }
  }
}

proc reset_channel {} {
  global spine extent feeds
  set spine {}
  set extent {}
  set feeds {}
}

# grounded metal3 shield on its own channel position, over the heights where the nets of both groups run
# It is tied wherever a ground feed into the channel passes under it, so it follows the blocks' heights.
proc shield {name ground group other} {
  global spine extent feeds
  set x [dict get $spine $name]
  foreach nets [list $group $other] {
    set low 1e9
    set high -1e9
    foreach net $nets {
      lassign [dict get $extent $net] a b
      set low [expr {min($low, $a)}]
      set high [expr {max($high, $b)}]
    }
    lappend ranges $low $high
  }
  lassign $ranges low1 high1 low2 high2
  set low [expr {max($low1, $low2) - 1.0}]
  set high [expr {min($high1, $high2) + 1.0}]
  set ties 0
  foreach feed $feeds {
    lassign $feed net layer y from
    set xs [dict get $spine $net]
    if {$net ne $ground || $y < $low || $y > $high || ($x - $from) * ($x - $xs) >= 0} continue
    if {$layer eq "metal4"} { via via3 $x $y } else { stack $layer metal3 $x $y }
    incr ties
  }
  if {!$ties} { error "shield $name crosses no $ground feed between $low and $high" }
  vwire metal3 0.4 $x $low $high
}

# row of single-finger devices
# each unit is {source gate drain ?w? ?body?}, or gap for an empty slot
# a unit whose three nets are equal is a dummy tied to that rail
# lines: gate nets on the upper and the lower gate line
# local: source and drain nets that the caller wires itself
# outer: source and drain tracks below the devices, for units too narrow to hold them
proc row {type l x0 y0 dir units args} {
  global spine
  set opt [dict merge {w 1 lines {} body {} local {} pitch {} outer 0} $args]
  set outer [dict get $opt outer]
  set l [expr {double($l)}]
  set nmos [string match n* $type]
  set g [expr {$nmos ? 0.275 : 0.32}]
  set sd [expr {$l / 2.0 + 0.145}]
  set pitch [dict get $opt pitch]
  if {$pitch eq ""} { set pitch [expr {$l + 1.0}] }
  set x0 [expr {$x0 + $dir * ($sd + 0.9)}]

  set wmin 1e9
  set wmax 0
  set tracks {}
  foreach unit $units {
    if {$unit eq "gap"} continue
    lassign $unit s gate d w
    if {$w eq ""} { set w [dict get $opt w] }
    set wmin [expr {min($wmin, $w)}]
    set wmax [expr {max($wmax, $w)}]
    set nets [list $s]
    if {$d ne $gate} { lappend nets $d }
    foreach net $nets {
      if {$net ni [dict get $opt local] && ![dict exists $tracks $net]} {
        dict set tracks $net [dict size $tracks]
      }
    }
  }
  set count [dict size $tracks]
  if {!$outer && $count > 1 && 0.5 * ($count - 1) > $wmin - 0.5} {
    error "row of $type w=$wmin holds no $count tracks"
  }
  dict for {net index} $tracks {
    if {$outer} {
      dict set tracks $net [expr {$y0 - $wmax / 2.0 - 0.45 - 0.5 * $index}]
    } elseif {$count == 1} {
      dict set tracks $net [expr {$wmin < 0.5 ? $y0 : $y0 - $wmin / 2.0 + 0.25}]
    } else {
      dict set tracks $net [expr {$y0 - 0.25 * ($count - 1) + 0.5 * $index}]
    }
  }

  set ytop [expr {$y0 + $wmax / 2.0 + $g + 0.4}]
  set ybottom [expr {$y0 - $wmax / 2.0 - $g - 0.4}]
  set ytap [expr {$ybottom - 0.55}]
  if {$outer} {
    set ybottom [expr {$y0 - $wmax / 2.0 - 0.45 - 0.5 * ($count - 1)}]
    set ytap [expr {$ybottom - 0.6}]
  }
  set padhalf [expr {max(0.25, $l / 2.0 - 0.02)}]
  set xs {}
  set far {}
  set segments {}
  set k -1
  foreach unit $units {
    set x [expr {$x0 + $dir * [incr k] * $pitch}]
    lappend xs $x
    if {$unit eq "gap"} continue
    lassign $unit s gate d w body
    if {$w eq ""} { set w [dict get $opt w] }
    if {$body eq ""} { set body [dict get $opt body] }
    if {[llength $segments] && [lindex $segments end 0] eq $body && [lindex $segments end 2] == $k - 1} {
      lset segments end 2 $k
    } else {
      lappend segments [list $body $k $k]
    }
    if {$outer} {
      device $type $x [expr {$y0 + ($nmos ? 0.155 : 0.18)}] w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
      device $type $x $y0 w $w l $l nf 1 guard 0 topc 1 botc 1
    }

    # gate pads wide enough for the metal1 area rule
    foreach side [expr {$outer ? 1 : {1 -1}}] {
      set yp [expr {$y0 + $side * ($w / 2.0 + $g)}]
      rect metal1 [expr {$x - $padhalf}] [expr {$yp - 0.115}] [expr {$x + $padhalf}] [expr {$yp + 0.115}]
    }

    # source and drain on their tracks
    foreach net [list $s $d] xc [list [expr {$x - $sd}] [expr {$x + $sd}]] {
      if {[dict exists $tracks $net]} {
        if {$outer} { vwire metal1 0.23 $xc $y0 [dict get $tracks $net] }
        via via1 $xc [dict get $tracks $net]
        dict lappend far $net $xc
      }
    }

    # a dummy's gate ties to its source, a diode's to its drain
    set yp [expr {$y0 + $w / 2.0 + $g + 0.115}]
    set ycolumn [expr {$y0 + $w / 2.0 - 0.3}]
    if {$s eq $gate && $d eq $gate} {
      rect metal1 [expr {$x - $sd - 0.115}] $ycolumn [expr {$x - 0.035}] $yp
      continue
    }
    if {$d eq $gate} {
      rect metal1 [expr {$x + 0.035}] $ycolumn [expr {$x + $sd + 0.115}] $yp
    }
    if {$gate eq [lindex [dict get $opt lines] 0]} {
      vwire metal1 0.23 $x [expr {$y0 + $w / 2.0 + $g}] $ytop
      dict lappend far gate:top $x
    } elseif {$gate eq [lindex [dict get $opt lines] 1]} {
      vwire metal1 0.23 $x [expr {$y0 - $w / 2.0 - $g}] $ybottom
      dict lappend far gate:bottom $x
    }
  }

  # body taps under the row; a pmos well per run of units on one body
  # a body that has a track here rises to it on metal3 beside its run
  foreach segment $segments {
    lassign $segment body first last
    set xa [lindex $xs $first]
    set xb [lindex $xs $last]
    set x1 [expr {min($xa, $xb) - $sd}]
    set x2 [expr {max($xa, $xb) + $sd}]
    if {$body eq ""} continue
    tapstrip [expr {$nmos ? "p" : "n"}] $x1 $x2 $ytap
    if {!$nmos} {
      rect nwell [expr {$x1 - $sd - 0.4}] [expr {$ytap - 0.35}] [expr {$x2 + $sd + 0.4}] [expr {$y0 + $wmax / 2.0 + 0.5}]
    }
    if {[dict exists $tracks $body]} {
      set xr [expr {$xa - $dir * ($sd + 0.6)}]
      hwire metal1 0.23 $xr $xa $ytap
      stack metal1 metal3 $xr $ytap
      vwire metal3 0.4 $xr $ytap [dict get $tracks $body]
      via via2 $xr [dict get $tracks $body]
      dict lappend far $body $xr
    } else {
      tospine $body metal1 $ytap [expr {$dir > 0 ? $x1 : $x2}]
    }
  }

  # straps and gate lines, to the spine where the net has one
  dict for {net xlist} $far {
    switch $net {
      gate:top    { set layer metal1; set y $ytop; set net [lindex [dict get $opt lines] 0] }
      gate:bottom { set layer metal1; set y $ybottom; set net [lindex [dict get $opt lines] 1] }
      default     { set layer metal2; set y [dict get $tracks $net] }
    }
    set width [expr {$layer eq "metal1" ? 0.23 : 0.26}]
    hwire $layer $width [tcl::mathfunc::min {*}$xlist] [tcl::mathfunc::max {*}$xlist] $y
    if {[dict exists $spine $net]} {
      set end [expr {$dir > 0 ? [tcl::mathfunc::min {*}$xlist] : [tcl::mathfunc::max {*}$xlist]}]
      tospine $net $layer $y $end
    }
  }

  return [dict create xs $xs y0 $y0 tracks $tracks top [expr {$ytop + 0.2}] bottom [expr {$ytap - 0.35}] \
    ytop $ytop ybottom $ybottom sd $sd]
}

# rows stacked upwards from ycursor
set ycursor 0
proc stacked {type l x0 dir units args} {
  global ycursor
  set opt [dict merge {w 1 gap 1.0 outer 0} $args]
  set wmax 0
  set nets {}
  foreach unit $units {
    if {$unit eq "gap"} continue
    lassign $unit s gate d w
    if {$w eq ""} { set w [dict get $opt w] }
    set wmax [expr {max($wmax, $w)}]
    lappend nets $s
    if {$d ne $gate} { lappend nets $d }
  }
  set g [expr {[string match n* $type] ? 0.275 : 0.32}]
  set depth [expr {$wmax / 2.0 + $g + 1.3}]
  if {[dict get $opt outer]} {
    set depth [expr {$wmax / 2.0 + 1.4 + 0.5 * ([llength [lsort -unique $nets]] - 1)}]
  }
  set y0 [expr {$ycursor + [dict get $opt gap] + $depth}]
  set r [row $type $l $x0 $y0 $dir $units {*}[dict remove $opt gap]]
  set ycursor [dict get $r top]
  return $r
}

proc new_cell {name} {
  reset_channel
  load $name
  select top cell
  delete
  set ::ycursor 0
}

proc write_cell {name} {
  global out
  select top cell
  gds write $out/$name.gds
}

# plate-to-plate reset; both rows are too narrow for four tracks between their devices, so they run below them
proc reset_switch {x0 dir} {
  global size
  lassign [dict get $size reset_nmos] w l
  stacked nfet_01v8_lvt $l $x0 $dir {{xa rst ya} {xb rst yb}} w $w lines rst body vssa outer 1
  lassign [dict get $size reset_pmos] w l
  stacked pfet_01v8_lvt $l $x0 $dir {{xa rst_b ya} {xb rst_b yb}} w $w lines rst_b body vdda outer 1
}

# swap network, straight a-p b-n, crossed a-n b-p
# The unit order sets the track order: a and b run on the outer tracks, p and n between them in the opposite
# order in the two rows, so each of a and b runs beside p in one row and beside n in the other.
# swap_out, the network on the Y plates with wider nmos, draws the same two rows as swap, so that the mirrored pair
# of swaps runs its drive lines into the shared spines at the same heights, and adds a third row with the rest of each
# nmos width, in parallel.
proc swap_nmos_row {x0 dir a b p n w l} {
  stacked nfet_01v8_lvt $l $x0 $dir [list [list $a cross $n] [list $a straight $p] [list $b cross $p] [list $b straight $n]] \
    w $w lines {straight cross} body vssa
}

proc swap {x0 dir a b p n {kind swap}} {
  global size
  lassign [dict get $size swap_nmos] wn ln
  lassign [dict get $size swap_pmos] wp lp
  swap_nmos_row $x0 $dir $a $b $p $n $wn $ln
  stacked pfet_01v8_lvt $lp $x0 $dir [list [list $a straight_b $p] [list $a cross_b $n] [list $b straight_b $n] [list $b cross_b $p]] \
    w $wp lines {straight_b cross_b} body vdda
  if {$kind ne "swap"} {
    lassign [dict get $size ${kind}_nmos] wn2 ln2
    lassign [dict get $size ${kind}_pmos] wp2 lp2
    if {$ln2 != $ln || $lp2 != $lp || $wn2 <= $wn || $wp2 != $wp} { error "$kind must be swap with wider nmos" }
    swap_nmos_row $x0 $dir $a $b $p $n [expr {$wn2 - $wn}] $ln
  }
}

# common-centroid array of the integrating capacitors, top plates on xa and xb
# each row has its own plate lines on the outer side: xb on metal3, xa on metal4, ya on metal2, yb on metal1
# the metal3 line keeps 1.34 um from the capacitor edges (capm.11)
proc cfarray {x0} {
  global size ycursor
  lassign [dict get $size cf_unit] w l
  set ytop [expr {$ycursor + 2.0 * $l + 10.0}]
  set ycursor $ytop
  set pitch [expr {$w + 3.1}]
  set rows {{a b b a} {b a a b}}
  set side 1
  set yc [expr {$ytop - 3.6 - $l / 2.0}]
  foreach pattern $rows {
    set edge [expr {$yc + $side * ($l / 2.0 + 0.2)}]
    set yline [dict create xb [expr {$edge + $side * 1.6}] xa [expr {$edge + $side * 2.4}] \
                           ya [expr {$edge + $side * 2.4}] yb [expr {$edge + $side * 3.2}]]
    set xc $x0
    set right $x0
    foreach plate $pattern {
      device cap_mim_m3_1 $xc $yc w $w l $l
      set inner [expr {$yc + $side * ($l / 2.0 - 0.6)}]
      set xt [expr {$xc - 2.0}]
      set xbottom [expr {$xc + $w / 2.0 + 0.67}]
      if {$plate eq "a"} {
        vwire metal4 0.6 $xt $inner [dict get $yline xa]
        via via2 $xbottom $inner
        vwire metal2 0.3 $xbottom $inner [dict get $yline ya]
      } else {
        vwire metal4 0.6 $xt $inner [dict get $yline xb]
        via via3 $xt [dict get $yline xb]
        stack metal1 metal3 $xbottom $inner
        vwire metal1 0.3 $xbottom $inner [dict get $yline yb]
      }
      set right [expr {$xbottom}]
      set xc [expr {$xc + $pitch}]
    }
    set left [expr {$x0 - $w / 2.0 - 1.5}]
    hwire metal3 0.4 $left $right [dict get $yline xb]
    via via2 $left [dict get $yline xb]
    tospine xb metal2 [dict get $yline xb] $left
    foreach net {xa ya yb} layer {metal4 metal2 metal1} {
      tospine $net $layer [dict get $yline $net] $right
    }
    set side -1
    set yc [expr {$yc - $l - 1.8}]
  }
}

# tapped trim string with its tap switches and blank pair
# the pieces run in a serpentine from in, so taps alternate between the upper and the lower ends
proc rtrim {x0 dir in out r} {
  global size ycursor
  lassign [dict get $size blank_nmos] w l
  stacked nfet_01v8_lvt $l $x0 $dir [list [list $r conn $out] [list $r tovcm vcm]] w $w lines {conn tovcm} body vssa
  lassign [dict get $size blank_pmos] w l
  stacked pfet_01v8_lvt $l $x0 $dir [list [list $r conn_b $out] [list $r tovcm_b vcm]] w $w lines {conn_b tovcm_b} body vdda

  set base [llength [dict get $size trim_base]]
  set pieces [concat [dict get $size trim_base] [dict get $size trim_steps]]
  set count [llength $pieces]
  set taps [expr {$count - $base + 1}]
  set pitch 2.0

  # select lines on metal4, one per tap
  set ybus [expr {$ycursor + 0.8}]
  set ycursor [expr {$ycursor + $taps * 0.8 + 0.6}]

  # tap switches, each under the resistor end that it selects
  lassign [dict get $size trim_switch] w l
  if {$w < 1.0} { error "tap switch w=$w holds no tap contact above its r track" }
  set units {}
  for {set tap [expr {$taps - 1}]} {$tap >= 0} {incr tap -1} {
    lappend units [list t$tap sel$tap $r]
  }
  set sw [stacked nfet_01v8_lvt $l [expr {$x0 + $dir * ($base - 1) * $pitch}] $dir $units w $w body vssa pitch $pitch local [lmap u $units {lindex $u 0}]]
  set ysource [expr {[dict get $sw y0] + $w / 2.0 - 0.25}]
  set ygate [dict get $sw ybottom]
  foreach x [dict get $sw xs] u $units {
    set tap [string range [lindex $u 0] 1 end]
    vwire metal1 0.23 $x [expr {[dict get $sw y0] - $w / 2.0 - 0.275}] $ygate
    stack metal1 metal3 $x $ygate
    set yb [expr {$ybus + 0.8 * $tap}]
    vwire metal3 0.4 $x $ygate $yb
    via via3 $x $yb
    tospine sel$tap metal4 $yb $x
    via via1 [expr {$x - [dict get $sw sd]}] $ysource
  }

  # resistor pieces, lower ends aligned
  set ybase [expr {$ycursor + 3.5}]
  set name [string map {. p} [format %.2f [dict get $size trim_width]]]
  set nodes [list $in]
  for {set i 0} {$i < $base - 1} {incr i} { lappend nodes s$i }
  for {set tap [expr {$taps - 1}]} {$tap >= 0} {incr tap -1} { lappend nodes t$tap }
  set ends {}
  set xfirst [expr {[lindex [dict get $sw xs] 0] - $dir * ($base - 1) * $pitch}]
  for {set i 0} {$i < $count} {incr i} {
    set length [lindex $pieces $i]
    set x [expr {$xfirst + $dir * $i * $pitch}]
    device res_high_po_$name $x [expr {$ybase + $length / 2.0}] w [dict get $size trim_width] l $length guard 0
    set low [expr {$ybase - 1.0}]
    set high [expr {$ybase + $length + 1.0}]
    if {$i % 2 == 0} {
      dict set ends [lindex $nodes $i] [list $x $low]
      dict set ends [lindex $nodes [expr {$i + 1}]] [list $x $high]
    } else {
      dict set ends [lindex $nodes [expr {$i + 1}]] [list $x $low]
    }
    if {$i > 0} {
      set xp [expr {$x - $dir * $pitch}]
      if {$i % 2 == 0} {
        hwire metal1 0.5 $xp $x $low
      } else {
        set yp [expr {$ybase + [lindex $pieces [expr {$i - 1}]] + 1.0}]
        hwire metal1 0.5 $xp $x [expr {min($yp, $high)}]
        vwire metal1 0.5 [expr {$yp < $high ? $x : $xp}] $yp $high
      }
    }
  }
  set ycursor [expr {$ybase + [tcl::mathfunc::max {*}$pieces] + 2.2}]

  # string input, and each tap down to its switch on metal2
  lassign [dict get $ends $in] x y
  via via1 $x $y
  tospine $in metal2 $y $x
  foreach xs [dict get $sw xs] u $units {
    lassign [dict get $ends [lindex $u 0]] x y
    set xc [expr {$xs - [dict get $sw sd]}]
    via via1 $xc $y
    vwire metal2 0.26 $xc $y $ysource
  }
}

# units of one device: n copies of {source gate drain w}
proc units_of {key source gate drain} {
  global size
  lassign [dict get $size $key] w l units
  if {$units eq ""} { set units 1 }
  return [lrepeat $units [list $source $gate $drain [expr {double($w) / $units}]]]
}

# interleave unit lists a b b a ...
proc centroid {a b} {
  set out {}
  foreach ua $a ub $b {
    if {[llength $out] % 4 == 0} { lappend out $ua $ub } else { lappend out $ub $ua }
  }
  return $out
}

proc dummy {rail w {body ""}} { return [list $rail $rail $rail $w $body] }

# resistors standing side by side, each end on metal2 to its spine
proc resistors {x0 dir list} {
  global ycursor
  set ybase [expr {$ycursor + 3.5}]
  set shift 0
  set top 0
  foreach {a b w l} $list {
    set name [string map {. p} [format %.2f $w]]
    set x [expr {$x0 + $dir * (2 + $shift * 2.0)}]
    device res_high_po_$name $x [expr {$ybase + $l / 2.0}] w $w l $l guard 0
    set yb [expr {$ybase - 1.75 + 0.5 * $shift}]
    set yt [expr {$ybase + $l + 0.25 + 0.5 * $shift}]
    via via1 $x $yb
    tospine $a metal2 $yb $x
    via via1 $x $yt
    tospine $b metal2 $yt $x
    set top [expr {max($top, $l)}]
    incr shift
  }
  set ycursor [expr {$ybase + $top + 2.5}]
}

# mim capacitors stacked upwards, top plate on metal4 and bottom plate on metal2 to the spines
proc capacitors {x0 dir list} {
  global ycursor
  foreach {top bottom w l} $list {
    set xc [expr {$x0 + $dir * (1.0 + 0.73 + $w / 2.0)}]
    set yc [expr {$ycursor + 1.5 + $l / 2.0 + 0.2}]
    device cap_mim_m3_1 $xc $yc w $w l $l
    tospine $top metal4 $yc [expr {$xc - $w / 2.0 + 1.0}]
    set xb [expr {$xc + $w / 2.0 + 0.67}]
    via via2 $xb [expr {$yc + 1.0}]
    tospine $bottom metal2 [expr {$yc + 1.0}] $xb
    set ycursor [expr {$yc + $l / 2.0 + 0.2}]
  }
}

# common-mode feedback
proc cmfb {x0 dir outp outn cmc ibp} {
  global size spine
  set x [expr {$x0 - $dir * 1.7}]
  foreach net {cmd vbc} {
    if {![dict exists $spine $net]} {
      dict set spine $net $x
      set x [expr {$x + $dir * 0.8}]
      set x0 [expr {$x0 + $dir * 0.8}]
    }
  }

  # bias diode and the four tails share one row, interleaved
  lassign [dict get $size cmfb_tail] w l units
  set w [expr {double($w) / $units}]
  set row [list {vdda vdda vdda}]
  for {set i 0} {$i < $units} {incr i} {
    set order [list [list vdda $ibp $ibp] {vdda ibp sensp} {vdda ibp refp} {vdda ibp sensn} {vdda ibp refn}]
    set shift [expr {$i % 5}]
    foreach unit [concat [lrange $order $shift end] [lrange $order 0 [expr {$shift - 1}]]] {
      lappend row [string map [list ibp $ibp] $unit]
    }
  }
  foreach unit [units_of cmfb_bcp vdda $ibp vbc] { lappend row [lrange $unit 0 2] }
  lappend row {vdda vdda vdda}
  stacked pfet_01v8_lvt $l $x0 $dir $row w $w lines [list $ibp] body vdda

  # each pair common-centroid over two rows, every device in a well on its own source
  lassign [dict get $size cmfb_pair] w l units
  set w [expr {double($w) / $units}]
  foreach {sense ref out} [list sensp refp $outp sensn refn $outn] {
    foreach {left right} [list $sense $ref $ref $sense] {
      set row {}
      foreach {net half} [list $left 0 $right 1] {
        set gate [expr {$net eq $ref ? "vcm" : $out}]
        set drain [expr {$net eq $ref ? "q" : $cmc}]
        set dummy [list $net $net $net $w $net]
        set units_here [lrepeat [expr {$units / 2}] [list $net $gate $drain $w $net]]
        if {$half == 0} {
          set row [concat [list $dummy] $units_here [list gap gap]]
        } else {
          set row [concat $row $units_here [list $dummy]]
        }
      }
      stacked pfet_01v8_lvt $l $x0 $dir $row lines [list $out vcm] gap 1.5
    }
  }

  lassign [dict get $size cmfb_degen] w l
  resistors $x0 $dir [list sensp refp $w $l sensn refn $w $l]

  # cascoded diode, its drain held at the ota fold-node voltage
  lassign [dict get $size cmfb_diode] w l
  stacked nfet_01v8 $l $x0 $dir [list [list vssa $cmc cmd] {vssa q q}] w $w lines [list $cmc q] body vssa
  lassign [dict get $size cmfb_casc] w l
  stacked nfet_01v8 $l $x0 $dir [list [list cmd vbc $cmc]] w $w lines vbc body vssa
  lassign [dict get $size cmfb_bcn] w l
  stacked nfet_01v8 $l $x0 $dir [list {vssa vbc vbc}] w $w lines vbc body vssa outer 1
}

# op-amp
# the floating class-ab control brings spines of its own, placed between the channel and the rows
proc ota {x0 dir inp inn outp outn cmc ibp} {
  global size ycursor spine
  set x [expr {$x0 - $dir * 1.7}]
  foreach net {vbfn vbfp pc nc} {
    if {![dict exists $spine $net]} {
      dict set spine $net $x
      set x [expr {$x + $dir * 0.8}]
      set x0 [expr {$x0 + $dir * 0.8}]
    }
  }

  # nmos bias, folding sinks, cascodes and outputs
  set l [lindex [dict get $size ota_bn] 1]
  stacked nfet_01v8 $l $x0 $dir [concat [units_of ota_bn vssa bn bn] [units_of ota_bcn vssa bn vbcp] [units_of ota_bfp vssa bn vbfp]] \
    lines bn body vssa outer 1
  set l [lindex [dict get $size ota_bnc] 1]
  stacked nfet_01v8 $l $x0 $dir [units_of ota_bnc vssa vbnc vbnc] lines vbnc body vssa outer 1
  lassign [dict get $size ota_sink] w l
  set fix [centroid [units_of ota_fix vssa bn foldp] [units_of ota_fix vssa bn foldn]]
  set sink [centroid [units_of ota_sink vssa $cmc foldp] [units_of ota_sink vssa $cmc foldn]]
  set w [lindex $fix 0 3]
  stacked nfet_01v8 $l $x0 $dir [concat [list [dummy vssa $w]] $fix $sink [list [dummy vssa $w]]] lines [list bn $cmc] body vssa
  set l [lindex [dict get $size ota_ncasc] 1]
  stacked nfet_01v8 $l $x0 $dir [centroid [units_of ota_ncasc foldp vbnc ap] [units_of ota_ncasc foldn vbnc an]] lines vbnc body vssa
  lassign [dict get $size ota_nout] w l
  set units [centroid [units_of ota_nout vssa ap $outp] [units_of ota_nout vssa an $outn]]
  set w [lindex $units 0 3]
  stacked nfet_01v8_lvt $l $x0 $dir [concat [list [dummy vssa $w]] $units [list [dummy vssa $w]]] lines {ap an} body vssa

  # floating nmos pair and its stack
  lassign [dict get $size ota_fn] w l
  set units [centroid [units_of ota_fn ap vbfn gp] [units_of ota_fn an vbfn gn]]
  set w [lindex $units 0 3]
  stacked nfet_01v8_lvt $l $x0 $dir [concat [list [dummy vssa $w]] $units [list [dummy vssa $w]]] lines vbfn body vssa
  set l [lindex [dict get $size ota_nc] 1]
  stacked nfet_01v8_lvt $l $x0 $dir [concat [units_of ota_nc vssa nc nc] [units_of ota_fnc nc vbfn vbfn]] lines {nc vbfn} body vssa

  # pmos tail, references and loads, all on ibp
  lassign [dict get $size ota_tail] w l
  set units [units_of ota_tail vdda $ibp tail]
  set w [lindex $units 0 3]
  stacked pfet_01v8_lvt $l $x0 $dir [concat [list [dummy vdda $w]] $units [list [dummy vdda $w]]] lines [list $ibp] body vdda
  set units [concat [units_of ota_ref vdda $ibp $ibp] [units_of ota_ref vdda $ibp bn] [units_of ota_refc vdda $ibp vbnc] \
    [units_of ota_bfn vdda $ibp vbfn] [centroid [units_of ota_load vdda $ibp lp] [units_of ota_load vdda $ibp ln]]]
  set w [lindex $units 0 3]
  stacked pfet_01v8_lvt $l $x0 $dir [concat [list [dummy vdda $w]] $units [list [dummy vdda $w]]] lines [list $ibp] body vdda
  set l [lindex [dict get $size ota_bcp] 1]
  stacked pfet_01v8_lvt $l $x0 $dir [units_of ota_bcp vdda vbcp vbcp] lines vbcp body vdda outer 1

  # input pair in its own well on the tail
  lassign [dict get $size ota_pair] w l
  set units [centroid [units_of ota_pair tail $inp foldp] [units_of ota_pair tail $inn foldn]]
  set w [lindex $units 0 3]
  stacked pfet_01v8_lvt $l $x0 $dir [concat [list [dummy tail $w]] $units [list [dummy tail $w]]] \
    lines [list $inp $inn] body tail gap 1.5

  # pmos cascodes, output stack and outputs
  set l [lindex [dict get $size ota_pcasc] 1]
  stacked pfet_01v8_lvt $l $x0 $dir [centroid [units_of ota_pcasc lp vbcp gp] [units_of ota_pcasc ln vbcp gn]] \
    lines vbcp body vdda gap 1.5
  set l [lindex [dict get $size ota_pc] 1]
  stacked pfet_01v8_lvt $l $x0 $dir [units_of ota_pc vdda pc pc] lines pc body vdda
  set l [lindex [dict get $size ota_fpc] 1]
  stacked pfet_01v8_lvt $l $x0 $dir [units_of ota_fpc pc vbfp vbfp] lines vbfp body pc
  lassign [dict get $size ota_pout] w l
  set units [centroid [units_of ota_pout vdda gp $outp] [units_of ota_pout vdda gn $outn]]
  set w [lindex $units 0 3]
  stacked pfet_01v8_lvt $l $x0 $dir [concat [list [dummy vdda $w]] $units [list [dummy vdda $w]]] lines {gp gn} body vdda

  # floating pmos pair, each half in a well on its own source
  lassign [dict get $size ota_fp] w l units
  set w [expr {double($w) / $units}]
  set row [concat [list [list gp gp gp $w gp]] [lrepeat $units [list gp vbfp ap $w gp]] {gap gap gap} \
    [lrepeat $units [list gn vbfp an $w gn]] [list [list gn gn gn $w gn]]]
  stacked pfet_01v8_lvt $l $x0 $dir $row lines vbfp gap 1.5

  lassign [dict get $size ota_rz] w l
  resistors $x0 $dir [list zp ap $w $l zn an $w $l]
  lassign [dict get $size ota_cb] w l
  lassign [dict get $size ota_cc] wc lc
  capacitors $x0 $dir [list ap gp $w $l an gn $w $l $outp zp $wc $lc $outn zn $wc $lc]
}

snap internal
file mkdir $out

# pieces, each checked as its own cell
set ports {xa ya xb yb rst rst_b vdda vssa}
new_cell reset_switch
channel -1 1 $ports
reset_switch 1.5 1
spines $ports
write_cell reset_switch

set ports {a b p n straight straight_b cross cross_b vdda vssa}
new_cell swap
channel -1 1 $ports
swap 1.5 1 a b p n
spines $ports
write_cell swap

new_cell swap_out
channel -1 1 $ports
swap 1.5 1 a b p n swap_out
spines $ports
write_cell swap_out

set ports {xa ya xb yb}
new_cell cfarray
channel -1 1 $ports
cfarray 9
spines $ports
write_cell cfarray

set ports {in out vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda vssa}
new_cell rtrim
channel -1 1 [concat $ports r]
rtrim 1.5 1 in out r
spines $ports
write_cell rtrim

set ports {outp outn vcm cmc ibp vdda vssa}
new_cell cmfb
channel -1 1 [concat $ports sensp refp sensn refn q]
cmfb 1.5 1 outp outn cmc ibp
spines $ports
write_cell cmfb

set ports {inp inn outp outn cmc ibp vdda vssa}
new_cell ota
channel -1 1 [concat $ports bn vbnc vbcp bo tail foldp foldn ap an lp ln gp gn zp zn]
ota 1.5 1 inp inn outp outn cmc ibp
spines $ports
write_cell ota

# integrator core: one channel of spines in the middle, the block pairs mirrored about it
# Nets of the left blocks take spines left of the shared ones and nets of the right blocks right of them,
# because the mirrored pairs run wires into the channel at the same heights.
# Blocks without a mirror image get heights of their own for the same reason.
# Each side's plate and signal spines run in an order that is its own mirror image under the exchange of the
# two halves (xa shield sumb suma shield xb, ya outn outp yb), so each plate couples to the signals of the other half
# as its twin does; unused positions (gap_*) keep them 1.6 um from the shared spines and 2.4 um from the line inputs.
# A swap moves each X plate between the summing nodes, which differ by the op-amp offset, so any difference between
# its couplings to suma and sumb turns that offset into charge at every swap. Grounded shields between the X plate
# spines and the summing spines hold those couplings alike.
set ports {inp inn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
  straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b ib_ota ib_cmfb xa ya xb yb vdda vssa}
new_cell core
set shared {vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
  straight straight_b cross cross_b conn conn_b tovcm tovcm_b rst rst_b ib_ota ib_cmfb cmc vdda vssa}
set edge [channel 0 -1 [concat {gap_r0 ya outn outp yb gap_r1 gap_r2 inn} {rb bn vbnc vbcp bo tail foldp foldn ap an lp ln gp gn zp zn}]]
set right [expr {$edge + 1.7}]
set edge [channel -0.8 1 [concat [lreverse $shared] {gap_l0 xa shield_l0 sumb suma shield_l1 xb gap_l1 gap_l2 inp} {ra sensp refp sensn refn q}]]
set left [expr {$edge - 1.7}]

ota $right 1 sumb suma outp outn cmc ib_ota
cfarray [expr {$right + 7.5}]
cmfb $left -1 outp outn cmc ib_cmfb
reset_switch $left -1

set base $ycursor
swap $left -1 xa xb suma sumb
set ycursor $base
swap $right 1 ya yb outp outn swap_out

set base $ycursor
rtrim $left -1 inp suma ra
set ycursor $base
rtrim $right 1 inn sumb rb

shield shield_l0 vssa {xa xb} {suma sumb}
shield shield_l1 vssa {xa xb} {suma sumb}
spines $ports
write_cell core

quit -noprompt
