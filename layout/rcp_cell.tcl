set out build/layout
if {[info exists env(RCP_OUT)]} { set out $env(RCP_OUT) }
file mkdir $out

# devices, row by row
# {name kind wf l nf drain gate source body}: kind nh, ph = nfet/pfet_g5v0d10v5, nl, pl = 1.8 V;
# wf is the width of one finger, so W = wf * nf. {gap um} leaves room; {dnw open}...{dnw close}
# puts the devices between them into a deep n-well; {strap net} leaves 2 um for a top plate's way
# down from the capacitors. Rows are listed from the bottom up; the last track list of each row
# orders its channel from the devices downwards.

set rows {}

# 1.8 V input inverters
lappend rows lv {
    {xmnhb    nl 0.5 0.15 1 phb   phase  vss vss}
    {xmnkb    nl 0.5 0.15 1 pkb   park   vss vss}
    {xmnrb    nl 0.5 0.15 1 rstb  rst_n  vss vss}
    {xmneinb  nl 0.5 0.15 1 einn  en_in  vss vss}
    {xmneserb nl 0.5 0.15 1 esern en_ser vss vss}
    {xmneoutb nl 0.5 0.15 1 eoutn en_out vss vss}
    {gap 3}
    {xmphb    pl 1 0.15 1 phb   phase  vdd vdd}
    {xmpkb    pl 1 0.15 1 pkb   park   vdd vdd}
    {xmprb    pl 1 0.15 1 rstb  rst_n  vdd vdd}
    {xmpeinb  pl 1 0.15 1 einn  en_in  vdd vdd}
    {xmpeserb pl 1 0.15 1 esern en_ser vdd vdd}
    {xmpeoutb pl 1 0.15 1 eoutn en_out vdd vdd}
} {vss vdd phase phb park pkb rst_n rstb en_in einn en_ser esern en_out eoutn}

# NMOS of the release latch and of the S_in and S_ser gate shifters
lappend rows ngate {
    {xmnr1    nh 2 0.5 1 hold  rst_n  vss   vss}
    {xmnr2    nh 2 0.5 1 relq  rstb   vss   vss}
    {xmnr3    nh 1 0.5 1 relq  hold   vss   vss}
    {xmnri    nh 1 0.5 1 rel   hold   vss   vss}
    {xmnein1  nh 2 0.5 1 ein   einn   vss   vss}
    {xmnein2  nh 2 0.5 1 einb  en_in  vss   vss}
    {xmngin1  nh 1 2   1 gin   ein    ngin  vss}
    {xmngin2  nh 1 2   1 ngin  rel    vss   vss}
    {xmneser1 nh 2 0.5 1 eser  esern  vss   vss}
    {xmneser2 nh 2 0.5 1 eserb en_ser vss   vss}
    {xmngser1 nh 1 2   1 gser  eser   ngser vss}
    {xmngser2 nh 1 2   1 ngser rel    vss   vss}
} {vss hold rst_n relq rstb rel ein einn einb en_in gin ngin eser esern eserb en_ser gser ngser}

# PMOS on vh: rail selector, release latch and hold pull-up, gate shifters of the three switches
lappend rows pvh {
    {xmph1    ph 4    0.5 1 vh    vbat  vsa  vh}
    {xmph2    ph 4    0.5 1 vh    vsa   vbat vh}
    {xmpr1    ph 0.42 2   1 hold  relq  vh   vh}
    {xmpr2    ph 0.42 2   1 relq  hold  vh   vh}
    {xmpw1    ph 0.42 20  1 nw1   nw1   vh   vh}
    {xmpw2    ph 0.42 20  1 hold  vdd   nw1  vh}
    {xmpri    ph 1    0.5 1 rel   hold  vh   vh}
    {xmpein1  ph 0.42 1   1 ein   einb  vh   vh}
    {xmpein2  ph 0.42 1   1 einb  ein   vh   vh}
    {xmpgin1  ph 2    0.5 1 gin   ein   vh   vh}
    {xmpgin2  ph 2    0.5 1 gin   rel   vh   vh}
    {xmpeser1 ph 0.42 1   1 eser  eserb vh   vh}
    {xmpeser2 ph 0.42 1   1 eserb eser  vh   vh}
    {xmpgser1 ph 2    0.5 1 gser  eser  vh   vh}
    {xmpgser2 ph 2    0.5 1 gser  rel   vh   vh}
    {xmpeout1 ph 0.42 1   1 eout  eoutb vh   vh}
    {xmpeout2 ph 0.42 1   1 eoutb eout  vh   vh}
    {xmpgout1 ph 2    0.5 1 gout  eout  vh   vh}
    {xmpgout2 ph 2    0.5 1 gout  rel   vh   vh}
} {vh vsa vbat hold relq nw1 vdd rel ein einb gin eser eserb gser eout eoutb gout}

