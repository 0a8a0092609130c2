drc off
units microns
cellname create ea
load ea

# rows, top down: groups of {ring net devices}; a device is {name type w l D G S} or
# {name rppd w l top bottom}. No finger is wider than 10 um: the kit's models do not scale past
# it (one 40 um lv pmos finger carries a tenth of four 10 um ones at the pair's bias).
set rows {
  {
    {hvnw vin {
      {XP4   hv_pmos 4  1    g      d2    vin}
      {XP3   hv_pmos 4  1    d2     d2    vin}
      {XAC1  hv_pmos 1  0.45 d2     awb   vin}
      {XPG.1 hv_pmos 8  0.5  g      u     vin}
      {XPG.2 hv_pmos 8  0.5  g      u     vin}
      {XPG.3 hv_pmos 8  0.5  g      u     vin}
      {XPG.4 hv_pmos 8  0.5  g      u     vin}
      {XPD   hv_pmos 2  0.5  u      u     vin}
      {XAC2  hv_pmos 1  0.45 u      awb   vin}
      {XPU.1 hv_pmos 7  2    u      pb    vin}
      {XPU.2 hv_pmos 7  2    u      pb    vin}
      {XT.1  hv_pmos 10 2    cs     pb    vin}
      {XT.2  hv_pmos 10 2    cs     pb    vin}
      {XPB   hv_pmos 4  2    s      pb    vin}
      {XPC   hv_pmos 1  2    vcl    pb    vin}
      {XOT   hv_pmos 8  2    oc     pb    vin}
      {XPSD  hv_pmos 4  0.5  fd     fd    vin}
      {XPSM  hv_pmos 4  0.5  e      fd    vin}
      {XSP1  hv_pmos 0.5 0.45 s2g  run_h vin}
      {XSP2  hv_pmos 0.5 0.45 s2g  ok_h  vin}
      {XSIP  hv_pmos 1  0.45 s1g    s2g   vin}
      {XAI2  hv_pmos 1  0.45 v1     awb   ai}
      {XAI1.1 hv_pmos 8 2    ai     pb    vin}
      {XAI1.2 hv_pmos 8 2    ai     pb    vin}
      {XWT   hv_pmos 8  2    wc     pb    vin}
      {XWP   hv_pmos 2  2    fl     pb    vin}
      {XGT   hv_pmos 1  2    gc     pb    vin}
      {XGP   hv_pmos 2  2    gh     pb    vin}
      {XGIP  hv_pmos 0.5 0.45 gl    gh    vin}
      {XAP1  hv_pmos 0.5 0.45 awb   run_h vin}
      {XAP2  hv_pmos 0.5 0.45 awb   ok_h  vin}
      {XAP3  hv_pmos 0.5 0.45 awb   fl    vin}
      {XAP4  hv_pmos 0.5 0.45 awb   gl    vin}
      {XAIP  hv_pmos 1  0.45 aw     awb   vin}
      {XFPS.1 hv_pmos 1 0.5  g      xa    vin}
      {XFPS.2 hv_pmos 1 0.5  g      xa    vin}
      {XFPS.3 hv_pmos 1 0.5  g      xa    vin}
      {XFPA  hv_pmos 1  0.5  xa     xa    vin}
      {XFPS.4 hv_pmos 1 0.5  g      xa    vin}
      {XFPS.5 hv_pmos 1 0.5  g      xa    vin}
      {XFPS.6 hv_pmos 1 0.5  g      xa    vin}
      {XFPS.7 hv_pmos 1 0.5  g      xa    vin}
      {XFI   hv_pmos 0.5 4   fa     pb    vin}
      {XFS.1 hv_pmos 4  4    xs     pb    vin}
      {XFR.1 hv_pmos 3.9 4   y      pb    vin}
      {XFR.2 hv_pmos 3.9 4   y      pb    vin}
      {XFS.2 hv_pmos 4  4    xs     pb    vin}
    }}
    {hvnw t {
      {XFT   hv_pmos 2  0.45 t      en_hb vin}
    }}
  }
  {
    {nw cs {
      {XD.1  lv_pmos 10 1 cs cs  cs}
      {XP1.1 lv_pmos 10 1 v1 ref cs}
      {XP2.1 lv_pmos 10 1 vd fb  cs}
      {XP2.2 lv_pmos 10 1 vd fb  cs}
      {XP1.2 lv_pmos 10 1 v1 ref cs}
      {XP1.3 lv_pmos 10 1 v1 ref cs}
      {XP2.3 lv_pmos 10 1 vd fb  cs}
      {XP2.4 lv_pmos 10 1 vd fb  cs}
      {XP1.4 lv_pmos 10 1 v1 ref cs}
      {XD.2  lv_pmos 10 1 cs cs  cs}
    }}
    {nw oc {
      {XO1 lv_pmos 8 2 od1 fb  oc}
      {XO2 lv_pmos 8 2 od2 ref oc}
    }}
    {nw wc {
      {XD.7  lv_pmos 2 2 wc wc  wc}
      {XW1.1 lv_pmos 2 2 w1 fb  wc}
      {XW2.1 lv_pmos 2 2 wo ref wc}
      {XW2.2 lv_pmos 2 2 wo ref wc}
      {XW1.2 lv_pmos 2 2 w1 fb  wc}
      {XD.8  lv_pmos 2 2 wc wc  wc}
    }}
    {nw gc {
      {XG1.1 lv_pmos 2 1 gd  n4d gc}
      {XG1.2 lv_pmos 2 1 gd  n4d gc}
      {XG1.3 lv_pmos 2 1 gd  n4d gc}
      {XG1.4 lv_pmos 2 1 gd  n4d gc}
      {XG2   lv_pmos 1 1 vss vss gc}
      {XG1.5 lv_pmos 2 1 gd  n4d gc}
      {XG1.6 lv_pmos 2 1 gd  n4d gc}
      {XG1.7 lv_pmos 2 1 gd  n4d gc}
      {XG1.8 lv_pmos 2 1 gd  n4d gc}
    }}
    {nw fr {
      {XFBR lv_pmos 2 0.5 vss vss fr}
    }}
    {nw y {
      {XFB  lv_pmos 0.5 0.5 xb vss y}
    }}
  }
  {
    {nw v1 {
      {XPH lv_pmos 4 1 vss vd v1}
    }}
    {p vss {
      {XD.3  lv_nmos 2 6 vss vss vss}
      {XN1.1 lv_nmos 2 6 vd  vd  vss}
      {XN2.1 lv_nmos 2 6 v1  vd  vss}
      {XN2.2 lv_nmos 2 6 v1  vd  vss}
      {XN1.2 lv_nmos 2 6 vd  vd  vss}
      {XD.4  lv_nmos 2 6 vss vss vss}
      {XD.5  lv_nmos 3 6 vss vss vss}
      {XN6.1 lv_nmos 3 6 n6d v1  n6s}
      {XN3.1 lv_nmos 3 6 n3d v1  n3s}
      {XN4.1 lv_nmos 3 6 n4d vd  n4s}
      {XN5.1 lv_nmos 3 6 s   v1  n5s}
      {XN5.2 lv_nmos 3 6 s   v1  n5s}
      {XN4.2 lv_nmos 3 6 n4d vd  n4s}
      {XN3.2 lv_nmos 3 6 n3d v1  n3s}
      {XN6.2 lv_nmos 3 6 n6d v1  n6s}
      {XD.6  lv_nmos 3 6 vss vss vss}
      {XD.9  lv_nmos 4 2 vss vss vss}
      {XFD.1 lv_nmos 4 2 xd  xd  vss}
      {XFM.1 lv_nmos 4 2 ym  xd  vss}
      {XFM.2 lv_nmos 4 2 ym  xd  vss}
      {XFD.2 lv_nmos 4 2 xd  xd  vss}
      {XD.10 lv_nmos 4 2 vss vss vss}
      {XFNS.1 lv_nmos 1 0.5 xn xb vss}
      {XFNS.2 lv_nmos 1 0.5 xn xb vss}
      {XFNS.3 lv_nmos 1 0.5 xn xb vss}
      {XFNB  lv_nmos 1 0.5 xb  xb  vss}
      {XFNS.4 lv_nmos 1 0.5 xn xb vss}
      {XFNS.5 lv_nmos 1 0.5 xn xb vss}
      {XFNS.6 lv_nmos 1 0.5 xn xb vss}
      {XFNS.7 lv_nmos 1 0.5 xn xb vss}
      {XWD.1 lv_nmos 1 1 w1  w1  vss}
      {XWM.1 lv_nmos 1 1 wo  w1  vss}
      {XWD.2 lv_nmos 1 1 w1  w1  vss}
      {XWM.2 lv_nmos 1 1 wo  w1  vss}
      {XWD.3 lv_nmos 1 1 w1  w1  vss}
      {XWM.3 lv_nmos 1 1 wo  w1  vss}
      {XWD.4 lv_nmos 1 1 w1  w1  vss}
      {XWM.4 lv_nmos 1 1 wo  w1  vss}
      {XWD.5 lv_nmos 1 1 w1  w1  vss}
      {XWI   lv_nmos 4 0.5 wi wo  vss}
      {XGM.1 lv_nmos 2 2 gm  gd  vss}
      {XGM.2 lv_nmos 2 2 gm  gd  vss}
      {XGD   lv_nmos 2 2 gd  gd  vss}
      {XGM.3 lv_nmos 2 2 gm  gd  vss}
      {XGM.4 lv_nmos 2 2 gm  gd  vss}
    }}
  }
  {
    {hvp vss {
      {XMB.1 hv_nmos 10  0.5  g      s      vss}
      {XMB.2 hv_nmos 10  0.5  g      s      vss}
      {XMB.3 hv_nmos 10  0.5  g      s      vss}
      {XMB.4 hv_nmos 10  0.5  g      s      vss}
      {XMD   hv_nmos 1   0.5  s      s      vss}
      {XKB   hv_nmos 1   0.45 s      e      vss}
      {XNSE  hv_nmos 1   8    e      nb     vss}
      {XON1  hv_nmos 2   4    od1    od1    vss}
      {XOM   hv_nmos 2.6 4    od2    od1    vss}
      {XON3  hv_nmos 1   0.5  od2    od2    vss}
      {XOS.1 hv_nmos 8   0.5  nf     od2    vss}
      {XOS.2 hv_nmos 8   0.5  nf     od2    vss}
      {XSN1  hv_nmos 1   0.45 s2g    run_h  s2a}
      {XSN2  hv_nmos 1   0.45 s2a    ok_h   vss}
      {XSK   hv_nmos 0.5 0.45 s2a    s2g    vss}
      {XSIN  hv_nmos 1   0.45 s1g    s2g    vss}
      {XCD   hv_nmos 10  0.5  vcl    vcl    ncr}
      {XCF1  hv_nmos 10  0.5  fd     vcl    v1}
      {XC4   hv_nmos 4   1    g      cb     n4d}
      {XC3   hv_nmos 4   1    d2     cb     n3d}
      {XC6   hv_nmos 4   1    u      cb     n6d}
      {XCF.1 hv_nmos 10  1    vout   cb     nf}
      {XCF.2 hv_nmos 10  1    vout   cb     nf}
      {XCF.3 hv_nmos 10  1    vout   cb     nf}
      {XCF.4 hv_nmos 10  1    vout   cb     nf}
      {XCF.5 hv_nmos 10  1    vout   cb     nf}
      {XS2.1 hv_nmos 10  0.45 cm1b   s2g    vss}
      {XS2.2 hv_nmos 10  0.45 cm1b   s2g    vss}
      {XS1   hv_nmos 4   0.45 cm1b   s1g    v1}
      {XAH   hv_nmos 2   0.45 v1     aw     vd}
    }}
    {p vss {
      {XRD.1 rppd 1 30.8 vss vss}
      {XR4   rppd 1 30.8 n4s vss}
      {XR3   rppd 1 30.8 n3s vss}
      {XR5   rppd 1 30.8 n5s vss}
      {XR6   rppd 1 30.8 n6s vss}
      {XRD.2 rppd 1 30.8 vss vss}
    }}
    {p vss {
      {XNCR  lv_nmos 6  6 ncr ncr vss}
      {XNF.1 lv_nmos 10 6 nf  v1  vss}
      {XNF.2 lv_nmos 10 6 nf  v1  vss}
      {XNF.3 lv_nmos 10 6 nf  v1  vss}
      {XNF.4 lv_nmos 10 6 nf  v1  vss}
    }}
    {hvp vss {
      {XFDC  hv_nmos 8   1    xs     xs     xd}
      {XFMC  hv_nmos 8   1    y      xs     ym}
      {XFAR  hv_nmos 8   0.5  fa     fa     fr}
      {XFA   hv_nmos 2   0.5  xa     fa     y}
      {XFNC  hv_nmos 4   1    g      cb     xn}
      {XWK   hv_nmos 2   0.5  fl     cb     wi}
      {XGK   hv_nmos 2   0.5  gh     cb     gm}
      {XGIN  hv_nmos 0.5 0.45 gl     gh     vss}
      {XAN1  hv_nmos 1   0.45 awb    run_h  a1}
      {XAN2  hv_nmos 1   0.45 a1     ok_h   a2}
      {XAN3  hv_nmos 1   0.45 a2     fl     a3}
      {XAN4  hv_nmos 1   0.45 a3     gl     vss}
      {XAK1  hv_nmos 0.3 8    a1     nb     vss}
      {XAK2  hv_nmos 0.3 8    a2     nb     vss}
      {XAK3  hv_nmos 0.3 8    a3     nb     vss}
      {XAIN  hv_nmos 0.5 0.45 aw     awb    vss}
      {XHX   hv_nmos 0.5 0.45 xs     en_hb  vss}
      {XHE   hv_nmos 0.5 0.45 e      en_hb  vss}
      {XHF   hv_nmos 0.5 0.45 fl     en_hb  vss}
      {XHG   hv_nmos 0.5 0.45 gh     en_hb  vss}
    }}
  }
}

