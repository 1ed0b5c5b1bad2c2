set out build/layout/int1.gds
if {[info exists env(INT1_GDS)]} { set out $env(INT1_GDS) }
file mkdir [file dirname $out]

drc off
snap internal
load int1

# DRAWING HELPERS
# Coordinates are in um and snapped to the 5 nm grid. The script places everything twice: the
# first pass paints nothing and only records where the pins fall, so that trunks and tracks are
# planned before the second pass draws them.
set drawing 0

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {!$::drawing} { return }
    set xa [g [expr {min($x0, $x1)}]]
    set xb [g [expr {max($x0, $x1)}]]
    set ya [g [expr {min($y0, $y1)}]]
    set yb [g [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via n joins metal n and metal n+1, and via5 is TopVia1 up to TopMetal1 (metal6)
proc via {n x y} {
    if {$n == 5} {
        square m5 $x $y 0.7
        square m6 $x $y 1.7
        square via5 $x $y 0.62
        return
    }
    square m$n $x $y 0.4
    square m[expr {$n + 1}] $x $y 0.4
    square via$n $x $y 0.26
}

proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} { via $n $x $y }
}

# gencell changes an existing instance of the same name instead of placing a new one, so a
# repeated name stops the script.
proc generate {x y args} {
    if {!$::drawing} { return }
    if {[instance list celldef [lindex $args 1]] ne ""} { error "instance [lindex $args 1] exists" }
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell {*}$args
}

# OTA1 DEVICES
# w is the width of a finger. A matched set is drawn in pieces of a few fingers that alternate
# in common centroid (ABBA, or ABCD DCBA for four devices), with a shorted dummy at each end.
# The centroids coincide for an even number of pieces a device.
set tail    {w 4 l 1    fingers 12}             ;# XMT
set pair    {w 8 l 0.5  fingers 16 piece 4}     ;# XM1, XM2
set loads   {w 3 l 2    fingers 4  piece 1}     ;# XM3, XM4, 12 um as four 3 um fingers
set second  {w 4 l 2    fingers 12 piece 3}     ;# XM5, XM6
set sources {w 4 l 1    fingers 24 piece 6}     ;# XM7, XM8
set chopper {w 8 l 0.13 fingers 4  piece 2}     ;# XMA1 to XMA4, XMB1 to XMB4

proc matched {spec tie members} {
    dict with spec {}
    if {$fingers % $piece} { error "[lindex $members 0 0]: $fingers fingers in pieces of $piece" }
    set devices [list [list DUMMYM[incr ::dummies] $w $l 1 $tie $tie $tie]]
    for {set k 0} {$k < $fingers / $piece} {incr k} {
        foreach member [expr {$k % 2 == 0 ? $members : [lreverse $members]}] {
            lassign $member name d gate s
            lappend devices [list ${name}_$k $w $l $piece $d $gate $s]
        }
    }
    lappend devices [list DUMMYM[incr ::dummies] $w $l 1 $tie $tie $tie]
    return $devices
}

set dummies 0
set ota_pmos_small [concat \
    {{XMPDP 0.5 0.13 1 PDB PD VDD} {XMCC 2 0.13 1 CMC PDB VDD}} \
    {{XMKIP 2 0.13 1 CKB CHOPR VDD} {XMKOP 4 0.13 2 CK CKB VDD}} \
    [list [list XMT [dict get $tail w] [dict get $tail l] [dict get $tail fingers] TAIL VBP VDD]]]
set ota_pmos_pair [matched $pair TAIL {{XM1 D1 G1 TAIL} {XM2 D2 G2 TAIL}}]
set ota_pmos_sources [matched $sources VDD {{XM7 X1P CMC VDD} {XM8 X1N CMC VDD}}]
set ota_nmos [concat \
    {{XMPDN 0.3 0.13 1 PDB PD VSS} {XMKIN 1 0.13 1 CKB CHOPR VSS} {XMKON 4 0.13 1 CK CKB VSS}} \
    [matched $chopper VSS {{XMA1 G1 CKB AIP} {XMA2 G2 CKB AIN} {XMA3 G2 CK AIP} {XMA4 G1 CK AIN}}] \
    [matched $loads VSS {{XM3 D1 MID VSS} {XM4 D2 MID VSS}}] \
    [matched $chopper VSS {{XMB1 D1 CKB E1} {XMB2 D2 CKB E2} {XMB3 D1 CK E2} {XMB4 D2 CK E1}}] \
    {{XMC1 1 0.13 1 E1 PD VSS} {XMC2 1 0.13 1 E2 PD VSS}} \
    [matched $second VSS {{XM5 X1P E1 VSS} {XM6 X1N E2 VSS}}]]

# SWITCH DEVICES
# The reference switches of each unit and their DAC gating form one cell a side. P cells sit
# left of the array's axis and N cells right of it, as their mirror image: the devices in
# reverse order, each mirrored with its gate via on the right, so that every switch of the N
# side has the same neighbours as its P twin.
proc mirrored {devices} {
    return [lmap d [lreverse $devices] { concat [lrange $d 0 6] 1 }]
}

proc reference_pmos {side u} {
    set sel [expr {$side eq "P" ? "SEL$u" : "SB$u"}]
    set devices [list \
        [list XMRH$side$u 5 0.13 2 B$side$u H$side$u VREFP] \
        [list XMHA$side$u 1 0.13 1 H$side$u P2 VDD] [list XMHB$side$u 1 0.13 1 H$side$u $sel VDD] \
        [list XMLA$side$u 2 0.13 1 LM$side$u P2B VDD] [list XMLB$side$u 2 0.13 1 L$side$u $sel LM$side$u]]
    return [expr {$side eq "P" ? $devices : [mirrored $devices]}]
}

proc reference_nmos {side u} {
    set sel [expr {$side eq "P" ? "SEL$u" : "SB$u"}]
    set devices [list \
        [list XMRL$side$u 3 0.13 2 B$side$u L$side$u VREFN] [list XMIS$side$u 4 0.13 1 B$side$u BG$side IN$side] \
        [list XMHC$side$u 1 0.13 1 H$side$u P2 HM$side$u] [list XMHD$side$u 1 0.13 1 HM$side$u $sel VSS] \
        [list XMLC$side$u 0.5 0.13 1 L$side$u P2B VSS] [list XMLD$side$u 0.5 0.13 1 L$side$u $sel VSS]]
    return [expr {$side eq "P" ? $devices : [mirrored $devices]}]
}

