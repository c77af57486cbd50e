# core: the drawn resistive-mirror core (cells/core.sch), one Magic script.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# run from the project root (`make layout`); writes build/layout/core.gds.
# Devices come from Magic's own sky130 generators (magic::gencell_makecell); wiring is painted
# box by box: metal1 inside a device group, metal2 across (tracks), metal3 up and down.

# ---- sizes (um), as in cells/core.sch: a change is a one-line edit here ----
set pair_w  2.54  ;# M6 M7 M15 M16 (nfet_01v8_lvt): W of each device
set pair_l  2.2   ;#   and L
set fingers 2     ;#   unit fingers a device (W/fingers each), interleaved in one row
set fol_w   8.0   ;# M8 M17 M8r (nfet_01v8_lvt)
set fol_l   1.0
set src_w   4.1   ;# M9 M18 M9r (pfet_01v8_lvt)
set src_l   2.0
set cg_w   20.0   ;# Mcg, Cg16 (nfet_01v8 MOS caps)
set cg_l   20.0
set cr_w   10.0   ;# Mcr (nfet_01v8 MOS cap)
set cr_l   10.0
set res_w   0.35  ;# Rg8, Rg16 (res_high_po): width,
set rg8_l   970   ;#   total lengths,
set rg16_l  1080
set res_seg 20    ;#   straight segments in series (an even count: both ends at the bottom)
set nsk_w   0.84  ;# Msk (nfet_01v8_lvt): the neutralizer's bias sink, on VG8F
set nsk_l   4.0
set np_w    4.0   ;# Mpd (pfet_01v8_lvt): the neutralizer's diode
set npc_w   2.0   ;# Mpo Mpt (pfet_01v8_lvt): its two half-size copies, top edges in line with Mpd's
set np_l    1.0
set cx_wl   5.0   ;# Cx (cap_mim_m3_1): W = L