# NMOS of the clock and park shifters, of the plate drive and of the S_out gate shifter
lappend rows ndrive {
    {xmnl1  nh 6 0.5 2 la  phb   vss vss}
    {xmnl2  nh 6 0.5 2 lab phase vss vss}
    {xmnk1  nh 6 0.5 1 pa  pkb   vss vss}
    {xmnk2  nh 6 0.5 1 pab park  vss vss}
    {xmnk3  nh 6 0.5 1 pab hold  vss vss}
    {xmny1a nh 2 0.5 1 y1  lab   vss vss}
    {xmny1b nh 2 0.5 1 y1  pa    vss vss}
    {xmny2a nh 2 0.5 1 y2  la    vss vss}
    {xmny2b nh 2 0.5 1 y2  pa    vss vss}
    {xmnx1  nh 1 0.5 1 y1  y2    vss vss}
    {xmnx2  nh 1 0.5 1 y2  y1    vss vss}
    {xmnz1  nh 4 0.5 1 z1  y1    vss vss}
    {xmnz2  nh 4 0.5 1 z2  y2    vss vss}
    {xmnb1  nh 6 0.5 2 b1  z1    vss vss}
    {xmnb2  nh 6 0.5 2 b2  z2    vss vss}
    {xmneout1 nh 2 0.5 1 eout  eoutn  vss   vss}
    {xmneout2 nh 2 0.5 1 eoutb en_out vss   vss}
    {xmngout1 nh 1 2   1 gout  eout   ngout vss}
    {xmngout2 nh 1 2   1 ngout rel    vss   vss}
} {vss phb pkb hold la pa y1 z1 b1 rel eout eoutn phase park lab pab y2 z2 b2 eoutb en_out gout ngout}

# PMOS on vsa: clock and park shifters, plate gating, cross-coupled pair, tapered chain
lappend rows pvsa {
    {xmpl1  ph 2 0.5 1 la  lab vsa vsa}
    {xmpl2  ph 2 0.5 1 lab la  vsa vsa}
    {xmpk1  ph 1 0.5 1 pa  pab vsa vsa}
    {xmpk2  ph 1 0.5 1 pab pa  vsa vsa}
    {xmpy1a ph 6 0.5 1 ny1 lab vsa vsa}
    {xmpy1b ph 6 0.5 1 y1  pa  ny1 vsa}
    {xmpy2a ph 6 0.5 1 ny2 la  vsa vsa}
    {xmpy2b ph 6 0.5 1 y2  pa  ny2 vsa}
    {xmpx1a ph 2 0.5 1 nx1 pa  vsa vsa}
    {xmpx1b ph 2 0.5 1 y1  y2  nx1 vsa}
    {xmpx2a ph 2 0.5 1 nx2 pa  vsa vsa}
    {xmpx2b ph 2 0.5 1 y2  y1  nx2 vsa}
    {xmpz1  ph 7 0.5 2 z1  y1  vsa vsa}
    {xmpz2  ph 7 0.5 2 z2  y2  vsa vsa}
    {xmpb1  ph 6 0.5 8 b1  z1  vsa vsa}
    {xmpb2  ph 6 0.5 8 b2  z2  vsa vsa}
} {vsa la pa y1 z1 ny1 nx1 b1 lab pab y2 z2 ny2 nx2 b2}