# tracks of each channel, top down: channel k lies above row k, the last one below the rows; a
# net named twice has a track for the row above and one for the row below
set channels {
  {pb u d2 fd run_h awb gh ok_h fl gl xa en_hb s2g}
  {vin g u d2 s vcl oc fd e s2g s1g v1 ai fl gc gh gl awb aw xa fa y xs t cs wc ref fb n4d vss}
  {oc od1 od2 cs vd v1 wc gc fr y w1 wo gd xb vss vd v1 xd}
  {vd n6d n3d n4d vss v1 s xd ym xb xn w1 wo wi gd gm n5s n4s n3s n6s vss v1 s ncr cb vcl e nb
   od1 od2 run_h s2g s1g xs fa gh ok_h fl gl awb aw en_hb}
  {g u d2 n4d n3d n6d vout nf cm1b vss vd ncr vcl fd v1 s e od1 od2 s2g s2a s1g xd y ym fa fr xa xn fl
   wi gh gm gl awb a1 a2 a3 aw xs}
}

# caps below the rows, left to right: {name side bottom-plate top-plate}
set caps {{XCM2 65 g vout} {XCM1 75 cm1b vout} {XCM1B 50 cm1b vout} {XCS 22 xs t}}

# spines placed by hand, else near their pins' mean x: g's stays at the left of its cap, where
# the feed's pins at the right would have set it beside v1's
set spinex {g 11.5}