proc boot_nmos {side} {
    set devices [list \
        [list XMBD$side 1 0.13 1 BL$side P1B VSS] [list XMBI$side 2 0.13 1 BL$side BG$side IN$side] \
        [list XMBS$side 0.5 0.13 1 BQ$side P1 BL$side] [list XMBF$side 0.5 0.13 1 BQ$side BG$side BL$side] \
        [list XMBK$side 1 0.13 1 BG$side VDD BK$side] [list XMBR$side 1 0.13 1 BK$side P1B VSS]]
    return [expr {$side eq "P" ? $devices : [mirrored $devices]}]
}

# The chopper's retiming flip-flop sits on the axis with the SEL inverters, where P2 and P2B
# run.
set retime_pmos {
    {XMTAP 0.5 0.13 1 CHM P2B CHOP} {XMMIP 1 0.13 1 CHMB CHM VDD} {XMMKP 0.5 0.13 1 CHMK CHMB VDD}
    {XMTBP 0.5 0.13 1 CHM P2 CHMK} {XMTCP 0.5 0.13 1 CHS P2 CHMB} {XMSIP 1 0.13 1 CHOPR CHS VDD}
    {XMSKP 0.5 0.13 1 CHSK CHOPR VDD} {XMTDP 0.5 0.13 1 CHS P2B CHSK}}
set retime_nmos {
    {XMTAN 0.5 0.13 1 CHM P2 CHOP} {XMMIN 0.5 0.13 1 CHMB CHM VSS} {XMMKN 0.5 0.13 1 CHMK CHMB VSS}
    {XMTBN 0.5 0.13 1 CHM P2B CHMK} {XMTCN 0.5 0.13 1 CHS P2B CHMB} {XMSIN 0.5 0.13 1 CHOPR CHS VSS}
    {XMSKN 0.5 0.13 1 CHSK CHOPR VSS} {XMTDN 0.5 0.13 1 CHS P2 CHSK}}

set top_pmos {{XMBOP 0.5 0.13 1 BQP P1 VDD}}
set top_nmos [boot_nmos P]
foreach u {2 1 0} {
    lappend top_pmos {*}[reference_pmos P $u]
    lappend top_nmos {*}[reference_nmos P $u]
}
foreach u {0 1 2} {
    lappend top_pmos [list XMSIP$u 1 0.13 1 SB$u SEL$u VDD]
    lappend top_nmos [list XMSIN$u 0.5 0.13 1 SB$u SEL$u VSS]
}
lappend top_pmos {*}$retime_pmos
lappend top_nmos {*}$retime_nmos
foreach u {0 1 2} {
    lappend top_pmos {*}[reference_pmos N $u]
    lappend top_nmos {*}[reference_nmos N $u]
}
lappend top_pmos {*}[mirrored {{XMBON 0.5 0.13 1 BQN P1 VDD}}]
lappend top_nmos {*}[boot_nmos N]

# CAPACITOR ARRAY
# Cu and Ci1 in 0.75 pF units, six rows of eight with a ring of dummies. In the live 6 x 4 core
# the P units sit on point pairs about the centre and the N units are their mirror image, so
# every Cu and both Ci1 share the array's centroid.
set unit 22.36
set array {
    {D  D   D   D   D   D   D   D}
    {D  CIP CIP CU1 CU1 CIN CIN D}
    {D  CIP CU2 CU0 CU0 CU2 CIN D}
    {D  CIN CU2 CU0 CU0 CU2 CIP D}
    {D  CIN CIN CU1 CU1 CIP CIP D}
    {D  D   D   D   D   D   D   D}
}
set sides {
    {D D D D D D D D}
    {D P P P N N N D}
    {D P N P N P N D}
    {D N P N P N P D}
    {D N N N P P P D}
    {D D D D D D D D}
}

# ROWS, TOP TO BOTTOM
# A row holds items left to right: {pmos BULK DEVICES}, {nmos BULK DEVICES} with a device as
# {name w l nf drain gate source ?mirrored?}, {cap NAME SIDE TOP BOTTOM} and
# {res NAME W L SEGMENTS A B}.
# Rows are centred on the array's axis.
set rows {}

set count 0
foreach pattern $array sidepat $sides {
    set items {}
    foreach kind $pattern side $sidepat {
        switch -- $kind {
            D   { set top VSS; set bottom VSS; set name DUMMY$count }
            CIP { set top AIN; set bottom X1P; set name XCIP$count }
            CIN { set top AIP; set bottom X1N; set name XCIN$count }
            default {
                set u [string index $kind 2]
                if {$side eq "P"} { set top TP; set bottom BP$u } else { set top TN; set bottom BN$u }
                set name XCU$side$u$count
            }
        }
        lappend items [list cap $name $unit $top $bottom]
        incr count
    }
    lappend rows $items
}

# reference switches and DAC gating under the array, the boot circuits and their capacitors
# outside
lappend rows [list \
    {pmos BHP {{XMBCP 1 0.13 1 BHP BGP VDD} {XMBTP 2 0.13 1 BGP BQP BHP}}} \
    [list pmos VDD $top_pmos] \
    [list pmos BHN [mirrored {{XMBCN 1 0.13 1 BHN BGN VDD} {XMBTN 2 0.13 1 BGN BQN BHN}}]]]
lappend rows [list {cap XCBP 23.09 BHP BLP} [list nmos VSS $top_nmos] {cap XCBN 23.09 BHN BLN}]


# top-plate, reset and CMFB switches, the CMFB capacitors at the ends
set cmfb_nmos_p {
    {XMTSP 5 0.13 2 TP P1E VCMI} {XMTIP 5 0.13 2 TP P2E AIN} {XMRCP 4 0.13 1 AIP RSTI VCMI}
    {XMNOAP 0.5 0.13 1 RAP P1 X1P} {XMNOBP 0.5 0.13 1 RBP P1 CMC}
    {XMNVAP 0.5 0.13 1 RAP P2 VCM} {XMNVBP 0.5 0.13 1 RBP P2 CMREF}}