# the three switches with their bulk selectors, and the discharge devices of vin and vout
lappend rows pswitch {
    {xmbin2  ph 2 0.5 1  win  vsa   vin   win}
    {xmsin   ph 5 0.5 20 vin  gin   vsa   win}
    {xmbin1  ph 2 0.5 1  win  vin   vsa   win}
    {xmbin3  ph 4 0.5 1  win  gin   vsa   win}
    {gap 2.5}
    {xmbser2 ph 2 0.5 1  wser vprev vin   wser}
    {xmsser  ph 5 0.5 20 vin  gser  vprev wser}
    {xmbser1 ph 2 0.5 1  wser vin   vprev wser}
    {xmbser3 ph 4 0.5 1  wser gser  vprev wser}
    {gap 2.5}
    {xmsout  ph 5 0.5 30 vbat gout  vout  vbat}
    {gap 3}
    {xmdvin  nh 0.42 4 1 vin  hold  vss   vss}
    {xmdvout nh 0.42 4 1 vout hold  vss   vss}
} {vout vbat gout vin vsa win gin vprev wser gser hold vss}

# the NMOS pair (ABBA) in its deep n-well with the top-plate discharge devices, and the PMOS pair
# (ABBA), right under the capacitors; {strap net} leaves room for a top plate's way down
lappend rows pairs {
    {strap t1}
    {gap 2}
    {dnw open}
    {xmpt1   nh 0.42 4 1 t1   pa    vin   vin}
    {xmdt1   nh 0.42 4 1 t1   hold  vin   vin}
    {xmn1    nh 5 0.5 4  t1   t2    vin   vin}
    {xmn2    nh 5 0.5 8  t2   t1    vin   vin}
    {xmn1    nh 5 0.5 4  t1   t2    vin   vin}
    {xmdt2   nh 0.42 4 1 t2   hold  vin   vin}
    {xmpt2   nh 0.42 4 1 t2   pa    vin   vin}
    {dnw close}
    {gap 2}
    {strap t2}
    {gap 3}
    {xmp1    ph 5 0.5 12 t1   t2    vout  vout}
    {xmp2    ph 5 0.5 24 t2   t1    vout  vout}
    {xmp1    ph 5 0.5 12 t1   t2    vout  vout}
} {t1 vout t2 vin hold pa vh}

# vertical spines {net side}, from the core outwards; every port but vout has one. Nets that swing
# in antiphase (y1 and y2, z1 and z2, la and lab) stay apart, in the spines and in the tracks.
set spines {
    gin l  einb l  ein l  rel l  relq l  hold l  eoutn l  en_out l  esern l  en_ser l  einn l
    en_in l  rstb l  rst_n l  phb l  pkb l  phase l  park l  vin l  vdd l  vss l  b1 l
    la r  y1 r  z1 r  eser r  eserb r  gser r  pa r  lab r  y2 r  z2 r  eout r  eoutb r  gout r
    pab r  vh r  vsa r  vbat r  vprev r  b2 r
}
set ports {vsa vprev vbat vout phase park en_in en_ser en_out rst_n vdd vss}

# MIM unit: w = l of the schematic's cap_mim_m3_1. The kit's generator centres the unit's metal 3
# (w + 1.86 by w + 0.4, with the bottom-plate contact on the right) on its origin; the top plate's
# metal 4 spans px0..px1 across and +-py up and down.
set mimw 30
set hx3 [expr {($mimw + 1.86) / 2.0}]
set hy3 [expr {$mimw / 2.0 + 0.2}]
set px0 [expr {-$hx3 + 0.395}]
set px1 [expr {$mimw / 2.0 - 0.925}]
set py [expr {$mimw / 2.0 - 0.195}]
# wide nets: tracks 1 um and spines 1.5 um; the others 0.4 um
set wide {vss vdd vsa vh vin vout vbat vprev t1 t2 b1 b2 win wser}