set ports {vin vss ref fb vd v1 g vout pb nb cb run_h ok_h en_hb}

set pitch 0.7
set chmargin 1.2
set gap {hv_pmos 0.6 lv_pmos 0.6 lv_nmos 0.8 hv_nmos 1.0 rppd 0.8}
set ringm {hvnw 1.5 nw 1.2 p 1.2 hvp 1.5}
set groupgap 4.0

proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {s 0.3}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a generated cell and, from a labelled copy, its pins and box
proc gen {type args} {
    global geo
    set key [concat $type $args]
    if {[info exists geo($key)]} {return $geo($key)}
    set p [sg13g2::${type}_check [magic::gencell_defaults $type sg13g2 $args]]
    set probe [magic::gencell_makecell sg13g2::$type {*}[dict merge $p {doports 1}]]
    load $probe
    select top cell
    set bb [box values]
    set pins {}
    set names {D G S}
    if {$type eq "rppd"} {set names {R1 R2}}
    if {$type eq "cap_cmim"} {set names {C1 C2}}
    foreach n $names {
        box values -999 -999 -999 -999
        findlabel $n
        set b [box values]
        if {[lindex $b 0] == -999} {error "$type $args: no pin $n"}
        dict set pins $n [lrange $b 0 1]
    }
    set cell [magic::gencell_makecell sg13g2::$type {*}[dict merge $p {doports 0}]]
    load ea
    cellname delete $probe
    set geo($key) [list $cell $bb $pins]
    return $geo($key)
}