set cmfb_nmos_n {
    {XMTSN 5 0.13 2 TN P1E VCMI} {XMTIN 5 0.13 2 TN P2E AIP} {XMRCN 4 0.13 1 AIN RSTI VCMI}
    {XMNOAN 0.5 0.13 1 RAN P1 X1N} {XMNOBN 0.5 0.13 1 RBN P1 CMC}
    {XMNVAN 0.5 0.13 1 RAN P2 VCM} {XMNVBN 0.5 0.13 1 RBN P2 CMREF}}
set cmfb_pmos_p {
    {XMPOAP 1 0.13 1 RAP P1B X1P} {XMPOBP 1 0.13 1 RBP P1B CMC}
    {XMPVAP 1 0.13 1 RAP P2B VCM} {XMPVBP 1 0.13 1 RBP P2B CMREF}}
set cmfb_pmos_n {
    {XMPOAN 1 0.13 1 RAN P1B X1N} {XMPOBN 1 0.13 1 RBN P1B CMC}
    {XMPVAN 1 0.13 1 RAN P2B VCM} {XMPVBN 1 0.13 1 RBN P2B CMREF}}
lappend rows [list \
    {cap XCRP 16.33 RBP RAP} \
    [list nmos VSS $cmfb_nmos_p] \
    [list pmos VDD [concat $cmfb_pmos_p \
        {{XMCRP 4 1 1 CMREF CMREF VDD} {XMRSIP 4 0.13 1 RSTB RSTI VDD} {XMROP 4 0.13 8 X1P RSTB X1N}} \
        [mirrored $cmfb_pmos_n]]] \
    [list nmos VSS [concat \
        {{XMRI 4 0.13 2 AIP RSTI AIN} {XMRON 4 0.13 4 X1P RSTI X1N} {XMRSIN 2 0.13 1 RSTB RSTI VSS}
         {XMCRN 2 1 1 CMREF VBN VSS}} \
        [mirrored $cmfb_nmos_n]]] \
    {cap XCRN 16.33 RBN RAN} \
    {cap XCCR 25.82 CMREF VDD}]

# OTA1: tail, input pair in its own well and output sources over the input chopper, the loads,
# the output chopper and the output devices
lappend rows [list [list pmos VDD $ota_pmos_small] [list pmos TAIL $ota_pmos_pair] \
    [list pmos VDD $ota_pmos_sources]]
lappend rows [list [list nmos VSS $ota_nmos]]

# mid-point resistors and capacitors, nulling resistors, then the compensation
lappend rows {
    {cap XCR1 13 E1 MID} {res XR1 0.5 27.5 28 E1 MID} {res XRZP 1 5 1 E1 ZP}
    {res XRZN 1 5 1 E2 ZN} {res XR2 0.5 27.5 28 MID E2} {cap XCR2 13 E2 MID}}
# Three units a side cannot share one centroid in a row; P N N P P N leaves them a third of a
# pitch apart.
lappend rows {
    {cap XCSP 11.55 CMC X1P} {cap XCCP0 23.09 ZP X1P} {cap XCCN0 23.09 ZN X1N}
    {cap XCCN1 23.09 ZN X1N} {cap XCCP1 23.09 ZP X1P} {cap XCCP2 23.09 ZP X1P}
    {cap XCCN2 23.09 ZN X1N} {cap XCSN 11.55 CMC X1N}}

# NET SIDES
# The two nets of a pair never share a boundary: a third net runs between them, or a free track.
proc side {net} {
    if {$net in {D1 G1 E1}} { return 0 }
    if {$net in {D2 G2 E2}} { return 2 }
    if {[regexp {P[0-9]?$} $net]} { return 0 }
    if {[regexp {N[0-9]?$} $net]} { return 2 }
    return 1
}

proc partner {net} {
    switch -- $net {
        D1 { return D2 }
        D2 { return D1 }
        G1 { return G2 }
        G2 { return G1 }
        E1 { return E2 }
        E2 { return E1 }
    }
    switch -- [side $net] {
        0 { return [regsub {P([0-9]?)$} $net {N\1}] }
        2 { return [regsub {N([0-9]?)$} $net {P\1}] }
    }
    return ""
}

proc supply {net} { return [expr {$net in {VDD VSS}}] }

# Nets that float while a clock edge can reach them, and the lines that carry the edges. A
# coupling between the two leaves a charge on a top plate or a virtual ground, which the
# integrator keeps, so they are never neighbours.
set floating {AIP AIN TP TN G1 G2}
set noisy {P1 P1B P2 P2B P1E P2E RSTI RSTB CK CKB CHOP CHOPR CHM CHMB CHMK CHS CHSK PD PDB
    BGP BGN BHP BHN BLP BLN BQP BQN SEL0 SEL1 SEL2 SB0 SB1 SB2 HP0 HP1 HP2 HN0 HN1 HN2
    LP0 LP1 LP2 LN0 LN1 LN2}

proc clash {a b} {
    if {[partner $a] eq $b} { return 1 }
    if {$a in $::floating && $b in $::noisy} { return 1 }
    if {$b in $::floating && $a in $::noisy} { return 1 }
    return 0
}

# Trunks keep further apart: CMC from either output, and each virtual ground from the output
# that it does not integrate.
proc apart {a b} {
    if {[clash $a $b]} { return 1 }
    if {$a eq "CMC" && $b in {X1P X1N}} { return 1 }
    if {$b eq "CMC" && $a in {X1P X1N}} { return 1 }
    if {[lsort [list $a $b]] in {{AIP X1P} {AIN X1N}}} { return 1 }
    return 0
}

# Pairs in order of sensitivity, and the net that runs between the two where it is in the row.
# CMC senses the common mode of X1P and X1N through equal capacitors, so it runs between the two
# and beside neither alone; a coupling to one side turns the differential swing into a
# common-mode error. The chopper clocks run between the nets that they switch, so that each
# couples equally to both sides.
set first {AIP X1P G1 D1 E1 ZP TP}
set between {X1P CMC AIP CKB G1 CK}