# drawing helpers
proc u {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect m5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
proc mcon {x y} {
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc track {row net} {
    global ty
    if {![info exists ty($row,$net)]} { error "row $row has no track for $net" }
    return $ty($row,$net)
}
proc width_of {net} {
    global wide
    return [expr {[lsearch -exact $wide $net] >= 0 ? 1.0 : 0.4}]
}

# generate the device cells
# (the generators need Magic's internal units, so all cells are made before anything is placed)
array set kinds {
    nh {sky130_fd_pr__nfet_g5v0d10v5 0.275}
    ph {sky130_fd_pr__pfet_g5v0d10v5 0.32}
    nl {sky130_fd_pr__nfet_01v8 0.275}
    pl {sky130_fd_pr__pfet_01v8 0.32}
}
set made [dict create]
foreach {row devices tracks} $rows {
    foreach dev $devices {
        if {[llength $dev] < 9} { continue }
        lassign $dev name kind wf l nf
        set key "$kind $wf $l $nf"
        if {![dict exists $made $key]} {
            set cell [magic::gencell_makecell sky130::[lindex $kinds($kind) 0] \
                          w $wf l $l nf $nf guard 1 botc 0]
            dict set made $key $cell
        }
    }
}
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mimw l $mimw]

# extent of each cell and the centre line of its guard ring (FIXED_BBOX), in um
units microns
foreach {key cell} $made {
    load $cell
    select top cell
    dict set bbox $cell [box values]
    dict set ring $cell [cellname list property $cell FIXED_BBOX]
}

cellname create rcp_cell
load rcp_cell
select clear
snap internal

# place the rows
# Per row: tracks from the devices downwards, then the devices. Positions are in um.
set trackspace 0.4
set y 0.0
set placed {}
foreach {row devices tracks} $rows {
    # channel: the first track lies nearest the devices
    set ytop $y
    foreach net [lreverse $tracks] {
        set w [width_of $net]
        set ty($row,$net) [expr {$ytop + $trackspace + $w / 2.0}]
        set ytop [expr {$ytop + $trackspace + $w}]
    }
    set base [expr {$ytop + 0.8}]
    if {[lsearch -exact $devices {dnw open}] >= 0} { set base [expr {$base + 1.0}] }
    set x 0.0
    set top $base
    set dnw {}
    foreach dev $devices {
        if {[lindex $dev 0] eq "gap"} { set x [expr {$x + [lindex $dev 1]}]; continue }
        if {[lindex $dev 0] eq "strap"} {
            set strap([lindex $dev 1]) [list $row [expr {$x + 1.0}]]
            set x [expr {$x + 2.0}]
            continue
        }
        if {$dev eq "dnw open"} {
            set dnwx0 $x
            set x [expr {$x + 3.7}]
            set rowbase $base
            set base [expr {$base + 3.7}]
            continue
        }
        if {$dev eq "dnw close"} {
            set x [expr {$x + 3.7}]
            lappend dnw [list $dnwx0 $rowbase $x]
            set base $rowbase
            continue
        }
        lassign $dev name kind wf l nf d g s b
        set cell [dict get $made "$kind $wf $l $nf"]
        lassign [dict get $bbox $cell] bx0 by0 bx1 by1
        set xc [expr {$x - $bx0}]
        set yc [expr {$base - $by0}]
        getcell $cell child 0 0 parent [u $xc] [u $yc]
        select clear
        lappend placed [list $row $dev $xc $yc $cell]
        set x [expr {$xc + $bx1}]
        set top [expr {max($top, $yc + $by1, $yc + $wf / 2.0 + 1.5)}]
    }
    foreach d $dnw {
        lassign $d x0 y0 x1
        set dnwbox($row) [list $x0 $y0 $x1 [expr {$top + 3.7}]]
        set top [expr {$top + 3.7}]
    }
    set rowright($row) $x
    set y [expr {$top + 0.8}]
    if {[lsearch -exact $devices {dnw open}] >= 0} { set y [expr {$y + 2.5}] }
}
set coreright 0.0
foreach {row devices tracks} $rows { set coreright [expr {max($coreright, $rowright($row))}] }

# wells
# one n-well over each run of PMOS with the same body in a row
set runs {}
foreach p $placed {
    lassign $p row dev xc yc cell
    lassign $dev name kind wf l nf d g s b
    lassign [dict get $bbox $cell] bx0 by0 bx1 by1
    set box [list [expr {$xc + $bx0}] [expr {$yc + $by0}] [expr {$xc + $bx1}] [expr {$yc + $by1}]]
    set last [lindex $runs end]
    if {[string index $kind 0] eq "p" && [llength $last] && [lindex $last 0] eq "$row $b"} {
        lassign [lindex $last 1] x0 y0 x1 y1
        lset runs end 1 [list $x0 [expr {min($y0, [lindex $box 1])}] [lindex $box 2] [expr {max($y1, [lindex $box 3])}]]
    } elseif {[string index $kind 0] eq "p"} {
        lappend runs [list "$row $b" $box]
    } else {
        lappend runs [list "$row -" {}]
    }
}
foreach r $runs {
    if {[lindex $r 1] ne {}} { rect nwell {*}[lindex $r 1] }
}
# deep n-well with its n-well ring on vh, tapped along its lower side
foreach row [array names dnwbox] {
    lassign $dnwbox($row) x0 y0 x1 y1
    rect dnwell [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
    rect nwell $x0 $y0 $x1 [expr {$y0 + 2.0}]
    rect nwell $x0 [expr {$y1 - 2.0}] $x1 $y1
    rect nwell $x0 $y0 [expr {$x0 + 2.0}] $y1
    rect nwell [expr {$x1 - 2.0}] $y0 $x1 $y1
    set tc [expr {$y0 + 1.0}]
    rect mvnsd [expr {$x0 + 0.84}] [expr {$tc - 0.145}] [expr {$x1 - 0.84}] [expr {$tc + 0.145}]
    rect mvnsc [expr {$x0 + 0.96}] [expr {$tc - 0.085}] [expr {$x1 - 0.96}] [expr {$tc + 0.085}]
    rect li [expr {$x0 + 0.88}] [expr {$tc - 0.085}] [expr {$x1 - 0.88}] [expr {$tc + 0.085}]
    mcon [expr {$x0 + 1.2}] $tc
    rect m1 [expr {$x0 + 1.085}] [track $row vh] [expr {$x0 + 1.315}] $tc
    lappend stubs($row,vh) [list m1 [expr {$x0 + 1.2}] [track $row vh]]
}

# stubs from devices to tracks
foreach p $placed {
    lassign $p row dev xc yc cell
    lassign $dev name kind wf l nf d g s b
    set pitch [expr {$l + 0.29}]
    # sources and drains: strips at the finger edges, drains on the even ones
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $s : $d}]
        set xs [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        set yt [track $row $net]
        rect m1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] [expr {$yc - $wf / 2.0 + 0.1}]
        lappend stubs($row,$net) [list m1 $xs $yt]
    }
    # gates: joined on metal 1 along the top contacts, taken up to metal 3 and down to the track
    set yg [expr {$yc + $wf / 2.0 + [lindex $kinds($kind) 1]}]
    set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set xg0 [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    set xg1 [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
    rect m1 [expr {$xg0 - $half}] [expr {$yg - 0.115}] [expr {$xg1 + $half}] [expr {$yg + 0.115}]
    set xg [expr {$xg0 + ($nf / 2) * $pitch}]
    set yv [expr {$yg + 0.045}]
    via1 $xg $yv
    rect m2 [expr {$xg - 0.185}] [expr {$yv - 0.16}] [expr {$xg + 0.185}] [expr {$yv + 0.785}]
    via2 $xg [expr {$yv + 0.6}]
    set yt [track $row $g]
    rect m3 [expr {$xg - 0.2}] $yt [expr {$xg + 0.2}] [expr {$yv + 0.6}]
    lappend stubs($row,$g) [list m3 $xg $yt]
    # body: from the lower left corner of the guard ring
    lassign [dict get $ring $cell] rx0 ry0 rx1 ry1
    set xr [expr {$xc + $rx0}]
    set yr [expr {$yc + $ry0}]
    mcon $xr $yr
    set yt [track $row $b]
    rect m1 [expr {$xr - 0.115}] $yt [expr {$xr + 0.115}] $yr
    lappend stubs($row,$b) [list m1 $xr $yt]
}

# the top plates come down on metal 3 where the rows left room ({strap net})
foreach net [array names strap] {
    lassign $strap($net) row xs
    lappend stubs($row,$net) [list m3 $xs [track $row $net]]
}

# spines and tracks
set xl -1.5
set xr [expr {$coreright + 1.5}]
foreach {net side} $spines {
    set w [expr {[lsearch -exact $wide $net] >= 0 ? 1.5 : 0.4}]
    if {$side eq "l"} {
        set sx($net) [expr {$xl - $w / 2.0}]
        set xl [expr {$xl - $w - 0.5}]
    } else {
        set sx($net) [expr {$xr + $w / 2.0}]
        set xr [expr {$xr + $w + 0.5}]
    }
    set sw($net) $w
}
# the capacitor array stands centred over the rows and their spines
set colgap 4.0
set unitx [expr {2 * $hx3 + $colgap}]
set arrx0 [expr {($xl + $xr) / 2.0 - (6 * $unitx + $colgap) / 2.0}]

foreach {row devices tracks} $rows {
    foreach net $tracks {
        if {![info exists stubs($row,$net)]} { error "track $net of row $row is unused" }
        set xs [lmap st $stubs($row,$net) {lindex $st 1}]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[info exists sx($net)]} {
            set x0 [expr {min($x0, $sx($net))}]
            set x1 [expr {max($x1, $sx($net))}]
            via2 $sx($net) $ty($row,$net)
            lappend spany($net) $ty($row,$net)
        }
        set w [width_of $net]
        rect m2 [expr {$x0 - 0.2}] [expr {$ty($row,$net) - $w / 2.0}] [expr {$x1 + 0.2}] [expr {$ty($row,$net) + $w / 2.0}]
        foreach st $stubs($row,$net) {
            lassign $st layer xs yt
            if {$layer eq "m1"} { via1 $xs $yt } else { via2 $xs $yt }
        }
    }
}

