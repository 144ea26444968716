set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir

# devices of each subcircuit: name model w l nf drain gate source body
set tables(dvcc) {
    xmd0  nfet_01v8      10    12   1  ibd      ibd    vss      vss
    xmd1  nfet_01v8      11.67 20   1  tail1    ibd    vss      vss
    xmd2  nfet_01v8      11.67 20   1  tail2    ibd    vss      vss
    xmd3  nfet_01v8      21    12   2  w        ibd    vss      vss
    xmi1  nfet_01v8      48    2    8  sum      y1     tail1    vss
    xmi2  nfet_01v8      48    2    8  diode    y2     tail1    vss
    xmi3  nfet_01v8      48    2    8  sum      vref   tail2    vss
    xmi4  nfet_01v8      48    2    8  diode    wf     tail2    vss
    xml1  pfet_01v8      24    3    2  diode    diode  vdd      vdd
    xml2  pfet_01v8      24    3    2  sum      diode  vdd      vdd
    xmo   pfet_01v8      48    2    6  w        sum    vdd      vdd
    xmc   nfet_01v8      0.42  4    1  sum      vdd    miller   vss
    xmb0  nfet_01v8      15.95 8    2  ib1base  ib1    ib1stack vss
    xmb0s nfet_01v8      15.95 8    2  ib1stack ib1    vss      vss
    xmbc0 nfet_01v8_lvt  18    1    1  ib1      ib1    ib1base  vss
    xmb1  nfet_01v8      16    8    2  sinkbase ib1    vss      vss
    xmbc1 nfet_01v8_lvt  32    1    2  d1       ib1    sinkbase vss
    xmb2  nfet_01v8      16    8    2  pbase    ib1    vss      vss
    xmbc2 nfet_01v8_lvt  32    1    2  pbias    ib1    pbase    vss
    xmb3  nfet_01v8      16    8    2  zgate    ib1    vss      vss
    xmb7  nfet_01v8      4     16   1  b        ib1    vss      vss
    xmb4  pfet_01v8      24    6    2  ptop     pbias  vdd      vdd
    xmb4c pfet_01v8_lvt  24    1    2  pbias    pbias  ptop     vdd
    xmb5  pfet_01v8      24    6    2  n1       pbias  vdd      vdd
    xmb8  pfet_01v8      8     16   1  a        pbias  vdd      vdd
    xmb6  pfet_01v8      8     2    1  ng       pbias  vdd      vdd
    xmn1  nfet_01v8      90    0.45 8  n1       a      w        w
    xmn2  nfet_01v8      90    0.45 8  n2       a      x        x
    xmp1  pfet_01v8      200   0.5  16 d1       b      w        w
    xmp2  pfet_01v8      200   0.5  16 p2       b      x        x
    xnc1  nfet_01v8_lvt  30    0.3  2  a        a      n1       n1
    xnc2  nfet_01v8_lvt  240   0.3  16 zdrain   a      n2       n2
    xpc1  pfet_01v8_lvt  2     8    1  b        b      d1       d1
    xpc2  pfet_01v8_lvt  2     1    1  zsink    b      p2       p2
    xmz1  pfet_01v8      2.4   9.6  1  zdrain   zgate  vdd      vdd
    xmz1b pfet_01v8      2.4   9.6  1  zdrain   zgate  vdd      vdd
    xmz2  pfet_01v8      2.4   9.6  1  z        zgate  vdd      vdd
    xmz3  nfet_01v8      0.84  8    1  vdd      zdrain zgate    vss
    xmf   pfet_01v8_lvt  80    0.5  8  vss      zsink  ng       ng
    xnz4  nfet_01v8_lvt  4     0.5  1  zsink    ng     q4       vss
    xnz4b nfet_01v8_lvt  4     0.5  1  zsink    ng     q4       vss
    xnz5  nfet_01v8_lvt  4     0.5  1  z        ng     q5       vss
    xmz4  nfet_01v8      2.4   12   1  q4       ng     vss      vss
    xmz4b nfet_01v8      2.4   12   1  q4       ng     vss      vss
    xmz5  nfet_01v8      2.4   12   1  q5       ng     vss      vss
}
set tables(ota) {
    xdiode    nfet_01v8  12     12    1  ib2       ib2     vss       vss
    xtail     nfet_01v8  13.5   12    1  tail      ib2     vss       vss
    xinp      nfet_01v8  100    1     4  drainp    inp     tail      tail
    xinn      nfet_01v8  100    1     4  drainn    inn     tail      tail
    xloadp    pfet_01v8  12     3     1  drainp    drainp  vdd       vdd
    xloadna   pfet_01v8  7      3.5   1  drainn    drainn  vdd       vdd
    xloadnb   pfet_01v8  7      3.5   1  drainn    drainn  vdd       vdd
    xcopy     pfet_01v8  12     3     1  turn      drainp  vdd       vdd
    xturna    nfet_01v8  0.44   20    1  turn      turn    vss       vss
    xturnb    nfet_01v8  0.44   20    1  turn      turn    vss       vss
    xsource2a pfet_01v8  7      3.5   1  o2        drainn  vdd       vdd
    xsource2b pfet_01v8  7      3.5   1  o2        drainn  vdd       vdd
    xsink2a   nfet_01v8  0.44   20    1  o2        turn    vss       vss
    xsink2b   nfet_01v8  0.44   20    1  o2        turn    vss       vss
    xsource1  pfet_01v8  10.52  3.5   1  o1        drainn  vdd       vdd
    xsink1    nfet_01v8  0.44   13.6  1  o1        turn    vss       vss
    xsource1h pfet_01v8  7      3.5   1  source1h  drainn  vdd       vdd
    xsink1h   nfet_01v8  0.44   20    1  sink1h    turn    vss       vss
    xswitchp  pfet_01v8  0.42   0.5   1  o1        ap      source1h  vdd
    xswitchn  nfet_01v8  0.42   0.5   1  o1        apb     sink1h    vss
    xinvp     pfet_01v8  0.42   0.5   1  apb       ap      vdd       vdd
    xinvn     nfet_01v8  0.42   0.5   1  apb       ap      vss       vss
}