proc plus_nets {nets} {
    set plus [lmap n $nets { expr {[side $n] == 0 ? $n : [continue]} }]
    set head [lmap n $::first { expr {$n in $plus ? $n : [continue]} }]
    return [concat $head [lmap n [lsort $plus] { expr {$n in $head ? [continue] : $n} }]]
}

# Pairs under a transistor row that share part of the row, each with the net that runs between
# its two nets. spans holds each net's {lo hi}; both nets of the pair are stretched over the
# same span and the separator over at least that, so that it couples equally to both.
proc separated {nets spansvar} {
    upvar $spansvar spans
    set shared [concat [lmap n {VSS VDD} { expr {$n in $nets ? $n : [continue]} }] \
        [lmap n [lsort $nets] { expr {[side $n] == 1 && ![supply $n] ? $n : [continue]} }]]
    set reserved [dict values $::between]
    set triples {}
    foreach p [plus_nets $nets] {
        set n [partner $p]
        if {$n ni $nets} { continue }
        lassign [dict get $spans $p] plo phi
        lassign [dict get $spans $n] nlo nhi
        if {$plo > $nhi + 1.0 || $nlo > $phi + 1.0} { continue }
        set pick ""
        if {[dict exists $::between $p] && [dict get $::between $p] in $shared} {
            set pick [dict get $::between $p]
        } else {
            foreach net $shared { if {$net ni $reserved} { set pick $net; break } }
        }
        if {$pick eq ""} { continue }
        lassign [dict get $spans $pick] slo shi
        set lo [expr {min($plo, $nlo)}]
        set hi [expr {max($phi, $nhi)}]
        dict set spans $p [list $lo $hi]
        dict set spans $n [list $lo $hi]
        dict set spans $pick [list [expr {min($slo, $lo)}] [expr {max($shi, $hi)}]]
        set shared [lsearch -all -inline -not -exact $shared $pick]
        lappend triples [list $p $pick $n]
    }
    return $triples
}

# Under a capacitor row there are few shared nets, so its tracks are mirrored about them and
# every net of the P side sees the same neighbours as its partner.
proc mirror {nets} {
    set plus [plus_nets $nets]
    set minus [lmap n $plus { expr {[partner $n] in $nets ? [partner $n] : [continue]} }]
    set shared [lmap n $nets { expr {$n in $plus || $n in $minus ? [continue] : $n} }]
    if {"CMC" in $shared && "X1P" in $plus && "X1N" in $minus} {
        # CMC alone at the centre, between X1P and X1N; the other shared nets go outside
        set others [lsearch -all -inline -not -exact $shared CMC]
        return [concat $others [lreverse $plus] CMC $minus]
    }
    return [concat [lreverse $plus] $shared $minus]
}

# TRANSISTORS
# A group shares a well (PMOS) or the substrate (NMOS) and gets one tap. Devices sit with their
# active bottoms on yab, and every pin drops to its track on a metal2 stub.
proc place_mos {row name type w l nf d gate s flip yab x0} {
    global pins
    set pitch [expr {$l + 0.38}]
    set well [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set xo [expr {$x0 + $nf / 2.0 * $pitch}]
    set yo [expr {$yab + 0.095 + $w / 2.0}]
    set left [expr {$xo - $nf / 2.0 * $pitch - 0.15 - $well}]
    set bottom [expr {$yo - $w / 2.0 - 0.275 - ($type eq "pmos" ? 0.13 : 0.0)}]
    generate $left $bottom sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 topc 1 botc 0 viagate 0

    # gate bar out to a via left of the first finger, or right of the last for a mirrored device
    set ybar [expr {$yo + $w / 2.0 + 0.125}]
    set x1 [expr {$x0 + $nf * $pitch}]
    if {$flip} {
        set xg [expr {$x1 + 0.6}]
        rect m1 [expr {$x1 - 0.1}] [expr {$ybar - 0.08}] [expr {$xg + 0.18}] [expr {$ybar + 0.08}]
    } else {
        set xg [expr {$x0 - 0.6}]
        rect m1 [expr {$xg - 0.18}] [expr {$ybar - 0.08}] [expr {$x0 + 0.1}] [expr {$ybar + 0.08}]
    }
    via 1 $xg $ybar
    lappend pins [list $gate $xg $ybar stub $row]

    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {($flip ? $nf - $i : $i) % 2 == 0 ? $d : $s}]
        set xs [expr {$x0 + $i * $pitch}]
        lappend pins [list $net $xs [expr {$yo - 0.095}] stub $row]
        # the narrowest devices have too little metal1 on their contacts
        if {$w < 0.5} { rect m1 [expr {$xs - 0.15}] [expr {$yab - 0.15}] [expr {$xs + 0.15}] [expr {$yab + 0.2}] }
    }
    return $x1
}

proc place_group {row type bulk devices yab x} {
    global pins
    set xstart $x
    set x [expr {$x + 1.7}]
    set top 0.0
    set flipped 0
    foreach dev $devices {
        lassign $dev name w l nf d gate s flip
        set flip [expr {$flip eq "" ? 0 : $flip}]
        # a plain device after a mirrored one would put the two gate vias together
        if {$flipped && !$flip} { set x [expr {$x + 1.2}] }
        set last [place_mos $row $name $type $w $l $nf $d $gate $s $flip $yab $x]
        set x [expr {$last + 1.5}]
        set top [expr {max($top, $w)}]
        set flipped $flip
    }
    set xend [expr {$x - 0.9}]

    # tap strip under the devices
    if {$type eq "pmos"} {
        set diff nsubdiff; set cont nsubdiffcont
    } else {
        set diff psubdiff; set cont psubdiffcont
    }
    rect $diff $xstart [expr {$yab - 1.34}] $xend [expr {$yab - 0.86}]
    rect $cont [expr {$xstart + 0.08}] [expr {$yab - 1.26}] [expr {$xend - 0.08}] [expr {$yab - 0.94}]
    rect m1 $xstart [expr {$yab - 1.3}] $xend [expr {$yab - 0.9}]
    via 1 [expr {$xstart + 0.3}] [expr {$yab - 1.1}]
    lappend pins [list $bulk [expr {$xstart + 0.3}] [expr {$yab - 1.1}] stub $row]
    if {$type eq "pmos"} {
        rect nwell [expr {$xstart - 0.6}] [expr {$yab - 1.8}] [expr {$xend + 0.6}] [expr {$yab + $top + 0.9}]
        return [expr {$xend + 0.6}]
    }
    return $xend
}