proc devgen {type w l} {
    if {$type eq "rppd"} {
        return [gen rppd w $w l $l bar 0 guard 0]
    }
    return [gen sg13_$type w $w l $l nf 1 botc 0 topc 1 guard 0]
}

# place the rows; drops collects {channel net x y} for every pin
set drops {}
set ringboxes {}
set y 0.0
set chy {}
for {set k 0} {$k <= [llength $rows]} {incr k} {
    # channel k: tracks from y down
    set tr {}
    set i 0
    foreach net [lindex $channels $k] {
        dict lappend tr $net [q [expr {$y - $chmargin - $i * $pitch}]]
        incr i
    }
    lappend chy $tr
    set y [expr {$y - 2 * $chmargin - ($i - 1) * $pitch}]
    if {$k == [llength $rows]} break

    # row k: device centres on one line below the tallest device
    set row [lindex $rows $k]
    set top 0.0
    foreach grp $row {
        foreach d [lindex $grp 2] {
            lassign $d name type w l
            set bb [lindex [devgen $type $w $l] 1]
            set m [dict get $ringm [lindex $grp 0]]
            set top [expr {max($top, [lindex $bb 3] + $m)}]
        }
    }
    set yc [expr {$y - $top}]
    set x 0.0
    set bottom 0.0
    foreach grp $row {
        lassign $grp ring rnet devs
        set m [dict get $ringm $ring]
        set x [expr {$x + $m}]
        set gx1 $x
        set gy1 1e9
        set gy2 -1e9
        foreach d $devs {
            lassign $d name type w l
            lassign [devgen $type $w $l] cell bb pins
            set ox [expr {$x - [lindex $bb 0]}]
            getcell $cell child 0 0 parent [q $ox] [q $yc]
            identify $name
            set gy1 [expr {min($gy1, $yc + [lindex $bb 1])}]
            set gy2 [expr {max($gy2, $yc + [lindex $bb 3])}]
            set nets [lrange $d 4 end]
            foreach pin [dict keys $pins] net $nets {
                lassign [dict get $pins $pin] px py
                set up [expr {$pin eq "G" || $pin eq "R1"}]
                # a contact on a finger under 0.43 um leaves too little Metal1 (M1.d): widened
                # away from the gate
                if {$type ne "rppd" && $w < 0.43 && !$up} {
                    set o [expr {$px < ([lindex $bb 0] + [lindex $bb 2]) / 2.0 ? -0.2 : 0.2}]
                    rect metal1 [expr {$ox + $px - 0.15 + min($o, 0)}] [expr {$yc + $py - 0.105}] \
                        [expr {$ox + $px + 0.15 + max($o, 0)}] [expr {$yc + $py + 0.105}]
                }
                lappend drops [list [expr {$k + 1 - $up}] $net [q [expr {$ox + $px}]] \
                    [q [expr {$yc + $py}]] $up]
            }
            set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + [dict get $gap $type]}]
        }
        set x [expr {$x - [dict get $gap $type]}]
        set rb [list [expr {$gx1 - $m}] [expr {$gy1 - $m}] [expr {$x + $m}] [expr {$gy2 + $m}]]
        lappend ringboxes [list $ring $rnet $rb]
        # ring taps at both ends of the lower side
        foreach tx [list [expr {$gx1 - $m + 0.6}] [expr {$x + $m - 0.6}]] {
            via via1 $tx [lindex $rb 1]
            lappend drops [list [expr {$k + 1}] $rnet [q $tx] [q [lindex $rb 1]] 0]
        }
        set bottom [expr {min($bottom, [lindex $rb 1] - $yc)}]
        set x [expr {$x + $m + $groupgap}]
    }
    set y [expr {$yc + $bottom}]
}
set ybottom $y