# ---- drawing helpers (um) ----
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a via at (x, y) with square pads on both metals
proc via1 {x y} {
    rect m1 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# horizontal (m2) and vertical (m1, m3) wires of width w through two points
proc hwire {layer x1 x2 y {w 0.4}} {
    rect $layer [expr {min($x1,$x2)-$w/2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+$w/2}] [expr {$y+$w/2}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)-$w/2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+$w/2}]
}
# a kit device, generated once for each parameter set, placed with its origin at (x, y)
array set made {}
proc dev {name gencell x y args} {
    global made
    if {![info exists made($gencell,$args)]} {
        set made($gencell,$args) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    box values 0 0 0 0
    getcell $made($gencell,$args) child 0 0 parent ${x}um ${y}um
    identify $name
}
# substrate (psc/psd) or n-well (nsc/nsd) tie along a line, with li, mcon and metal1 on top
proc tie {ctype dtype x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $ctype
    if {$x2 - $x1 > $y2 - $y1} {box grow e 0.08um; box grow w 0.08um} else {box grow n 0.08um; box grow s 0.08um}
    paint li
    if {$x2 - $x1 > $y2 - $y1} {box grow e 0.04um; box grow w 0.04um} else {box grow n 0.04um; box grow s 0.04um}
    paint $dtype
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

drc off
load core -silent

# ---- the matched row: M6 M7 M15 M16 as unit fingers in one row, common centroid ----
# Each device's fingers sit mirrored about the row's centre (ABCD DCBA for two fingers), so every
# device has its centroid there, and the right half's fingers are drawn mirrored (source outward)
# so each device has as many fingers of either orientation. A dummy finger at each end (gate,
# source and drain on VSS) gives the outer fingers the same neighbours as the inner ones.
set wu [expr {$pair_w / $fingers}]
set half {}
for {set i 0} {$i < $fingers / 2} {incr i} {lappend half M6 M7 M15 M16}
set order [concat DUM $half [lreverse $half] DUM]
set nrow [llength $order]
array set drain {M6 IN M7 D7 M15 INR M16 D16}
array set gate  {M6 CORE_G M7 CORE_G M15 REP_G M16 G16}
# the generator's finger (gate contact below only) is centred on its box: the gate spans
# -fh/2+0.44 .. fh/2-0.13, its contact pad -fh/2+0.05 .. -fh/2+0.28; S/D strips at +-(l/2+0.145)
set fh  [expr {$wu + 0.57}]
set sdx [expr {$pair_l/2 + 0.145}]
set gyc [expr {-$fh/2 + 0.165}]
set pitch [expr {$pair_l + 1.0}]
# metal2 tracks: above the row the drains and VSS, below it the gates
set top_tracks {VSS D7 D16 IN INR}
set bot_tracks {CORE_G REP_G G16 VG8F}
set ring_y [expr {$fh/2 + 0.45}]
foreach n $top_tracks i {0 1 2 3 4} {set ty($n) [expr {$ring_y + 0.75 + 0.9*$i}]}
foreach n $bot_tracks i {0 1 2 3}   {set ty($n) [expr {-$ring_y - 0.75 - 0.9*$i}]}
set ring_x0 [expr {-$pair_l/2 - 0.29 - 0.5}]
set ring_x1 [expr {($nrow-1)*$pitch + $pair_l/2 + 0.29 + 0.5}]

set k 0
foreach d $order {
    set x [expr {$k * $pitch}]
    set name [expr {$d eq "DUM" ? "XD$k" : "X${d}_$k"}]
    dev $name sky130_fd_pr__nfet_01v8_lvt $x 0 w $wu l $pair_l nf 1 guard 0 topc 0 botc 1
    # source toward the nearer end of the row, drain toward the centre
    set s [expr {$k < $nrow/2 ? -1 : 1}]
    if {$d eq "DUM"} {
        # gate, source and drain tied on metal1 and to the ring beside it
        rect m1 [expr {$x-$pair_l/2-0.26}] [expr {-$fh/2+0.05}] [expr {$x+$pair_l/2+0.26}] [expr {-$fh/2+0.28}]
        foreach e {-1 1} {vwire m1 [expr {$x+$e*$sdx}] [expr {-$fh/2+0.2}] [expr {-$fh/2+0.6}] 0.23}
        hwire m1 [expr {$x+$s*$sdx}] [expr {$s < 0 ? $ring_x0 : $ring_x1}] [expr {$gyc+0.6}] 0.3
    } else {
        foreach {e net} [list $s VSS [expr {-$s}] $drain($d)] {
            set sx [expr {$x + $e*$sdx}]
            vwire m1 $sx [expr {$fh/2-0.5}] $ty($net) 0.3
            via1 $sx $ty($net)
        }
        vwire m1 $x $gyc $ty($gate($d)) 0.3
        via1 $x $ty($gate($d))
    }
    incr k
}
# substrate ring round the row (li on top and bottom, where the strips cross; metal1 on the sides)
box values ${ring_x0}um -${ring_y}um ${ring_x1}um ${ring_y}um
sky130::subconn_guard_draw
foreach rx [list $ring_x0 $ring_x1] {
    box values [expr {$rx-0.085}]um [expr {-$fh/2}]um [expr {$rx+0.085}]um [expr {$fh/2}]um
    sky130::mcon_draw
    vwire m1 $rx 0 $ty(VSS) 0.3
    via1 $rx $ty(VSS)
}
# ---- the followers M17 M8 M8r, each under its PMOS source M18 M9 M9r ----
# One finger each, as in the schematic (the kit's models are binned by finger width: two 4 um
# fingers would not simulate as one 8 um device). Source in the left column, drain in the right;
# gate contacts top and bottom, the top ones used. M8 sits between M17 (its replica) and M8r (its
# level shift), whose VGS it must match.
set cf [expr {$fol_l/2 + 0.145}]
set cp [expr {$src_l/2 + 0.145}]
set fpitch [expr {2*$cp + 3.0}]
set y_fpt [expr {$ty(INR) + 0.9}]
set yn    [expr {$y_fpt + 0.5 + $fol_w/2 + 0.44}]
set nw_y0 [expr {$yn + $fol_w/2 + 0.44 + 1.5}]
set yp    [expr {$nw_y0 + $src_w/2 + 0.5}]
set y_nt  [expr {$yp + $src_w/2 + 0.44 + 0.5}]
set y_mid [expr {($yn + $fol_w/2 + $nw_y0) / 2}]
set ygn   [expr {$yn + $fol_w/2 + 0.275}]
set ygp   [expr {$yp + $src_w/2 + 0.275}]
foreach i {0 1 2} nd {M17 M8 M8r} pd {M18 M9 M9r} {
    set x [expr {2.0 + $i*$fpitch}]
    set xf($nd) $x
    dev X$nd sky130_fd_pr__nfet_01v8_lvt $x $yn w $fol_w l $fol_l nf 1 guard 0
    dev X$pd sky130_fd_pr__pfet_01v8_lvt $x $yp w $src_w l $src_l nf 1 guard 0
    via1 [expr {$x-$cf}] [expr {$yn-$fol_w/4}]
    via1 [expr {$x-$cp}] [expr {$yp+$src_w/4}]
    # drain to drain on metal2, with a jog between the two columns
    via1 [expr {$x+$cf}] [expr {$yn+$fol_w/4}]
    via1 [expr {$x+$cp}] [expr {$yp-$src_w/4}]
    vwire m2 [expr {$x+$cf}] [expr {$yn+$fol_w/4}] $y_mid
    hwire m2 [expr {$x+$cf}] [expr {$x+$cp}] $y_mid
    vwire m2 [expr {$x+$cp}] $y_mid [expr {$yp-$src_w/4}]
}
# M17 and M8 share their gate VG8F; M8r is a diode (drain column to its gate contact)
rect m1 $xf(M17) [expr {$ygn-0.115}] $xf(M8) [expr {$ygn+0.115}]
rect m1 $xf(M8r) [expr {$ygn-0.115}] [expr {$xf(M8r)+$cf+0.115}] [expr {$ygn+0.115}]
rect m1 [expr {$xf(M8r)+$cf-0.115}] [expr {$yn+$fol_w/2-0.1}] [expr {$xf(M8r)+$cf+0.115}] $ygn
# PMOS gates (PB) on one bar, sources (VDD) on one metal2 bar, up to the n-well tie
set xl [expr {$xf(M17) - $fpitch/2}]
set xr [expr {$xf(M8r) + $fpitch/2}]
rect m1 $xf(M17) [expr {$ygp-0.115}] $xf(M8r) [expr {$ygp+0.115}]
hwire m2 [expr {$xf(M17)-$cp}] [expr {$xf(M8r)-$cp}] [expr {$yp+$src_w/4}]
rect nwell $xl $nw_y0 $xr [expr {$y_nt + 0.6}]
tie nsc nsd [expr {$xl+0.6}] [expr {$y_nt-0.085}] [expr {$xr-0.6}] [expr {$y_nt+0.085}]
foreach nd {M17 M8 M8r} {
    vwire m2 [expr {$xf($nd)-$cp}] [expr {$yp+$src_w/4}] $y_nt
    via1 [expr {$xf($nd)-$cp}] $y_nt
}
# VG8F down to its track (between M17 and M8); IN and INR down from the sources to theirs
set x_vg8f [expr {($xf(M17) + $xf(M8)) / 2}]
via1 $x_vg8f $ygn
via2 $x_vg8f $ygn
vwire m3 $x_vg8f $ygn $ty(VG8F)
via2 $x_vg8f $ty(VG8F)
foreach nd {M8 M17} net {IN INR} {
    set x [expr {$xf($nd)-$cf}]
    via2 $x [expr {$yn-$fol_w/4}]
    vwire m3 $x [expr {$yn-$fol_w/4}] $ty($net)
    via2 $x $ty($net)
}

# ---- Mcr (REP_G) right of the followers, on the tie under them ----
set xm [expr {$xr + 1.5 + $cr_l/2 + 0.79}]
set ym [expr {$y_fpt + 0.5 + $cr_w/2 + 0.44}]
dev XMcr sky130_fd_pr__nfet_01v8 $xm $ym w $cr_w l $cr_l nf 1 guard 0
set ygm [expr {$ym - $cr_w/2 - 0.275}]
via1 $xm $ygm
via2 $xm $ygm
vwire m3 $xm $ygm $ty(REP_G)
via2 $xm $ty(REP_G)
foreach e {-1 1} {
    # source and drain (VSS) to a substrate tie beside each
    rect m1 [expr {min($xm+$e*($cr_l/2+0.03), $xm+$e*($cr_l/2+0.905))}] [expr {$ym-$cr_w/2}] \
            [expr {max($xm+$e*($cr_l/2+0.03), $xm+$e*($cr_l/2+0.905))}] [expr {$ym+$cr_w/2}]
    set tx [expr {$xm+$e*($cr_l/2+0.79)}]
    tie psc psd [expr {$tx-0.085}] [expr {$y_fpt-0.085}] [expr {$tx+0.085}] [expr {$ym+$cr_w/2}]
}
tie psc psd [expr {$ring_x0-0.085}] [expr {$y_fpt-0.085}] [expr {$xm+$cr_l/2+0.875}] [expr {$y_fpt+0.085}]

# ---- the MOS caps Cg16 (G16) and Mcg (VG8F) under the gate tracks ----
set yc [expr {$ty(VG8F) - 0.9 - $cg_w/2 - 0.44}]
set y_comb [expr {$yc - $cg_w/2 - 0.44 - 0.5}]
set xc(Cg16) [expr {$ring_x0 + $cg_l/2 + 0.79}]
set xc(Mcg)  [expr {$xc(Cg16) + $cg_l + 1.58}]
foreach c {Cg16 Mcg} net {G16 VG8F} {
    set x $xc($c)
    dev X$c sky130_fd_pr__nfet_01v8 $x $yc w $cg_w l $cg_l nf 1 guard 0
    # gate up to its track, between two fingers of the row above
    set xs [expr {floor($x/$pitch)*$pitch + $pitch/2}]
    vwire m1 $xs [expr {$yc+$cg_w/2+0.275}] $ty($net) 0.3
    via1 $xs $ty($net)
    foreach e {-1 1} {
        rect m1 [expr {min($x+$e*($cg_l/2+0.03), $x+$e*($cg_l/2+0.905))}] [expr {$yc-$cg_w/2}] \
                [expr {max($x+$e*($cg_l/2+0.03), $x+$e*($cg_l/2+0.905))}] [expr {$yc+$cg_w/2}]
        set tx [expr {$x+$e*($cg_l/2+0.79)}]
        tie psc psd [expr {$tx-0.085}] [expr {$y_comb-0.085}] [expr {$tx+0.085}] [expr {$yc+$cg_w/2}]
    }
}
# the ring's left side joins the ties above and below on metal1
vwire m1 $ring_x0 $y_comb $y_fpt 0.3

# ---- Rg8 and Rg16: straight res_high_po segments in series, to the right ----
# Links alternate top and bottom, so both ends of a resistor are at the bottom of its first and
# last segment. The generator draws a segment l - 0.16 long (the extractor adds the heads back)
# at a pitch of w + 0.48.
set rpitch [expr {$res_w + 0.48}]
set rcell  sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]]
set x_r [expr {max($ring_x1, $xc(Mcg) + $cg_l/2 + 0.79) + 2.0}]
foreach r {Rg8 Rg16} ltot [list $rg8_l $rg16_l] {
    set ls [expr {double($ltot) / $res_seg}]
    set lb [expr {$ls - 0.16}]
    set xr0 [expr {$x_r + 0.5}]
    set xc_r [expr {$xr0 + ($res_seg-1)/2.0*$rpitch}]
    set yr [expr {$y_comb + 0.8 + $lb/2 + 2.13}]
    dev X$r $rcell $xc_r $yr l $ls nx $res_seg guard 0
    for {set i 0} {$i < $res_seg - 1} {incr i} {
        set xa [expr {$xr0 + $i*$rpitch}]
        set yl [expr {$i % 2 ? $yr - $lb/2 - 1.08 : $yr + $lb/2 + 1.08}]
        rect m1 [expr {$xa-0.125}] [expr {$yl-0.3}] [expr {$xa+$rpitch+0.125}] [expr {$yl+0.3}]
    }
    # the end contacts' metal1 pads are centred 1.08 um beyond the body
    set rend($r) [list $xr0 [expr {$xr0 + ($res_seg-1)*$rpitch}] [expr {$yr - $lb/2 - 1.08}]]
    set x_r [expr {$xr0 + ($res_seg-1)*$rpitch + 2.5}]
}
# each end up (metal3) to its net: Rg8 VG8F | VG8, Rg16 REP_G | G16
foreach {r k net} {Rg8 0 VG8F Rg8 1 VG8 Rg16 0 REP_G Rg16 1 G16} {
    set x [lindex $rend($r) $k]
    set y [lindex $rend($r) 2]
    via1 $x $y
    via2 $x $y
    set yt [expr {$net eq "VG8" ? $y_mid : $ty($net)}]
    vwire m3 $x $y $yt
    via2 $x $yt
    set trk_end($net) $x
}
hwire m2 [expr {$xf(M8r)+$cf}] $trk_end(VG8) $y_mid
# the metal2 tracks start 1 um left of the ring, where their ports are labelled; the gate tracks
# run on right to the resistors
set trk_end(CORE_G) $ring_x1
foreach n $top_tracks {set trk_end($n) $ring_x1}
foreach n [concat $top_tracks $bot_tracks] {hwire m2 [expr {$ring_x0-1.0}] $trk_end($n) $ty($n)}
# substrate tie under the caps and resistors, joined to the ties beside the caps
tie psc psd [expr {$ring_x0-0.085}] [expr {$y_comb-0.085}] [expr {$x_r-2.0}] [expr {$y_comb+0.085}]