# RESISTORS
# A long rppd is a chain of straight segments joined on metal2 at alternate ends. Their guard
# rings meet through the substrate. The generator's cell size is measured once for each w and l.
proc rppd_cell {w l} {
    global rppd_cells
    if {![dict exists $rppd_cells "$w $l"]} {
        box 0um 0um 0um 0um
        magic::gencell sg13g2::rppd MEASURE w $w l $l bar 0
        select cell MEASURE
        dict set rppd_cells "$w $l" [box values]
        delete
    }
    return [dict get $rppd_cells "$w $l"]
}
set rppd_cells {}

proc place_chain {row name w l segments a b yb x0} {
    global pins
    lassign [rppd_cell $w $l] llx lly urx ury
    set half_x [expr {($urx - $llx) / 2.0}]
    set half_y [expr {($ury - $lly) / 2.0}]
    set x $x0
    set centres {}
    for {set k 0} {$k < $segments} {incr k} {
        generate $x $yb sg13g2::rppd ${name}_$k w $w l $l bar 0
        set xc [expr {$x + ($llx + $urx) / 2.0}]
        set yc [expr {$yb + ($lly + $ury) / 2.0}]
        if {$k == 0} {
            set xr [expr {$xc - 0.55}]
            set yr [expr {$yc - $half_y + 0.18}]
            via 1 $xr $yr
            lappend pins [list VSS $xr $yr stub $row]
        }
        lappend centres $xc
        # rings that overlapped left contacts merged into bars, so each segment keeps its own
        set x [expr {$x + $urx - $llx + 0.3}]
    }
    set ytop [expr {$yc + $l / 2.0 + 0.28}]
    set ybot [expr {$yc - $l / 2.0 - 0.28}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set yj [expr {$k % 2 == 0 ? $ytop : $ybot}]
        rect m2 [expr {[lindex $centres $k] - 0.18}] [expr {$yj - 0.18}] \
            [expr {[lindex $centres [expr {$k + 1}]] + 0.18}] [expr {$yj + 0.18}]
    }
    lappend pins [list $a [lindex $centres 0] $ybot stub $row]
    set last [lindex $centres end]
    if {$segments % 2 == 0} {
        lappend pins [list $b $last $ybot stub $row]
        return [expr {$last + $half_x}]
    }
    # an odd chain ends at the top, so that end comes down outside the ring
    set xd [expr {$last + $half_x + 0.6}]
    rect m2 [expr {$last - 0.18}] [expr {$ytop - 0.18}] [expr {$xd + 0.1}] [expr {$ytop + 0.18}]
    lappend pins [list $b $xd $ytop stub $row]
    return [expr {$xd + 0.3}]
}

# CAPACITORS
# Both plates reach tracks that run under the capacitor. The bottom plate drops through a via
# stack inside its own footprint; the top plate runs out on TopMetal1 into the gap on its right
# and drops there.
proc place_cap {row name side top bottom yb x0} {
    global pins caps
    set half [expr {$side / 2.0 + 0.6}]
    set xc [expr {$x0 + $half}]
    generate $x0 $yb sg13g2::cap_cmim $name w $side l $side
    lappend pins [list $bottom [expr {$x0 + 2.0}] 0 capb $row]
    lappend pins [list $top [expr {$xc + $half + 0.6}] [expr {$xc + $side / 2.0 - 0.2}] capt $row]
    lappend caps [list $row $x0 [expr {$x0 + 2.0 * $half}] [expr {$x0 + 2.0}] [expr {$xc + $half + 0.6}]]
    return [expr {$x0 + 2.0 * $half}]
}

# ROW PLACEMENT
# Items are placed left to right from x. In a row with transistors or resistors the tracks run
# below them from yct down, and a capacitor of the row stands over the tracks. Returns the right
# edge of the last item.
proc row_kind {items} {
    foreach item $items { if {[lindex $item 0] ne "cap"} { return mixed } }
    return caps
}

proc tallest {items} {
    set tall 0.0
    foreach item $items {
        if {[lindex $item 0] in {pmos nmos}} {
            foreach d [lindex $item 2] { set tall [expr {max($tall, [lindex $d 1])}] }
        }
    }
    return $tall
}

proc place_row {row items x yct} {
    set previous ""
    set edge $x
    foreach item $items {
        set kind [lindex $item 0]
        if {$previous ne ""} {
            if {$previous eq "cap"} {
                set gap 4.0
            } elseif {$previous eq "nmos" && $kind eq "nmos"} {
                set gap 1.0
            } elseif {$previous eq "res" && $kind eq "res"} {
                set gap 1.5
            } else {
                set gap 2.4
            }
            set x [expr {$edge + $gap}]
        }
        switch -- $kind {
            pmos - nmos {
                lassign $item kind bulk devices
                set edge [place_group $row $kind $bulk $devices [expr {$yct + 2.0}] $x]
            }
            res {
                lassign $item kind name w l segments a b
                set edge [place_chain $row $name $w $l $segments $a $b [expr {$yct + 0.6}] $x]
            }
            cap {
                lassign $item kind name side top bottom
                set yb [expr {$::drawing ? [dict get $::capy $name] : 0.0}]
                set edge [place_cap $row $name $side $top $bottom $yb $x]
            }
        }
        set previous $kind
    }
    return $edge
}