# mim capacitors: instance name w l top bottom
set caps {
    xdvcc xcc 15 15 miller w
    xdvcc xcz 30 30 zsink ng
}

# instances of dvcccta and their port maps
set instances {
    xdvcc dvcc {y1 y1 y2 y2 w w wf w x x z z vref vref ib1 ib1 ibd ibd vdd vdd vss vss}
    xota  ota  {inp z inn vref2 o1 z o2 lp ib2 ib2 ap ap vdd vdd vss vss}
}
set ports {y1 y2 x z lp vref vref2 ib1 ibd ib2 ap vdd vss}

# placement, bottom row first: each group is one well with its own ring, and
# each entry is one finger of w/k, k being how often the device appears in the
# plan; a leading "-" draws a dummy of that finger with every terminal on the rail
#
# the ota's o1 and o2 mirrors are built from units (a 7/3.5 pfet source, a 0.44/20 nfet sink),
# each one finger: o2, the turnaround and the drainn diode two units each, the all-pass
# switched part one, interleaved about the fixed part of o1 so that all four share a centroid.
# the switches and the inverter sit in their own wells beside the mirrors
#
# devices whose bodies sit on different sources cannot share a well, so the x
# loop pairs are matched as wells in the order abba, and xnc2 is split in two
# wells either side of xnc1
set plan {
    {
        {xota {xdiode xtail}}
        {xota {-xturna xsink2a xturna xsink1h xsink1 xturnb xsink2b -xturna}}
        {xota {xswitchn xinvn}}
    }
    {
        {xota {xloadp xcopy}}
        {xota {-xloadna xsource2a xloadna xsource1h xsource1 xloadnb xsource2b -xloadna}}
        {xota {xswitchp xinvp}}
        {xota {xinp xinn xinn xinp xinp xinn xinn xinp}}
        {xdvcc {-xmz4 xmz4 xmz5 xmz4b -xmz4}}
    }
    {
        {xdvcc {xmd0 xmd1 xmd2 xmd3 xmd3 xmc}}
        {xdvcc {xmi1 xmi2 xmi2 xmi1 xmi1 xmi2 xmi2 xmi1}}
        {xdvcc {xmi3 xmi4 xmi4 xmi3 xmi3 xmi4 xmi4 xmi3}}
        {xdvcc {xml1 xml2 xml2 xml1 xmo xmo xmo xmo xmo xmo}}
    }
    {
        {xdvcc {xmb7 xmb1 xmb2 xmb3 xmb0s xmb0 xmb0 xmb0s xmb3 xmb2 xmb1}}
        {xdvcc {xmbc0 xmbc0 xmbc1 xmbc1 xmbc2 xmbc2}}
        {xdvcc {xmz3 -xnz4 xnz4 xnz5 xnz4b -xnz4}}
    }
    {
        {xdvcc {xmn1 xmn1 xmn1 xmn1}}
        {xdvcc {xmn2 xmn2 xmn2 xmn2}}
        {xdvcc {xmn2 xmn2 xmn2 xmn2}}
        {xdvcc {xmn1 xmn1 xmn1 xmn1}}
        {xdvcc {xnc2 xnc2 xnc2 xnc2 xnc2 xnc2 xnc2 xnc2}}
        {xdvcc {xnc1 xnc1}}
        {xdvcc {xnc2 xnc2 xnc2 xnc2 xnc2 xnc2 xnc2 xnc2}}
        {xdvcc {xmb4 xmb5 xmb5 xmb4 xmb4c xmb4c xmb8 xmb6}}
    }
    {
        {xdvcc {xmp1 xmp1 xmp1 xmp1 xmp1 xmp1 xmp1 xmp1}}
        {xdvcc {xmp2 xmp2 xmp2 xmp2 xmp2 xmp2 xmp2 xmp2}}
        {xdvcc {xmp2 xmp2 xmp2 xmp2 xmp2 xmp2 xmp2 xmp2}}
        {xdvcc {xmp1 xmp1 xmp1 xmp1 xmp1 xmp1 xmp1 xmp1}}
        {xdvcc {xpc1}}
        {xdvcc {xpc2}}
        {xdvcc {xmf xmf xmf xmf xmf xmf xmf xmf}}
        {xdvcc {-xmz1 xmz1 xmz2 xmz1b -xmz1}}
    }
}