# vout straight up from the output switch to the PMOS pair
# The riser keeps 1.4 um from every gate stub of the two rows, which are on metal 3 as well.
set blocked {}
foreach key [array names stubs] {
    if {[lindex [split $key ,] 0] ni {pairs pswitch}} { continue }
    foreach st $stubs($key) {
        if {[lindex $st 0] eq "m3"} { lappend blocked [lindex $st 1] }
    }
}
set lo -1e9
set hi 1e9
foreach row {pairs pswitch} {
    set xs [lmap st $stubs($row,vout) {lindex $st 1}]
    set lo [expr {max($lo, [tcl::mathfunc::min {*}$xs])}]
    set hi [expr {min($hi, [tcl::mathfunc::max {*}$xs])}]
}
set mid [expr {($lo + $hi) / 2.0}]
set xv {}
for {set d 0} {$xv eq {} && $d < 100} {incr d} {
    foreach x [list [expr {$mid + 0.1 * $d}] [expr {$mid - 0.1 * $d}]] {
        set near [lmap b $blocked {expr {abs($x - $b) < 1.4 ? $b : [continue]}}]
        if {$xv eq {} && ![llength $near]} { set xv $x }
    }
}
if {$xv eq {}} { error "no room for the vout riser near $mid" }
set yr0 [track pswitch vout]
set yr1 [track pairs vout]
rect m3 [expr {$xv - 0.75}] [expr {$yr0 - 0.5}] [expr {$xv + 0.75}] [expr {$yr1 + 0.5}]
foreach dx {-0.35 0.35} {
    via2 [expr {$xv + $dx}] $yr0
    via2 [expr {$xv + $dx}] $yr1
}