# Top and bottom of each item about the channel top. A capacitor stands over its own tracks, as
# low as the channel allows.
proc row_extent {row items channel} {
    global slots capy
    set tall [tallest $items]
    set top 0.0
    set bottom 0.0
    foreach item $items {
        switch -- [lindex $item 0] {
            pmos - nmos { set top [expr {max($top, 3.5 + $tall)}] }
            res { set top [expr {max($top, [lindex $item 3] + 4.0)}] }
            cap {
                lassign $item kind name side plate base
                set height [expr {$side + 1.2}]
                set ys {}
                foreach net [list $plate $base] {
                    set k [dict get $slots $row $net]
                    lappend ys [expr {-([supply $net] ? 0.8 : 0.4) - 0.8 * $k}]
                }
                set yb [expr {max(-$channel - 1.8, [tcl::mathfunc::max {*}$ys] + 2.0 - $height)}]
                if {[tcl::mathfunc::min {*}$ys] < $yb + 2.2} {
                    error "row $row: the tracks of $name do not fit under it"
                }
                dict set capy $name $yb
                set top [expr {max($top, $yb + $height)}]
                set bottom [expr {min($bottom, $yb)}]
            }
        }
    }
    return [list $top $bottom]
}

# FIRST PASS: PINS AND ROW WIDTHS
set pins {}
set caps {}
set widths {}
set index 0
foreach items $rows {
    lappend widths [place_row $index $items 0.0 0.0]
    incr index
}
set axis [expr {[lindex $widths 0] / 2.0}]
set origins [lmap w $widths { expr {$axis - $w / 2.0} }]
set pins {}
set caps {}
set index 0
foreach items $rows {
    place_row $index $items [lindex $origins $index] 0.0
    incr index
}
set left [tcl::mathfunc::min {*}$origins]
set right [tcl::mathfunc::max {*}[lmap o $origins w $widths { expr {$o + $w} }]]