# ---- the Cgd neutralizer: Msk, Mpd, Mpo, Mpt right of Mcr, Cx over Mcg ----
# PMOS row Mpo Mpd Mpt (Mpd, the diode, between its two copies) at the followers' height in a well
# of its own, VDD joined along the well ties; Msk under it on the substrate tie at y_fpt. NP runs
# on a metal3 spine (metal2 there is VG8's); Mpo and Mpt reach D7 and D16 on metal3; VG8F comes up on
# metal3 to Msk's gate.
# Cx sits over Mcg (metal3/4 only there): its bottom plate rises on metal3 to the CORE_G track, its
# top plate on metal4 to the NP spine.
set nx0 [expr {$xm + $cr_l/2 + 0.79 + 3.7}]
set npp [expr {2*($np_l/2 + 0.145) + 2.0}]
set cpn [expr {$np_l/2 + 0.145}]
set ygq [expr {$yp + $np_w/2 + 0.275}]
# the copies (npc_w) sit with their top edges, and so their gate contacts, in line with Mpd's
foreach i {0 1 2} d {Mpo Mpd Mpt} w [list $npc_w $np_w $npc_w] {
    set x [expr {$nx0 + $i*$npp}]
    set xq($d) $x
    set ynq($d) [expr {$yp + ($np_w - $w)/2.0}]
    set wq($d) $w
    dev X$d sky130_fd_pr__pfet_01v8_lvt $x $ynq($d) w $w l $np_l nf 1 guard 0
    # source up to the well tie (VDD) on metal2
    via1 [expr {$x-$cpn}] [expr {$ynq($d)+$w/4}]
    vwire m2 [expr {$x-$cpn}] [expr {$ynq($d)+$w/4}] $y_nt
    via1 [expr {$x-$cpn}] $y_nt
}
rect m1 $xq(Mpo) [expr {$ygq-0.115}] $xq(Mpt) [expr {$ygq+0.115}]
rect m1 [expr {$xq(Mpd)+$cpn-0.115}] [expr {$yp+$np_w/2-0.1}] [expr {$xq(Mpd)+$cpn+0.115}] $ygq
set nxl [expr {$xq(Mpo) - $npp/2 - 0.4}]
set nxr [expr {$xq(Mpt) + $npp/2 + 0.4}]
rect nwell $nxl [expr {$yp - $np_w/2 - 1.2}] $nxr [expr {$y_nt + 0.6}]
tie nsc nsd [expr {$nxl+0.6}] [expr {$y_nt-0.085}] [expr {$nxr-0.6}] [expr {$y_nt+0.085}]
hwire m2 [expr {$xf(M8r)-$cp}] [expr {$xq(Mpt)-$cpn}] $y_nt
# Msk: source (left) to the substrate tie at y_fpt, drain (right) to the NP spine
set ysk [expr {$y_fpt + 2.0}]
set xsk [expr {$xq(Mpd)}]
set csk [expr {$nsk_l/2.0 + 0.145}]
dev XMsk sky130_fd_pr__nfet_01v8_lvt $xsk $ysk w $nsk_w l $nsk_l nf 1 guard 0 topc 1 botc 0
tie psc psd [expr {$xm+$cr_l/2+0.875}] [expr {$y_fpt-0.085}] [expr {$xsk+$csk+0.6}] [expr {$y_fpt+0.085}]
vwire m1 [expr {$xsk-$csk}] $y_fpt [expr {$ysk-0.2}] 0.23
set x_np [expr {$xq(Mpd) + $cpn + 1.0}]
set ydk [expr {$ysk - 0.75}]
rect m1 [expr {$xsk+$csk-0.115}] $ydk [expr {$xsk+$csk+0.115}] $ysk
via1 [expr {$xsk+$csk}] $ydk
hwire m2 $x_np [expr {$xsk+$csk}] $ydk
via2 $x_np $ydk
vwire m3 $x_np $ydk $ygq
via2 $x_np $ygq
via1 $x_np $ygq
# VG8F up to Msk's gate contact (above its channel)
set x_vgf [expr {$xsk - $nsk_l/2.0 + 0.5}]
set ygk [expr {$ysk + ($nsk_w + 0.57)/2 - 0.165}]
via1 $x_vgf $ygk
via2 $x_vgf $ygk
vwire m3 $x_vgf $ty(VG8F) $ygk
via2 $x_vgf $ty(VG8F)
# Mpo's drain to D7, Mpt's drain to D16 (their tracks run on to them)
foreach d {Mpo Mpt} net {D7 D16} {
    set x [expr {$xq($d)+$cpn}]
    set yd [expr {$ynq($d)-$wq($d)/4}]
    via1 $x $yd
    via2 $x $yd
    vwire m3 $x $yd $ty($net)
    via2 $x $ty($net)
}
hwire m2 $ring_x1 [expr {$xq(Mpo)+$cpn}] $ty(D7)
hwire m2 $ring_x1 [expr {$xq(Mpt)+$cpn}] $ty(D16)
# Cx over Mcg: bottom plate (metal3) up to the CORE_G track, top plate (metal4) up to the spine
set xcx [expr {$ring_x1 - 4.5}]
set ycx [expr {$ty(VG8F) - 2.5 - 2.85}]
dev XCx sky130_fd_pr__cap_mim_m3_1 $xcx $ycx w $cx_wl l $cx_wl
set x_cg [expr {$xcx + $cx_wl/2 + 0.35}]
vwire m3 $x_cg [expr {$ycx + $cx_wl/2 - 0.5}] $ty(CORE_G)
via2 $x_cg $ty(CORE_G)
set x_t [expr {$xcx + $cx_wl/2 - 1.45}]
set y_t [expr {$ysk + 3.3}]
rect m4 [expr {$x_t-0.3}] [expr {$ycx}] [expr {$x_t+0.3}] [expr {$y_t+0.3}]
rect m3 [expr {$x_t-0.3}] [expr {$y_t-0.3}] [expr {$x_t+0.3}] [expr {$y_t+0.3}]
rect via3 [expr {$x_t-0.16}] [expr {$y_t-0.16}] [expr {$x_t+0.16}] [expr {$y_t+0.16}]
via2 $x_t $y_t
hwire m2 $x_t $x_np $y_t
via2 $x_np $y_t

# ---- ports, labelled on metal in the top cell, in the schematic's order ----
hwire m2 [expr {$xf(M8r)-$cf-1.0}] [expr {$xf(M8r)-$cf}] [expr {$yn-$fol_w/4}]
pin VDD m2 $xf(M8) [expr {$yp+$src_w/4}]
pin VSS m1 $ring_x0 $ty(D7)
foreach n {IN INR D7 D16} {pin $n m2 [expr {$ring_x0-0.8}] $ty($n)}
pin VC1 m2 [expr {$xf(M8r)-$cf-0.8}] [expr {$yn-$fol_w/4}]
pin PB m1 $xf(M8) $ygp
pin CORE_D m2 [expr {$xf(M8)+$cf}] $y_mid
pin CORE_G m2 [expr {$ring_x0-0.8}] $ty(CORE_G)
pin REP_D m2 [expr {$xf(M17)+$cf}] $y_mid
pin REP_G m2 [expr {$ring_x0-0.8}] $ty(REP_G)

# ---- write ----
select top cell
gds write build/layout/core.gds