# flying capacitors
# Unit (r, c), r = 0..3 from the bottom, belongs to c1 where r + c is even.
# Top plates: in a checkerboard the units of one capacitor touch at their corners. At each
# crossing of a row gap with a column gap a metal-4 bridge joins the lower-left and upper-right
# units and a metal-5 bridge the upper-left and lower-right ones; the two cross at one point
# only, and no wire runs along a plate of the other capacitor. One unit of the lowest row takes
# each top plate down to its strap.
# Bottom plates: the gaps between columns carry one metal-3 bus each, b1 in gaps 0, 2, 4, 6
# and b2 in gaps 1, 3, 5 (gap c lies left of column c). In every gap the units of the bus's own
# net lie on the right in even rows and on the left in odd ones, so the bus runs along their
# edges and crosses the gap in each row gap; it keeps 3 um from the units of the other net. The
# b1 buses meet above the array and come down the leftmost gap, the b2 buses meet below it.
set ys [expr {$y + 1.0}]
set yb [expr {$y + 3.5}]
set rowgap 4.0
set arry0 [expr {$yb + 0.75 + 4.0}]
set unity [expr {2 * $hy3 + $rowgap}]
set arry1 [expr {$arry0 + 4 * $unity}]
proc gapy {g} {
    global arry0 unity rowgap
    return [expr {$arry0 + $g * $unity - $rowgap / 2.0}]
}
proc gapx {k} {
    global arrx0 unitx colgap
    return [expr {$arrx0 + $k * $unitx + $colgap / 2.0}]
}
proc unitxy {r c} {
    global arrx0 arry0 unitx unity colgap
    global hx3 hy3
    return [list [expr {$arrx0 + $colgap + $hx3 + $c * $unitx}] [expr {$arry0 + $hy3 + $r * $unity}]]
}
lappend spany(b1) $yb
lappend spany(b2) $yb
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        lassign [unitxy $r $c] xc yc
        getcell $mim child 0 0 parent [u $xc] [u $yc]
        select clear
    }
}
# corner bridges; al, ar and av are the distances from a gap's centre to the top plates on its
# left, right and either side
set al [expr {$colgap / 2.0 + $hx3 - $px1}]
set ar [expr {$colgap / 2.0 + $hx3 + $px0}]
set av [expr {$rowgap / 2.0 + $hy3 - $py}]
for {set i 1} {$i < 4} {incr i} {
    for {set j 1} {$j < 6} {incr j} {
        set xi [gapx $j]
        set yi [gapy $i]
        # lower left to upper right, metal 4
        rect m4 [expr {$xi - $al - 1.5}] [expr {$yi - 0.4}] [expr {$xi + $ar + 1.5}] [expr {$yi + 0.4}]
        rect m4 [expr {$xi - $al - 1.5}] [expr {$yi - $av - 1.0}] [expr {$xi - $al - 0.5}] [expr {$yi + 0.4}]
        rect m4 [expr {$xi + $ar + 0.5}] [expr {$yi - 0.4}] [expr {$xi + $ar + 1.5}] [expr {$yi + $av + 1.0}]
        # upper left to lower right, metal 5: crosses the metal-4 bridge once, on vias in tabs
        set xa [expr {$xi - $al - 0.8}]
        set xb [expr {$xi + $ar + 0.8}]
        rect m4 [expr {$xa - 0.8}] [expr {$yi + 0.8}] [expr {$xa + 0.8}] [expr {$yi + $av + 1.0}]
        rect m4 [expr {$xb - 0.8}] [expr {$yi - $av - 1.0}] [expr {$xb + 0.8}] [expr {$yi - 0.8}]
        rect via4 [expr {$xa - 0.59}] [expr {$yi + 1.01}] [expr {$xa + 0.59}] [expr {$yi + 2.19}]
        rect via4 [expr {$xb - 0.59}] [expr {$yi - 2.19}] [expr {$xb + 0.59}] [expr {$yi - 1.01}]
        rect m5 [expr {$xa - 0.8}] [expr {$yi + 0.8}] [expr {$xi + 0.8}] [expr {$yi + 2.4}]
        rect m5 [expr {$xi - 0.8}] [expr {$yi - 2.4}] [expr {$xi + 0.8}] [expr {$yi + 2.4}]
        rect m5 [expr {$xi - 0.8}] [expr {$yi - 2.4}] [expr {$xb + 0.8}] [expr {$yi - 0.8}]
    }
}
# each top plate down to its strap: from the nearest unit of its net in the lowest row (a unit's
# top plate is centred 0.73 um left of its origin)
set level(t1) [expr {$arry0 - 1.2}]
set level(t2) [expr {$arry0 - 2.8}]
foreach net {t1 t2} {
    lassign $strap($net) row xs
    set best {}
    for {set c [expr {$net eq "t1" ? 0 : 1}]} {$c < 6} {incr c 2} {
        set xt [expr {[lindex [unitxy 0 $c] 0] - 0.73}]
        if {$best eq {} || abs($xt - $xs) < abs($best - $xs)} { set best $xt }
    }
    set yc [lindex [unitxy 0 0] 1]
    set yh $level($net)
    rect m4 [expr {$best - 1.0}] [expr {$yh - 0.4}] [expr {$best + 1.0}] [expr {$yc - $py + 1.0}]
    rect m4 [expr {min($best, $xs) - 1.0}] [expr {$yh - 0.4}] [expr {max($best, $xs) + 1.0}] [expr {$yh + 0.4}]
    rect m4 [expr {$xs - 0.5}] [expr {$ys - 0.25}] [expr {$xs + 0.5}] [expr {$yh + 0.4}]
    via3 $xs $ys
    rect m3 [expr {$xs - 0.5}] [track $row $net] [expr {$xs + 0.5}] $ys
    set span($net) [list [expr {min($best, $xs)}] [expr {max($best, $xs)}] $xs $best]
}
# the two ways down must not cross
lassign $span(t1) a0 a1 as1 ab1
lassign $span(t2) b0 b1 bs2 bb2
if {($as1 > $b0 - 2.0 && $as1 < $b1 + 2.0) || ($bb2 > $a0 - 2.0 && $bb2 < $a1 + 2.0)} {
    error "the top-plate straps cross: t1 $span(t1), t2 $span(t2)"
}
# bottom-plate buses along the units of their own net
set ytopm3 [expr {$arry1 - $rowgap}]
set yb1top [expr {$ytopm3 + 2.0 + 0.75}]
set busw 1.0
proc busx {k r} {
    global colgap busw
    set edge [expr {$colgap / 2.0}]
    if {$r % 2 == 0} {
        return [list [expr {[gapx $k] + $edge - $busw}] [expr {[gapx $k] + $edge + 0.2}]]
    }
    return [list [expr {[gapx $k] - $edge - 0.2}] [expr {[gapx $k] - $edge + $busw}]]
}
for {set k 0} {$k <= 6} {incr k} {
    for {set r 0} {$r < 4} {incr r} {
        lassign [busx $k $r] x0 x1
        if {$r > 0} {
            set y0 [expr {[gapy $r] - 0.5}]
        } elseif {$k % 2 == 1 || $k == 0} {
            set y0 [expr {$yb - 0.75}]
        } else {
            set y0 $arry0
        }
        if {$r < 3} {
            set y1 [expr {[gapy [expr {$r + 1}]] + 0.5}]
            rect m3 [lindex [busx $k 1] 0] [expr {$y1 - 1.0}] [lindex [busx $k 0] 1] $y1
        } elseif {$k % 2 == 0} {
            set y1 [expr {$yb1top + 0.75}]
        } else {
            set y1 $ytopm3
        }
        rect m3 $x0 $y0 $x1 $y1
    }
}
rect m3 [lindex [busx 0 3] 0] [expr {$yb1top - 0.75}] [lindex [busx 6 3] 1] [expr {$yb1top + 0.75}]
lassign [busx 0 0] x0 x1
rect m3 [expr {min($sx(b1) - 0.75, $x0)}] [expr {$yb - 0.75}] [expr {max($sx(b1) + 0.75, $x1)}] [expr {$yb + 0.75}]
lassign [busx 1 0] x0 x1
rect m3 $x0 [expr {$yb - 0.75}] [expr {max($sx(b2) + 0.75, $x1)}] [expr {$yb + 0.75}]