# rings; thick oxide over each hv group in one piece, or the ring's own is too thin (TGO.f)
set thkox {}
foreach r $ringboxes {
    lassign $r ring net rb
    if {[string match hv* $ring]} {
        foreach v $rb d {-1 -1 1 1} {lappend thkox [q [expr {$v + $d}]]}
    }
}
property MASKHINTS_THKOX {*}$thkox
foreach r $ringboxes {
    lassign $r ring net rb
    box values {*}[lmap v $rb {q $v}]
    switch $ring {
        hvnw {sg13g2::hvnwell_draw}
        nw {sg13g2::nwell_draw}
        p {sg13g2::subconn_guard_draw}
        hvp {sg13g2::hvsubconn_guard_draw}
    }
}

# a drop's track: the first of its net's for a drop from above, the last for one from below
proc track {ch net up} {
    global chy
    if {![dict exists [lindex $chy $ch] $net]} {error "channel $ch has no track for $net"}
    set ys [dict get [lindex $chy $ch] $net]
    return [expr {$up ? [lindex $ys end] : [lindex $ys 0]}]
}

# a drop from above may not cross one from below of another net
foreach a $drops {
    lassign $a ch net x y up
    set ty [track $ch $net $up]
    foreach b $drops {
        lassign $b ch2 net2 x2 y2 up2
        if {$ch2 != $ch || $up2 == $up || $net2 eq $net || abs($x2 - $x) > 0.6} continue
        set ty2 [track $ch $net2 $up2]
        if {($up && $ty > $ty2) || (!$up && $ty < $ty2)} {
            error "channel $ch: drops of $net and $net2 cross at x $x"
        }
    }
}