set rows_of {}
set span {}
foreach pin $pins {
    lassign $pin net x py kind row
    dict lappend rows_of $net $row
    set key "$row $net"
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
dict for {net list} $rows_of { dict set rows_of $net [lsort -integer -unique $list] }
set pincount {}
foreach pin $pins { dict incr pincount "[lindex $pin 4] [lindex $pin 0]" }

# TRUNKS
# A net on more than one row gets a vertical metal4 trunk where its tracks are shortest. Two
# trunks whose rows overlap keep a 0.8 um pitch; the two nets of a pair, CMC and either output,
# and a clock or phase line and a floating net keep 3.2 um. A trunk avoids the via stacks of
# the capacitors that it passes and is charged for every capacitor that it runs under. The
# supplies have 3 um trunks left of the block.
proc extension {net x} {
    global rows_of span
    set cost 0.0
    foreach row [dict get $rows_of $net] {
        lassign [dict get $span "$row $net"] lo hi
        if {$x < $lo} {
            set cost [expr {$cost + $lo - $x}]
        } elseif {$x > $hi} {
            set cost [expr {$cost + $x - $hi}]
        }
    }
    return $cost
}


# What a trunk of the net meets on its way: via stacks to avoid, capacitor bodies and the
# trunks already placed over the same rows. A net with no pins in a block of capacitor rows
# crosses it only between the capacitors.
proc obstacles {net} {
    global rows_of caps trunk rows
    set mine [dict get $rows_of $net]
    set first [lindex $mine 0]
    set last [lindex $mine end]
    set pads {}
    set bodies {}
    set walls {}
    set extent {}
    foreach cap $caps {
        lassign $cap row xa xb pb pt
        if {$row < $first || $row > $last} { continue }
        lappend pads [list $pb 0.65] [list $pt 0.65]
        lappend bodies [list [expr {$xa - 0.2}] [expr {$xb + 0.2}]]
        if {[dict exists $extent $row]} {
            lassign [dict get $extent $row] lo hi
            dict set extent $row [list [expr {min($lo, $xa)}] [expr {max($hi, $xb)}]]
        } else {
            dict set extent $row [list $xa $xb]
        }
    }
    dict for {row range} $extent {
        if {[row_kind [lindex $rows $row]] ne "caps"} { continue }
        # a net with pins anywhere in a block of capacitor rows may cross the whole block
        set inside 0
        foreach step {-1 1} {
            for {set r $row} {$r >= 0 && $r < [llength $rows]} {incr r $step} {
                if {[row_kind [lindex $rows $r]] ne "caps"} { break }
                if {$r in $mine} { set inside 1 }
            }
        }
        if {$inside} { continue }
        foreach cap $caps {
            lassign $cap crow xa xb
            if {$crow == $row} { lappend walls [list [expr {$xa - 0.2}] [expr {$xb + 0.2}]] }
        }
    }
    dict for {other tx} $trunk {
        set ofirst [lindex [dict get $rows_of $other] 0]
        set olast [lindex [dict get $rows_of $other] end]
        if {$ofirst > $last || $olast < $first} { continue }
        lappend pads [list $tx [expr {[apart $net $other] ? 3.2 : 0.8}]]
    }
    # nor does it run along the stubs of a net that it must not neighbour
    foreach pin $::pins {
        lassign $pin other x py kind row
        if {$kind eq "stub" && $row >= $first && $row <= $last && [clash $net $other]} {
            lappend pads [list $x 0.6]
        }
    }
    return [list $pads $bodies $walls]
}

proc trunk_cost {net x pads bodies walls} {
    foreach pad $pads {
        lassign $pad px need
        if {abs($x - $px) < $need} { return -1 }
    }
    foreach wall $walls {
        lassign $wall lo hi
        if {$x > $lo && $x < $hi} { return -1 }
    }
    set cost [extension $net $x]
    foreach body $bodies {
        lassign $body xa xb
        if {$x > $xa && $x < $xb} { set cost [expr {$cost + 30.0}] }
    }
    return $cost
}

proc best_trunk {nets} {
    global left right axis
    set blocked {}
    foreach net $nets { lappend blocked [obstacles $net] }
    set best ""
    set least 1e12
    for {set x [expr {$left - 15.0}]} {$x < $right + 15.0} {set x [expr {$x + 0.1}]} {
        set total 0.0
        set xs {}
        foreach net $nets found $blocked {
            set xn [expr {$net eq [lindex $nets 0] ? $x : 2.0 * $axis - $x}]
            set cost [trunk_cost $net $xn {*}$found]
            if {$cost < 0} { set total -1; break }
            set total [expr {$total + $cost}]
            lappend xs $xn
        }
        if {$total < 0} { continue }
        if {[llength $nets] == 2 && abs([lindex $xs 0] - [lindex $xs 1]) < 3.2} { continue }
        if {$total < $least} { set least $total; set best $xs }
    }
    if {$best eq ""} { error "no room for the trunk of $nets" }
    return [list $least $best]
}

proc under_array {net} {
    foreach row [dict get $::rows_of $net] {
        if {[row_kind [lindex $::rows $row]] eq "caps"} { return 1 }
    }
    return 0
}

# Nets of the capacitor rows choose first, then the longest.
set long {}
dict for {net list} $rows_of {
    if {[llength $list] > 1 && ![supply $net]} { lappend long $net }
}
set long [lsort -command {apply {{a b} {
    set ca [under_array $a]
    set cb [under_array $b]
    if {$ca != $cb} { return [expr {$cb - $ca}] }
    set ra [expr {[lindex [dict get $::rows_of $a] end] - [lindex [dict get $::rows_of $a] 0]}]
    set rb [expr {[lindex [dict get $::rows_of $b] end] - [lindex [dict get $::rows_of $b] 0]}]
    expr {$ra == $rb ? [string compare $a $b] : $rb - $ra}
}}} $long]

# A pair gets trunks mirrored about the axis unless that costs more than 20 um of track over two
# free choices.
set trunk {}
foreach net $long {
    if {[dict exists $trunk $net]} { continue }
    set other [partner $net]
    if {[side $net] == 0 && $other in $long} {
        lassign [best_trunk [list $net $other]] mirrored xs
        lassign [best_trunk [list $net]] own xp
        dict set trunk $net $xp
        lassign [best_trunk [list $other]] own_other xn
        if {$mirrored <= $own + $own_other + 20.0} {
            dict set trunk $net [lindex $xs 0]
            dict set trunk $other [lindex $xs 1]
        } else {
            dict set trunk $other $xn
        }
        continue
    }
    if {[side $net] == 2 && [partner $net] in $long} { continue }
    lassign [best_trunk [list $net]] cost x
    dict set trunk $net $x
}
foreach net $long {
    if {![dict exists $trunk $net]} {
        lassign [best_trunk [list $net]] cost x
        dict set trunk $net $x
    }
}
set edge [tcl::mathfunc::min $left {*}[dict values $trunk]]
set supply_x [dict create VDD [expr {$edge - 2.5}] VSS [expr {$edge - 6.3}]]

# TRACKS
# Under a transistor row the tracks are packed, and nets that do not overlap along the row share
# a track. The two nets of a pair, or a floating net and a noisy one, never lie on neighbouring
# tracks where they overlap. The supplies take two tracks each. Under a capacitor row each net keeps its own track, spread as
# far as the smallest capacitor allows.
proc overlaps {a b} {
    lassign $a alo ahi
    lassign $b blo bhi
    return [expr {$alo < $bhi + 1.2 && $blo < $ahi + 1.2}]
}

set slots {}
set heights {}
set index 0
foreach items $rows {
    set spans {}
    dict for {key extent} $span {
        lassign $key row net
        if {$row != $index} { continue }
        lassign $extent lo hi
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
        } elseif {[supply $net]} {
            set tx [dict get $supply_x $net]
        } else {
            set tx $lo
        }
        dict set spans $net [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
    }
    set nets [lsort [dict keys $spans]]
    if {[row_kind $items] eq "caps"} {
        set order [mirror $nets]
        set k 0
        foreach net $order { dict set slots $index $net $k; incr k }
        lappend heights [llength $order]
    } else {
        # separated pairs first, each on three tracks in a row, then the rest where they first
        # fit: the supplies, the nets of the row's capacitors, then the nets with most pins
        set triples [separated $nets spans]
        set placed {}
        set order {}
        foreach triple $triples {
            foreach net $triple {
                set s 0
                foreach p $placed {
                    lassign $p pnet pslot psize
                    if {[overlaps [dict get $spans $pnet] [dict get $spans $net]]} {
                        set s [expr {max($s, $pslot + $psize)}]
                    }
                }
                lappend placed [list $net $s [expr {[supply $net] ? 2 : 1}]]
                lappend order $net
            }
        }
        set capnets {}
        foreach item $items {
            if {[lindex $item 0] eq "cap"} { lappend capnets [lindex $item 3] [lindex $item 4] }
        }
        set ranked [lmap n $nets {
            expr {$n in $order ? [continue] : [list [supply $n] [expr {$n in $capnets}] [dict get $pincount "$index $n"] $n]}
        }]
        set ranked [lsort -index 3 $ranked]
        foreach key {2 1 0} { set ranked [lsort -integer -decreasing -index $key $ranked] }
        set rest [lmap r $ranked { lindex $r 3 }]
        foreach net $rest {
            set size [expr {[supply $net] ? 2 : 1}]
            for {set s 0} {1} {incr s} {
                set fits 1
                foreach p $placed {
                    lassign $p pnet pslot psize
                    if {![overlaps [dict get $spans $pnet] [dict get $spans $net]]} { continue }
                    if {$s < $pslot + $psize && $pslot < $s + $size} { set fits 0; break }
                    if {[clash $pnet $net] && ($pslot + $psize == $s || $s + $size == $pslot)} {
                        set fits 0
                        break
                    }
                }
                if {$fits} { break }
            }
            lappend placed [list $net $s $size]
            lappend order $net
        }
        foreach p $placed { dict set slots $index [lindex $p 0] [lindex $p 1] }
        set count 0
        foreach p $placed { set count [expr {max($count, [lindex $p 1] + [lindex $p 2])}] }
        lappend heights $count
    }
    dict for {net extent} $spans { dict set extents $index $net $extent }
    incr index
}

# VERTICAL PLACEMENT
# Each row hangs from the bottom of the one above; tracks get their heights.
set tracks {}
set geometry {}
set capy {}
set y 0.0
set index 0
foreach items $rows {
    set count [lindex $heights $index]
    if {[row_kind $items] eq "caps"} {
        set height 0.0
        set smallest 1e9
        foreach item $items {
            set height [expr {max($height, [lindex $item 2] + 1.2)}]
            set smallest [expr {min($smallest, [lindex $item 2] + 1.2)}]
        }
        set pitch [expr {$count > 1 ? min(2.0, ($smallest - 4.2) / ($count - 1)) : 1.0}]
        if {$pitch < 1.0} { error "row $index: $count tracks do not fit under its capacitors" }
        set yb [expr {$y - $height}]
        dict for {net k} [dict get $slots $index] {
            dict set tracks $index $net [expr {$yb + 2.2 + $k * $pitch}]
        }
        foreach item $items { dict set capy [lindex $item 1] $yb }
        lappend geometry 0.0
        set y [expr {$yb - 2.0}]
    } else {
        set channel [expr {0.8 * $count}]
        lassign [row_extent $index $items $channel] top bottom
        set yct [expr {$y - $top}]
        dict for {net k} [dict get $slots $index] {
            set offset [expr {[supply $net] ? 0.8 : 0.4}]
            dict set tracks $index $net [expr {$yct - $offset - 0.8 * $k}]
        }
        foreach item $items {
            if {[lindex $item 0] eq "cap"} {
                set name [lindex $item 1]
                dict set capy $name [expr {$yct + [dict get $capy $name]}]
            }
        }
        lappend geometry $yct
        if {$bottom < -$channel} {
            set y [expr {$yct + $bottom - 2.0}]
        } else {
            set y [expr {$yct - $channel - 0.4}]
        }
    }
    incr index
}

# SECOND PASS: DRAWING
set drawing 1
set pins {}
set caps {}
set index 0
foreach items $rows {
    place_row $index $items [lindex $origins $index] [lindex $geometry $index]
    incr index
}

# PIN CONNECTIONS
foreach pin $pins {
    lassign $pin net x py kind row
    set ty [dict get $tracks $row $net]
    switch -- $kind {
        stub {
            rect m2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] $ty
            via 2 $x $ty
        }
        capb {
            stack 3 5 $x $ty
        }
        capt {
            # x is the stack beside the capacitor, py the right edge of its TopMetal1 plate
            rect m6 [expr {$py - 0.6}] [expr {$ty - 0.85}] [expr {$x + 1.0}] [expr {$ty + 0.85}]
            stack 3 6 $x $ty
        }
    }
}