# spines, each from its lowest to its highest connection
foreach {net side} $spines {
    if {![info exists spany($net)]} { error "spine $net meets no track" }
    set y0 [tcl::mathfunc::min {*}$spany($net)]
    set y1 [tcl::mathfunc::max {*}$spany($net)]
    set h [expr {$sw($net) / 2.0}]
    rect m3 [expr {$sx($net) - $h}] [expr {$y0 - 0.4}] [expr {$sx($net) + $h}] [expr {$y1 + 0.4}]
}

# port labels on the spines, and vout on its track under the PMOS pair
foreach net $ports {
    if {![info exists sx($net)]} {
        set xs [lmap st $stubs(pairs,$net) {lindex $st 1}]
        set x0 [tcl::mathfunc::min {*}$xs]
        set yt [track pairs $net]
        box values [u $x0] [u [expr {$yt - 0.4}]] [u [expr {$x0 + 1.0}]] [u [expr {$yt + 0.4}]]
        label $net c m2
        port make
        continue
    }
    set y0 [tcl::mathfunc::min {*}$spany($net)]
    set h [expr {$sw($net) / 2.0}]
    box values [u [expr {$sx($net) - $h}]] [u [expr {$y0 - 0.4}]] [u [expr {$sx($net) + $h}]] [u [expr {$y0 + 0.4}]]
    label $net c m3
    port make
}

# while debugging (RCP_DEBUG=1), every track carries its net's name
if {[info exists env(RCP_DEBUG)]} {
    foreach {row devices tracks} $rows {
        foreach net $tracks {
            set xs [lmap st $stubs($row,$net) {lindex $st 1}]
            set x0 [tcl::mathfunc::min {*}$xs]
            box values [u $x0] [u $ty($row,$net)] [u $x0] [u $ty($row,$net)]
            label $net c m2
        }
    }
}

# write
select top cell
puts "rcp_cell: [box values] um"
gds write $out/rcp_cell.gds
quit -noprompt