# spacing, um
set gap_unit 0.4
set ring_margin 0.9
set track_pitch 0.8
set track_width 0.4
set channel_margin 0.8
set spine_pitch 0.8

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal2 at one point, the metal2 wire leaving along y
proc li_to_m2 {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.16
    square via1 $x $y 0.13
}

proc m1_to_m2 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc m2_wire {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m2 [expr {$x - 0.14}] [expr {$y1 - 0.2}] [expr {$x + 0.14}] [expr {$y2 + 0.2}]
}

proc via2_at {x y} {
    square via2 $x $y 0.14
}

proc via3_at {x y} {
    square via3 $x $y 0.16
}

# net of a terminal, seen from dvcccta
proc top_net {instance net} {
    global portmap
    if {[dict exists $portmap($instance) $net]} {
        return [dict get $portmap($instance) $net]
    }
    return ${instance}_$net
}

proc gate_to_contact {model} {
    if {[string match pfet* $model]} {return 0.32}
    return 0.275
}

# generator cells, one for each finger size
proc finger_cell {model width length} {
    global fingercells
    set key "$model $width $length"
    if {![info exists fingercells($key)]} {
        set fingercells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l $length nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 viasrc 100 viadrn 100]
    }
    return $fingercells($key)
}

# one finger centred at x with its diffusion bottom at y; returns the stub points
proc place_finger {model width length x y} {
    set gtc [gate_to_contact $model]
    set centre [expr {$y + $width / 2.0}]
    set cell [finger_cell $model $width $length]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid [expr {$centre - ($gtc + 0.035) / 2.0}]]um

    set offset [expr {$length / 2.0 + 0.145}]
    set top [expr {$y + $width - 0.16}]
    m1_to_m2 [expr {$x - $offset}] $top
    m1_to_m2 [expr {$x + $offset}] $top

    # gate contact brought down to a via clear of the drain and source metal
    set contact [expr {$y - $gtc}]
    set via [expr {$contact - 0.5}]
    rect li [expr {$x - 0.085}] $via [expr {$x + 0.085}] $contact
    square li $x $via 0.165
    li_to_m2 $x $via
    return [list [expr {$x - $offset}] $top [expr {$x + $offset}] $top $x $via]
}

proc finger_width {length} {
    return [expr {$length + 0.58}]
}

proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set extra {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set extra {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $::sky130::ruleset $extra {full_metal 1 guard_sub_surround 0}]
    set cx [ongrid [expr {($x1 + $x2) / 2.0}]]
    set cy [ongrid [expr {($y1 + $y2) / 2.0}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [ongrid [expr {$x2 - $x1}]] [ongrid [expr {$y2 - $y1}]] $parameters
    set tie [expr {$x1 + 0.4}]
    li_to_m2 $tie $y2
    return [list $tie $y2]
}

# read the tables
foreach {instance subckt map} $instances {
    set portmap($instance) $map
    foreach {name model w l nf d g s b} $tables($subckt) {
        set device($instance.$name) [list $model $w $l $nf \
            [top_net $instance $d] [top_net $instance $g] [top_net $instance $s] [top_net $instance $b]]
        set count($instance.$name) 0
    }
}
foreach row $plan {
    foreach group $row {
        lassign $group instance fingers
        foreach finger $fingers {
            if {[string index $finger 0] eq "-"} continue
            if {![info exists count($instance.$finger)]} {error "no device $instance.$finger"}
            incr count($instance.$finger)
        }
    }
}
foreach key [array names count] {
    if {$count($key) == 0} {error "device $key is not placed"}
}

# group outlines: well kind, body net and the margin from the ring to the outline
proc group_kind {instance fingers} {
    global device count
    set name [string trimleft [lindex $fingers 0] -]
    lassign $device($instance.$name) model w l nf d g s body
    set polarity [string index $model 0]
    foreach finger $fingers {
        set other [string trimleft $finger -]
        lassign $device($instance.$other) m2 w2 l2 nf2 d2 g2 s2 b2
        if {[string index $m2 0] ne $polarity || ($b2 ne $body && [string index $finger 0] ne "-")} {
            error "group $instance {$fingers} mixes wells"
        }
    }
    if {$polarity eq "n"} {
        if {$body eq "vss"} {return [list substrate $body 0.085]}
        return [list isolated $body 2.115]
    }
    return [list nwell $body 0.4]
}

# model, finger width, length and nets of one entry of the plan
proc finger {instance entry} {
    global device count
    set name [string trimleft $entry -]
    lassign $device($instance.$name) model w l nf d g s
    set fw [ongrid [expr {double($w) / $count($instance.$name)}]]
    if {[string index $entry 0] eq "-"} {
        set rail [expr {[string index $model 0] eq "n" ? "vss" : "vdd"}]
        lassign [list $rail $rail $rail] d g s
    }
    return [list $model $fw $l $d $g $s]
}

proc spacing {kind1 kind2} {
    if {$kind1 eq "isolated" && $kind2 eq "isolated"} {return 5.8}
    if {$kind1 eq "isolated" || $kind2 eq "isolated"} {
        if {$kind1 eq "nwell" || $kind2 eq "nwell"} {return 4.4}
        return 1.2
    }
    if {$kind1 eq "nwell" && $kind2 eq "nwell"} {return 1.6}
    return 1.2
}

drc off
snap internal
load dvcccta_cells -force
box values 0 0 0 0

# channel contents: channel name -> list of {net x y}
set stubs [dict create]
proc stub {channel net x y} {
    global stubs
    dict lappend stubs $channel [list $net $x $y]
}

# row extents from the diffusion baseline, and the nets that reach each channel
foreach row $plan {
    set low 0.0
    set high 0.0
    set upnets {}
    set downnets {}
    foreach group $row {
        lassign $group instance fingers
        lassign [group_kind $instance $fingers] kind body margin
        lappend upnets $body
        if {$kind eq "isolated"} {lappend upnets vdd}
        foreach finger $fingers {
            lassign [finger $instance $finger] model fw l d g s
            set high [expr {max($high, $fw + 0.13 + $ring_margin + $margin)}]
            set low [expr {max($low, [gate_to_contact $model] + 0.665 + $ring_margin + $margin)}]
            lappend upnets $d $s
            lappend downnets $g
        }
    }
    lappend rowlow $low
    lappend rowhigh $high
    lappend upchannel [expr {[llength [lsort -unique $upnets]] * $track_pitch + $channel_margin}]
    lappend downchannel [expr {[llength [lsort -unique $downnets]] * $track_pitch + $channel_margin}]
}

set baseline [expr {[lindex $rowlow 0] + [lindex $downchannel 0]}]
set rowindex 0
foreach row $plan {
    set x 0.0
    set previous ""
    set low [lindex $rowlow $rowindex]
    set high [lindex $rowhigh $rowindex]
    foreach group $row {
        lassign $group instance fingers
        lassign [group_kind $instance $fingers] kind body margin
        if {$previous ne ""} {set x [expr {$x + [spacing $previous $kind]}]}
        set previous $kind

        # fingers
        set left [expr {$x + $margin + $ring_margin}]
        set cursor $left
        set top 0.0
        set bottom 0.0
        foreach entry $fingers {
            lassign [finger $instance $entry] model fw l d g s
            set pitch [finger_width $l]
            set centre [expr {$cursor + $pitch / 2.0}]
            lassign [place_finger $model $fw $l $centre $baseline] dx dy sx sy gx gy
            stub up$rowindex $d $dx $dy
            stub up$rowindex $s $sx $sy
            stub down$rowindex $g $gx $gy
            set top [expr {max($top, $fw + 0.13)}]
            set bottom [expr {max($bottom, [gate_to_contact $model] + 0.665)}]
            set cursor [expr {$cursor + $pitch + $gap_unit}]
        }
        set right [expr {$cursor - $gap_unit}]

        # ring and wells
        set rx1 [expr {$left - $ring_margin}]
        set rx2 [expr {$right + $ring_margin}]
        set ry1 [expr {$baseline - $bottom - $ring_margin}]
        set ry2 [expr {$baseline + $top + $ring_margin}]
        switch $kind {
            substrate {
                lassign [ring p $rx1 $ry1 $rx2 $ry2] tx ty
                stub up$rowindex $body $tx $ty
            }
            nwell {
                lassign [ring n $rx1 $ry1 $rx2 $ry2] tx ty
                stub up$rowindex $body $tx $ty
                rect nwell [expr {$rx1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$ry2 + 0.4}]
            }
            isolated {
                lassign [ring p $rx1 $ry1 $rx2 $ry2] tx ty
                stub up$rowindex $body $tx $ty
                lassign [ring n [expr {$rx1 - 1.4}] [expr {$ry1 - 1.4}] [expr {$rx2 + 1.4}] [expr {$ry2 + 1.4}]] tx ty
                stub up$rowindex vdd $tx $ty
                rect pwell [expr {$rx1 - 0.685}] [expr {$ry1 - 0.685}] [expr {$rx2 + 0.685}] [expr {$ry2 + 0.685}]
                rect dnwell [expr {$rx1 - 1.715}] [expr {$ry1 - 1.715}] [expr {$rx2 + 1.715}] [expr {$ry2 + 1.715}]
                set o 2.115
                set i 0.685
                rect nwell [expr {$rx1 - $o}] [expr {$ry1 - $o}] [expr {$rx2 + $o}] [expr {$ry1 - $i}]
                rect nwell [expr {$rx1 - $o}] [expr {$ry2 + $i}] [expr {$rx2 + $o}] [expr {$ry2 + $o}]
                rect nwell [expr {$rx1 - $o}] [expr {$ry1 - $o}] [expr {$rx1 - $i}] [expr {$ry2 + $o}]
                rect nwell [expr {$rx2 + $i}] [expr {$ry1 - $o}] [expr {$rx2 + $o}] [expr {$ry2 + $o}]
            }
        }
        set x [expr {$rx2 + $margin}]
    }

    # channels above and below the row
    set nextlow [expr {$rowindex + 1 < [llength $plan] ? [lindex $rowlow [expr {$rowindex + 1}]] : 0}]
    set nextchannel [expr {$rowindex + 1 < [llength $plan] ? [lindex $downchannel [expr {$rowindex + 1}]] : 0}]
    dict set channels down$rowindex [list [expr {$baseline - $low - $channel_margin}] -1]
    dict set channels up$rowindex [list [expr {$baseline + $high + $channel_margin}] 1]
    set between [expr {max([lindex $upchannel $rowindex] + $nextchannel + 1.0, 6.0)}]
    set baseline [expr {$baseline + $high + $between + $nextlow}]
    incr rowindex
}

# tracks: one a net in each channel, stacked away from the row
dict for {channel entries} $stubs {
    lassign [dict get $channels $channel] edge direction
    set nets [lsort -unique [lmap entry $entries {lindex $entry 0}]]
    set index 0
    foreach net $nets {
        set y [expr {$edge + $direction * ($index * $track_pitch + $track_width / 2.0)}]
        dict set tracky $channel $net $y
        dict lappend netchannels $net $channel
        incr index
    }
    foreach entry $entries {
        lassign $entry net x y
        set ty [dict get $tracky $channel $net]
        m2_wire $x $y $ty
        via2_at $x $ty
        dict lappend trackx $channel,$net $x
    }
}

# spines on metal4, one for every net that spans channels or reaches a
# capacitor, each as near the middle of its stubs as the other spines allow
set lowest 1e9
dict for {channel entries} $tracky {
    dict for {net y} $entries {
        set lowest [expr {min($lowest, $y)}]
        dict lappend netx $net {*}[dict get $trackx $channel,$net]
        dict lappend nety $net $y
    }
}

proc middle {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

set taken {}
proc claim {net x y1 y2} {
    global taken spines
    lappend taken [list $x $y1 $y2]
    dict set spines $net $x
}

proc clear {x y1 y2} {
    global taken spine_pitch
    foreach spine $taken {
        lassign $spine sx sy1 sy2
        if {abs($x - $sx) < $spine_pitch - 0.01 && $y1 < $sy2 + 1.0 && $sy1 < $y2 + 1.0} {
            return 0
        }
    }
    return 1
}

proc free_slot {x y1 y2} {
    global spine_pitch
    set base [expr {round($x / $spine_pitch)}]
    for {set step 0} {$step < 1000} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {($base + $sign * $step) * $spine_pitch}]
            if {[clear $candidate $y1 $y2]} {return $candidate}
        }
    }
    error "no room for a spine near $x"
}