# tracks in use, and the pins' mean x of each net
set span {}
set xsum {}
foreach a $drops {
    lassign $a ch net x y up
    dict lappend span "$ch $net [track $ch $net $up]" $x
    dict lappend xsum $net $x
}
set sy {}
foreach key [dict keys $span] {
    lassign $key ch net ty
    dict lappend sy $net $ty
}

# caps under the rows, vout's top plates joined by TopMetal1 over the gap; the bottom plates'
# spines stand over their caps, vout's in the gap
set capgap 6.0
set ctop [expr {$ybottom - 4.0}]
set x 0.0
set sx {}
set sext {}
set tabs {}
set plates {}
foreach c $caps {
    lassign $c name w net top
    lassign [gen cap_cmim w $w l $w wmax 75 lmax 75] cell bb
    set cx [expr {$x - [lindex $bb 0]}]
    set cy [expr {$ctop - [lindex $bb 3]}]
    getcell $cell child 0 0 parent [q $cx] [q $cy]
    identify $name
    if {[dict exists $spinex $net]} {
        set mean [dict get $spinex $net]
    } else {
        set xs [dict get $xsum $net]
        set mean [expr {[tcl::mathfunc::double [expr [join $xs +]]] / [llength $xs]}]
    }
    set lo [expr {$x + 3.0}]
    set hi [expr {$x + [lindex $bb 2] - [lindex $bb 0] - 3.0}]
    dict set sx $net [q [expr {min(max($mean, $lo), $hi)}]]
    set tab [expr {$ctop + 1.5}]
    set tx [dict get $sx $net]
    rect metal5 [expr {$tx - 0.5}] [expr {$ctop - 1.0}] [expr {$tx + 0.5}] [expr {$tab + 0.5}]
    dict lappend sext $net $tab
    dict lappend tabs $net $tx
    if {$top eq "vout"} {
        lappend plates $cx
    } else {
        # another top plate: TopMetal1 out over the cap's upper edge to a via stack and its spine,
        # clear of the bottom plate's tab
        set tt [q [expr {$tx < ($lo + $hi) / 2.0 ? $hi : $lo}]]
        set ty [expr {$ctop + 3.5}]
        rect metal6 [expr {$tt - 1.0}] [expr {$ctop - 3.0}] [expr {$tt + 1.0}] [expr {$ty + 1.0}]
        via via5 $tt $ty 0.62
        rect metal5 [expr {$tt - 0.5}] [expr {$ty - 0.5}] [expr {$tt + 0.5}] [expr {$ty + 0.5}]
        via via4 $tt $ty
        dict set sx $top $tt
        dict lappend sext $top $ty
    }
    set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + $capgap}]
    if {[llength $plates] == 1 && ![info exists vx]} {set vx [q [expr {$x - $capgap / 2.0}]]}
}
# the tabs of a net with more than one cap joined on Metal5, and one via to the spine's Metal4,
# which stands over the last of them
dict for {net txs} $tabs {
    set tab [expr {$ctop + 1.5}]
    via via4 [dict get $sx $net] $tab
    if {[llength $txs] < 2} continue
    rect metal5 [expr {[tcl::mathfunc::min {*}$txs] - 0.5}] [expr {$tab - 0.5}] \
        [expr {[tcl::mathfunc::max {*}$txs] + 0.5}] [expr {$tab + 0.5}]
}
set strap [expr {$ctop - 20.0}]
dict set sx vout $vx
rect metal6 [lindex $plates 0] [expr {$strap - 1.0}] [lindex $plates end] [expr {$strap + 1.0}]
via via5 $vx $strap 0.62
rect metal5 [expr {$vx - 0.5}] [expr {$strap - 0.5}] [expr {$vx + 0.5}] [expr {$strap + 0.5}]
via via4 $vx $strap
dict lappend sext vout $strap