# Pins of one net closer than a pad and a space share their pads.
dict for {key extent} $span {
    lassign $key row net
    set ty [dict get $tracks $row $net]
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 4] == $row && [lindex $pin 0] eq $net && [lindex $pin 3] eq "stub"} { lappend xs [lindex $pin 1] }
    }
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 1.0} {
            rect m2 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
            rect m3 [expr {$a - 0.2}] [expr {$ty - 0.2}] [expr {$b + 0.2}] [expr {$ty + 0.2}]
        }
    }
}

# TRACK AND TRUNK METAL
set reach {}
dict for {row nets} $extents {
    set kind [row_kind [lindex $rows $row]]
    dict for {net extent} $nets {
        lassign $extent lo hi
        set ty [dict get $tracks $row $net]
        set half [expr {[supply $net] && $kind ne "caps" ? 0.6 : 0.2}]
        if {[dict exists $trunk $net]} {
            via 3 [dict get $trunk $net] $ty
            dict lappend reach $net $ty
        } elseif {[supply $net]} {
            set tx [dict get $supply_x $net]
            foreach dx {-1.05 -0.35 0.35 1.05} { via 3 [expr {$tx + $dx}] $ty }
            set lo [expr {min($lo, $tx - 1.5)}]
            dict lappend reach $net $ty
        }
        set hi [expr {max($hi, $lo + 0.6)}]
        rect m3 [expr {$lo - 0.2}] [expr {$ty - $half}] [expr {$hi + 0.2}] [expr {$ty + $half}]
    }
}
dict for {net tx} [dict merge $trunk $supply_x] {
    set ys [lsort -real [dict get $reach $net]]
    set half [expr {[supply $net] ? 1.5 : 0.15}]
    rect m4 [expr {$tx - $half}] [expr {[lindex $ys 0] - 0.6}] [expr {$tx + $half}] [expr {[lindex $ys end] + 0.6}]
}

# PORTS
# int1's ports in its own order, labelled on the trunk or on the net's only track. P1EB and
# P2EB drive nothing inside int1 and get a labelled stub of their own. BP0 and CMC are labelled
# too, because the sampler and settling testbenches probe them.
set ports {VDD VSS PD VBN VBP VCMI VCM VREFP VREFN INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB
    SEL0 SEL1 SEL2 CHOP RSTI X1P X1N}
set spare [expr {$edge - 10.0}]
set order 1
foreach net [concat $ports {BP0 CMC}] {
    if {[dict exists $trunk $net] || [dict exists $supply_x $net]} {
        set tx [dict get [dict merge $trunk $supply_x] $net]
        set ty [lindex [lsort -real [dict get $reach $net]] end]
        set layer m4
    } elseif {[dict exists $rows_of $net]} {
        set row [lindex [dict get $rows_of $net] 0]
        set ty [dict get $tracks $row $net]
        set tx [lindex [dict get $extents $row $net] 0]
        set layer m3
    } else {
        set tx $spare
        set ty [expr {$y - 2.0}]
        rect m3 [expr {$tx - 0.5}] [expr {$ty - 0.15}] [expr {$tx + 0.5}] [expr {$ty + 0.15}]
        set spare [expr {$spare - 2.0}]
        set layer m3
    }
    box [g $tx]um [g $ty]um [g $tx]um [g $ty]um
    label $net c $layer
    if {[lsearch -exact $ports $net] >= 0} {
        port make $order
        incr order
    }
}

select top cell
puts "int1: [llength $pins] pins, [dict size $trunk] trunks, box [box values]"
gds write $out
quit -noprompt