# a capacitor's top spine position: both spines clear and the plates clear of the
# capacitors already placed, which share the strip below the lowest channel
set capspans {}
proc cap_slot {x w y1 y2} {
    global spine_pitch capspans
    set base [expr {round($x / $spine_pitch)}]
    for {set step 0} {$step < 1000} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {($base + $sign * $step) * $spine_pitch}]
            set left [expr {$candidate + 0.73 - $w / 2.0 - 3.0}]
            set right [expr {$candidate + $w / 2.0 + 1.4 + 3.0}]
            set apart 1
            foreach span $capspans {
                lassign $span x1 x2
                if {$left < $x2 && $x1 < $right} {set apart 0}
            }
            if {$apart && [clear $candidate $y1 $y2] && [clear [expr {$candidate + $w / 2.0 + 1.4}] $y1 $y2]} {
                lappend capspans [list $left $right]
                return $candidate
            }
        }
    }
    error "no room for a capacitor near $x"
}

# capacitors below the lowest channel, their plates met by their spines
set spines [dict create]
set capnets {}
foreach {instance name w l top bottom} $caps {
    set topnet [top_net $instance $top]
    set bottomnet [top_net $instance $bottom]
    lappend capnets $topnet $bottomnet
    set cy [expr {$lowest - 4.0 - $l / 2.0}]
    set y2 [tcl::mathfunc::max {*}[dict get $nety $topnet] {*}[dict get $nety $bottomnet]]
    set topx [cap_slot [middle [dict get $netx $topnet]] $w $cy $y2]
    set bottomx [expr {$topx + $w / 2.0 + 1.4}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid [expr {$topx + 0.73}]]um [ongrid $cy]um
    claim $topnet $topx $cy [tcl::mathfunc::max {*}[dict get $nety $topnet]]
    claim $bottomnet $bottomx $cy [tcl::mathfunc::max {*}[dict get $nety $bottomnet]]
    dict lappend nety $topnet $cy
    dict lappend nety $bottomnet $cy
}

dict for {net list} $netchannels {
    if {[llength $list] > 1 && [lsearch $capnets $net] < 0} {
        set ys [dict get $nety $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        claim $net [free_slot [middle [dict get $netx $net]] $y1 $y2] $y1 $y2
    }
}

# draw tracks and spines
dict for {channel entries} $tracky {
    dict for {net y} $entries {
        set xs [dict get $trackx $channel,$net]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            lappend xs $sx
            via3_at $sx $y
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        rect m3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        dict set labelat $net [list m3 [expr {($x1 + $x2) / 2.0}] $y]
    }
}
dict for {net x} $spines {
    set ys [dict get $nety $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    dict set labelat $net [list m4 $x [expr {$y2 - 0.2}]]
}

# labels: ports in order, then inner nets by their flattened names
set index 1
foreach net $ports {
    lassign [dict get $labelat $net] layer x y
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
    port make $index
    incr index
}
dict for {net place} $labelat {
    if {[lsearch $ports $net] >= 0} continue
    lassign $place layer x y
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
}

# the generator cells are flattened into the one top cell
flatten dvcccta
load dvcccta
gds write [file join $outdir dvcccta.gds]
quit -noprompt