# spines of the nets in more than one track, near their pins' mean x and 0.7 um clear of the
# spines placed before them
set placed {}
foreach net [concat [dict keys $sx] [dict keys $sy]] {
    if {[dict exists $placed $net]} continue
    set ys [dict get $sy $net]
    if {[dict exists $sext $net]} {lappend ys {*}[dict get $sext $net]}
    if {[llength $ys] < 2} continue
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[dict exists $sx $net]} {
        set x0 [dict get $sx $net]
    } elseif {[dict exists $spinex $net]} {
        set x0 [dict get $spinex $net]
    } else {
        set xs [dict get $xsum $net]
        set x0 [q [expr {[tcl::mathfunc::double [expr [join $xs +]]] / [llength $xs]}]]
    }
    for {set i 0} {1} {incr i} {
        set x [q [expr {$x0 + ($i % 2 ? -1 : 1) * (($i + 1) / 2) * $pitch}]]
        set free 1
        dict for {n p} $placed {
            lassign $p px py1 py2
            if {abs($px - $x) < $pitch - 0.001 && $py1 < $y2 + 0.5 && $py2 > $y1 - 0.5} {set free 0}
        }
        if {$free} break
        if {[dict exists $sx $net] && $i > 8} {error "no room for the spine of $net"}
    }
    dict set placed $net [list $x $y1 $y2]
    dict set sx $net $x
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach ty [dict get $sy $net] {via via3 $x $ty}
}

# drops and tracks, each track out to its net's spine
foreach a $drops {
    lassign $a ch net x y up
    set ty [track $ch $net $up]
    set end [expr {$up ? $ty + 0.15 : $ty - 0.15}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    via via2 $x $ty
}
foreach key [dict keys $span] {
    lassign $key ch net ty
    set xs [dict get $span $key]
    if {[dict exists $placed $net]} {lappend xs [dict get $sx $net]}
    # at least 0.6 um long, for Metal3's least area (M3.d)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.3)}]
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}

# labels on the spines, or on a track where a net has none: the ports, and every inner net, which
# a bench's nodeset names and a drawn fault's extraction knows only by its label
foreach net [concat $ports [lsort [dict keys $xsum]]] {
    if {[info exists labelled($net)]} continue
    set labelled($net) 1
    if {[dict exists $placed $net]} {
        lassign [dict get $placed $net] x y1 y
        set layer metal4
    } else {
        set key [lsearch -inline -glob [dict keys $span] "* $net *"]
        if {$key eq ""} {error "port $net has no metal"}
        set x [tcl::mathfunc::min {*}[dict get $span $key]]
        set y [lindex $key 2]
        set layer metal3
    }
    box values [q $x] [q $y] [q $x] [q $y]
    label $net c $layer
    if {$net in $ports} {port make}
}

select top cell
file mkdir build/core
gds write build/core/ea_magic.gds
quit -noprompt
