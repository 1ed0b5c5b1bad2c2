set out build/layout/int1.gds
if {[info exists env(INT1_GDS)]} { set out $env(INT1_GDS) }
file mkdir [file dirname $out]

drc off
snap internal
load int1

# DRAWING HELPERS
# Coordinates are in um and snapped to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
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

# ROW CONTENTS
# A transistor is {name w l nf drain gate source} with w per finger; a group shares a well
# (PMOS) or the substrate (NMOS) and gets one tap. A capacitor is {name side top bottom}. A
# resistor is {name w l segments end_a end_b}.
set unit 22.36

# Unit array of Cu and Ci1 in 0.75 pF units, six rows of eight with a ring of dummies. In the
# live 6 x 4 core the P units sit on point pairs about the centre and the N units are their
# mirror image, so every Cu and both Ci1 share the array's centroid.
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

set rows {}
set count 0
foreach pattern $array sidepat $sides {
    set caps {}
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
        lappend caps [list $name $unit $top $bottom]
        incr count
    }
    lappend rows [list cap $caps]
}

# reference switches and their DAC gating, beside the array
set devices {}
foreach u {0 1 2} {
    lappend devices [list XMRHP$u 5 0.13 2 BP$u HP$u VREFP] [list XMRHN$u 5 0.13 2 BN$u HN$u VREFP]
}
foreach u {0 1 2} {
    lappend devices [list XMSIP$u 1 0.13 1 SB$u SEL$u VDD] \
        [list XMHAP$u 1 0.13 1 HP$u P2 VDD] [list XMHBP$u 1 0.13 1 HP$u SEL$u VDD] \
        [list XMLAP$u 2 0.13 1 LMP$u P2B VDD] [list XMLBP$u 2 0.13 1 LP$u SEL$u LMP$u] \
        [list XMHAN$u 1 0.13 1 HN$u P2 VDD] [list XMHBN$u 1 0.13 1 HN$u SB$u VDD] \
        [list XMLAN$u 2 0.13 1 LMN$u P2B VDD] [list XMLBN$u 2 0.13 1 LN$u SB$u LMN$u]
}
lappend rows [list pmos [list [list VDD $devices]]]

set devices {}
foreach u {0 1 2} {
    lappend devices [list XMRLP$u 3 0.13 2 BP$u LP$u VREFN] [list XMRLN$u 3 0.13 2 BN$u LN$u VREFN]
}
foreach u {0 1 2} {
    lappend devices [list XMISP$u 4 0.13 1 BP$u BGP INP] [list XMISN$u 4 0.13 1 BN$u BGN INN]
}
lappend devices [list XMTSP 5 0.13 2 TP P1E VCMI] [list XMTIP 5 0.13 2 TP P2E AIN] \
    [list XMTIN 5 0.13 2 TN P2E AIP] [list XMTSN 5 0.13 2 TN P1E VCMI]
lappend rows [list nmos [list [list VSS $devices]]]

set devices {}
foreach u {0 1 2} {
    lappend devices [list XMSIN$u 0.5 0.13 1 SB$u SEL$u VSS] \
        [list XMHCP$u 1 0.13 1 HP$u P2 HMP$u] [list XMHDP$u 1 0.13 1 HMP$u SEL$u VSS] \
        [list XMLCP$u 0.5 0.13 1 LP$u P2B VSS] [list XMLDP$u 0.5 0.13 1 LP$u SEL$u VSS] \
        [list XMHCN$u 1 0.13 1 HN$u P2 HMN$u] [list XMHDN$u 1 0.13 1 HMN$u SB$u VSS] \
        [list XMLCN$u 0.5 0.13 1 LN$u P2B VSS] [list XMLDN$u 0.5 0.13 1 LN$u SB$u VSS]
}
lappend rows [list nmos [list [list VSS $devices]]]

# bootstrap, CMFB and reset switches
lappend rows [list pmos [list \
    [list BHP {{XMBCP 1 0.13 1 BHP BGP VDD} {XMBTP 2 0.13 1 BGP BQP BHP}}] \
    [list BHN {{XMBCN 1 0.13 1 BHN BGN VDD} {XMBTN 2 0.13 1 BGN BQN BHN}}] \
    [list VDD {
        {XMBOP 0.5 0.13 1 BQP P1 VDD} {XMBON 0.5 0.13 1 BQN P1 VDD}
        {XMPOAP 1 0.13 1 RAP P1B X1P} {XMPOBP 1 0.13 1 RBP P1B CMC}
        {XMPVAP 1 0.13 1 RAP P2B VCM} {XMPVBP 1 0.13 1 RBP P2B CMREF}
        {XMPOAN 1 0.13 1 RAN P1B X1N} {XMPOBN 1 0.13 1 RBN P1B CMC}
        {XMPVAN 1 0.13 1 RAN P2B VCM} {XMPVBN 1 0.13 1 RBN P2B CMREF}
        {XMCRP 4 1 1 CMREF CMREF VDD} {XMRSIP 4 0.13 1 RSTB RSTI VDD}
        {XMROP 4 0.13 8 X1P RSTB X1N}}]]]

lappend rows [list nmos [list [list VSS {
    {XMBDP 1 0.13 1 BLP P1B VSS} {XMBIP 2 0.13 1 BLP BGP INP} {XMBSP 0.5 0.13 1 BQP P1 BLP}
    {XMBFP 0.5 0.13 1 BQP BGP BLP} {XMBKP 1 0.13 1 BGP VDD BKP} {XMBRP 1 0.13 1 BKP P1B VSS}
    {XMBDN 1 0.13 1 BLN P1B VSS} {XMBIN 2 0.13 1 BLN BGN INN} {XMBSN 0.5 0.13 1 BQN P1 BLN}
    {XMBFN 0.5 0.13 1 BQN BGN BLN} {XMBKN 1 0.13 1 BGN VDD BKN} {XMBRN 1 0.13 1 BKN P1B VSS}
    {XMNOAP 0.5 0.13 1 RAP P1 X1P} {XMNOBP 0.5 0.13 1 RBP P1 CMC}
    {XMNVAP 0.5 0.13 1 RAP P2 VCM} {XMNVBP 0.5 0.13 1 RBP P2 CMREF}
    {XMNOAN 0.5 0.13 1 RAN P1 X1N} {XMNOBN 0.5 0.13 1 RBN P1 CMC}
    {XMNVAN 0.5 0.13 1 RAN P2 VCM} {XMNVBN 0.5 0.13 1 RBN P2 CMREF}
    {XMCRN 2 1 1 CMREF VBN VSS} {XMRSIN 2 0.13 1 RSTB RSTI VSS}
    {XMRON 4 0.13 4 X1P RSTI X1N} {XMRI 4 0.13 2 AIP RSTI AIN}
    {XMRCP 4 0.13 1 AIP RSTI VCMI} {XMRCN 4 0.13 1 AIN RSTI VCMI}}]]]

# OTA1 PMOS: output sources interdigitated, input pair in common centroid in its own well,
# shorted dummies at the ends of each line
set outputs {}
foreach k {0 1 2 3 4} {
    lappend outputs [list XM7_$k 4 1 5 X1P CMC VDD] [list XM8_$k 4 1 5 X1N CMC VDD]
}
lappend rows [list pmos [list \
    [list VDD [concat \
        {{XMPDP 0.5 0.13 1 PDB PD VDD} {XMCC 2 0.13 1 CMC PDB VDD} {XMT 4 1 10 TAIL VBP VDD}
         {DUMMYP0 4 1 1 VDD VDD VDD}} $outputs {{DUMMYP1 4 1 1 VDD VDD VDD}}]] \
    [list TAIL {
        {DUMMYP2 8 1 1 TAIL TAIL TAIL} {XM1_0 8 1 4 D1 AIP TAIL} {XM2_0 8 1 4 D2 AIN TAIL}
        {XM2_1 8 1 4 D2 AIN TAIL} {XM1_1 8 1 4 D1 AIP TAIL} {DUMMYP3 8 1 1 TAIL TAIL TAIL}}]]]

# OTA1 NMOS: loads and output devices in common centroid
lappend rows [list nmos [list [list VSS {
    {XMPDN 0.3 0.13 1 PDB PD VSS} {XMC1 1 0.13 1 D1 PD VSS} {XMC2 1 0.13 1 D2 PD VSS}
    {DUMMYN0 4 2 1 VSS VSS VSS} {XM3_0 4 2 1 D1 MID VSS} {XM4_0 4 2 1 D2 MID VSS}
    {XM4_1 4 2 1 D2 MID VSS} {XM3_1 4 2 1 D1 MID VSS} {DUMMYN1 4 2 1 VSS VSS VSS}
    {DUMMYN2 5 2 1 VSS VSS VSS} {XM5_0 5 2 2 X1P D1 VSS} {XM6_0 5 2 2 X1N D2 VSS}
    {XM6_1 5 2 2 X1N D2 VSS} {XM5_1 5 2 2 X1P D1 VSS} {XM5_2 5 2 2 X1P D1 VSS}
    {XM6_2 5 2 2 X1N D2 VSS} {XM6_3 5 2 2 X1N D2 VSS} {XM5_3 5 2 2 X1P D1 VSS}
    {DUMMYN3 5 2 1 VSS VSS VSS}}]]]

# OTA1 resistors and capacitors, beside the output stage
lappend rows [list res {
    {XR1 0.5 35 22 D1 MID} {XR2 0.5 35 22 D2 MID} {XRZP 1 7.6 1 D1 ZP} {XRZN 1 7.6 1 D2 ZN}}]
lappend rows [list cap {
    {XCCP0 23.09 ZP X1P} {XCCP1 23.09 ZP X1P} {XCCN0 23.09 ZN X1N} {XCCN1 23.09 ZN X1N}
    {XCR1 13 D1 MID} {XCR2 13 D2 MID} {XCSP 11.55 CMC X1P} {XCSN 11.55 CMC X1N}}]
lappend rows [list cap {
    {XCCR 25.82 CMREF VDD} {XCBP 23.09 BHP BLP} {XCBN 23.09 BHN BLN}
    {XCRP 16.33 RBP RAP} {XCRN 16.33 RBN RAN}}]

# NETS OF EACH ROW
proc row_nets {row} {
    lassign $row kind items
    set nets {}
    switch -- $kind {
        cap {
            foreach c $items { lappend nets [lindex $c 2] [lindex $c 3] }
            return [mirror [lsort -unique $nets]]
        }
        res {
            lappend nets VSS
            foreach r $items { lappend nets [lindex $r 4] [lindex $r 5] }
        }
        default {
            foreach group $items {
                lappend nets [lindex $group 0]
                foreach d [lindex $group 1] { lappend nets {*}[lrange $d 4 6] }
            }
        }
    }
    return [arrange [lsort -unique $nets]]
}

# Tracks and trunks keep the two nets of a pair apart with a shared net between them, and
# give the most sensitive pairs the supplies as neighbours.
proc side {net} {
    if {$net eq "D1"} { return 0 }
    if {$net eq "D2"} { return 2 }
    if {[regexp {P[0-9]?$} $net]} { return 0 }
    if {[regexp {N[0-9]?$} $net]} { return 2 }
    return 1
}

proc partner {net} {
    if {$net eq "D1"} { return D2 }
    return [regsub {P([0-9]?)$} $net {N\1}]
}

proc arrange {nets} {
    set first {AIP X1P D1 TP}
    set quiet {VSS VDD}
    set plus {}
    set shared {}
    foreach net [lsort $nets] {
        switch [side $net] {
            0 { lappend plus $net }
            1 { lappend shared $net }
        }
    }
    set plus [concat [lmap n $first { expr {$n in $plus ? $n : [continue]} }] \
        [lmap n $plus { expr {$n in $first ? [continue] : $n} }]]
    set shared [concat [lmap n $quiet { expr {$n in $shared ? $n : [continue]} }] \
        [lmap n $shared { expr {$n in $quiet ? [continue] : $n} }]]
    # CMC senses the common mode of X1P and X1N through equal capacitors, so its track runs
    # between the two and beside neither alone; a coupling to one side turns the differential
    # swing into a common-mode error.
    set sense [expr {"X1P" in $plus && "X1N" in $nets && "CMC" in $shared}]
    set order {}
    set rest {}
    foreach net $plus {
        set other [expr {[partner $net] in $nets ? [partner $net] : ""}]
        set pool [expr {$sense ? [lsearch -all -inline -not -exact $shared CMC] : $shared}]
        set pick [expr {$sense && $net eq "X1P" ? "CMC" : [lindex $pool 0]}]
        if {$pick eq ""} {
            # out of shared nets, so the remaining pairs go P side first and N side last
            lappend order $net
            if {$other ne ""} { lappend rest $other }
            continue
        }
        lappend order $net $pick
        set shared [lsearch -all -inline -not -exact $shared $pick]
        if {$other ne ""} {
            lappend order $other
            set pool [expr {$sense ? [lsearch -all -inline -not -exact $shared CMC] : $shared}]
            if {[llength $pool]} {
                lappend order [lindex $pool 0]
                set shared [lsearch -all -inline -not -exact $shared [lindex $pool 0]]
            }
        }
    }
    set order [concat $order $rest]
    foreach net $nets { if {$net ni $order && $net ni $shared} { lappend order $net } }
    return [concat $order $shared]
}

# Channel tracks sit on a 0.8 um pitch. The supplies take two places and a wider track.
proc supply {net} { return [expr {$net in {VDD VSS}}] }

proc channel {row nets top} {
    global tracks
    set k 0
    foreach net $nets {
        if {[supply $net]} {
            dict set tracks $row $net [expr {$top - 0.8 - $k * 0.8}]
            incr k 2
        } else {
            dict set tracks $row $net [expr {$top - 0.4 - $k * 0.8}]
            incr k
        }
    }
    return $k
}

# Under a capacitor row there are few shared nets, so its tracks are mirrored about them
# and every net of the P side sees the same neighbours as its partner.
proc mirror {nets} {
    set plus {}
    set shared {}
    foreach net [arrange $nets] {
        switch [side $net] {
            0 { lappend plus $net }
            1 { lappend shared $net }
        }
    }
    set minus [lmap n $plus { expr {[partner $n] in $nets ? [partner $n] : [continue]} }]
    if {"CMC" in $shared && "X1P" in $plus && "X1N" in $minus} {
        # CMC alone at the centre, between X1P and X1N; the other shared nets go outside
        set others [lsearch -all -inline -not -exact $shared CMC]
        set order [concat $others [lreverse $plus] CMC $minus]
    } else {
        set order [concat [lreverse $plus] $shared $minus]
    }
    foreach net $nets { if {$net ni $order} { lappend order $net } }
    return $order
}

# TRANSISTORS
proc place_mos {row name type w l nf d gate s yab x0} {
    global pins
    set pitch [expr {$l + 0.38}]
    set well [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set xo [expr {$x0 + $nf / 2.0 * $pitch}]
    set yo [expr {$yab + 0.095 + $w / 2.0}]
    set left [expr {$xo - $nf / 2.0 * $pitch - 0.15 - $well}]
    set bottom [expr {$yo - $w / 2.0 - 0.275 - ($type eq "pmos" ? 0.13 : 0.0)}]
    box [g $left]um [g $bottom]um [g $left]um [g $bottom]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 topc 1 botc 0 viagate 0

    # gate bar out to a via left of the first finger
    set ybar [expr {$yo + $w / 2.0 + 0.125}]
    set xg [expr {$x0 - 0.6}]
    rect m1 [expr {$xg - 0.18}] [expr {$ybar - 0.08}] [expr {$x0 + 0.1}] [expr {$ybar + 0.08}]
    via 1 $xg $ybar
    lappend pins [list $gate $xg $ybar stub $row]

    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $d : $s}]
        set xs [expr {$x0 + $i * $pitch}]
        lappend pins [list $net $xs [expr {$yo - 0.095}] stub $row]
        # the narrowest devices have too little metal1 on their contacts
        if {$w < 0.5} { rect m1 [expr {$xs - 0.15}] [expr {$yab - 0.15}] [expr {$xs + 0.15}] [expr {$yab + 0.2}] }
    }
    return [expr {$x0 + $nf * $pitch}]
}

proc place_mos_row {row type yab groups} {
    global pins
    set x 0.0
    foreach group $groups {
        lassign $group bulk devices
        set xstart $x
        set x [expr {$x + 1.7}]
        set top 0.0
        foreach dev $devices {
            lassign $dev name w l nf d gate s
            set last [place_mos $row $name $type $w $l $nf $d $gate $s $yab $x]
            set x [expr {$last + 1.5}]
            set top [expr {max($top, $w)}]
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
            set x [expr {$xend + 3.0}]
        } else {
            set x [expr {$xend + 1.0}]
        }
    }
}

# RESISTORS
# A long rppd is a chain of straight segments joined on metal2 at alternate ends. Their
# guard rings meet through the substrate.
proc place_chain {row name w l segments a b yb x0} {
    global pins
    set x $x0
    set centres {}
    for {set k 0} {$k < $segments} {incr k} {
        box [g $x]um [g $yb]um [g $x]um [g $yb]um
        magic::gencell sg13g2::rppd ${name}_$k w $w l $l bar 0
        select cell ${name}_$k
        lassign [box values] llx lly urx ury
        set half_x [expr {($urx - $llx) / 2.0}]
        set half_y [expr {($ury - $lly) / 2.0}]
        set xc [expr {($llx + $urx) / 2.0}]
        set yc [expr {($lly + $ury) / 2.0}]
        if {$k == 0} {
            set xr [expr {$xc - 0.55}]
            set yr [expr {$yc - $half_y + 0.18}]
            via 1 $xr $yr
            lappend pins [list VSS $xr $yr stub $row]
        }
        lappend centres $xc
        # rings that overlapped left contacts merged into bars, so each segment keeps its own
        set x [expr {$urx + 0.3}]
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
# Both plates reach tracks that run under the row. The bottom plate drops through a via
# stack inside its own footprint; the top plate runs out on TopMetal1 into the gap on its
# right and drops there.
proc place_cap {row name side top bottom yb x0} {
    global pins
    set half [expr {$side / 2.0 + 0.6}]
    set xc [expr {$x0 + $half}]
    box [g $x0]um [g $yb]um [g $x0]um [g $yb]um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    lappend pins [list $bottom [expr {$x0 + 2.0}] 0 capb $row]
    lappend pins [list $top [expr {$xc + $half + 0.6}] [expr {$xc + $side / 2.0 - 0.2}] capt $row]
    return [expr {$x0 + 2.0 * $half}]
}

# PLACEMENT, TOP TO BOTTOM
set pins {}
set tracks {}
set y 0.0
set index 0
foreach row $rows {
    lassign $row kind items
    set nets [row_nets $row]
    set n [llength $nets]
    switch -- $kind {
        cap {
            set height 0.0
            set smallest 1e9
            foreach c $items {
                set height [expr {max($height, [lindex $c 1] + 1.2)}]
                set smallest [expr {min($smallest, [lindex $c 1] + 1.2)}]
            }
            # spread the tracks as far as the smallest capacitor allows
            set pitch [expr {$n > 1 ? min(2.0, ($smallest - 4.2) / ($n - 1)) : 1.0}]
            if {$pitch < 1.0} { error "row $index: $n tracks do not fit under its capacitors" }
            set yb [expr {$y - $height}]
            set x 0.0
            foreach c $items {
                lassign $c name side top bottom
                set x [expr {[place_cap $index $name $side $top $bottom $yb $x] + 4.0}]
            }
            set k 0
            foreach net $nets { dict set tracks $index $net [expr {$yb + 2.2 + $k * $pitch}]; incr k }
            set y [expr {$yb - 2.0}]
        }
        res {
            set tall 0.0
            foreach r $items { set tall [expr {max($tall, [lindex $r 2] + 2.4)}] }
            set yb [expr {$y - 1.0 - $tall}]
            set x 0.0
            foreach r $items {
                lassign $r name w l segments a b
                set x [expr {[place_chain $index $name $w $l $segments $a $b $yb $x] + 1.5}]
            }
            set top [expr {$yb - 0.6}]
            set k 0
            set k [channel $index $nets $top]
            set y [expr {$top - 0.4 - $k * 0.8}]
        }
        default {
            set tall 0.0
            foreach group $items { foreach d [lindex $group 1] { set tall [expr {max($tall, [lindex $d 1])}] } }
            set yab [expr {$y - 1.5 - $tall}]
            place_mos_row $index $kind $yab $items
            set top [expr {$yab - 2.0}]
            set k 0
            set k [channel $index $nets $top]
            set y [expr {$top - 0.4 - $k * 0.8}]
        }
    }
    incr index
}

# TRUNKS
# A net on more than one row gets a vertical metal4 trunk left of the block.
set rows_of {}
foreach pin $pins {
    lassign $pin net x py kind row
    dict lappend rows_of $net $row
}
set long {}
foreach net [dict keys $rows_of] {
    if {[llength [lsort -unique [dict get $rows_of $net]]] > 1} { lappend long $net }
}
set order [arrange [lmap n $long { expr {[supply $n] ? [continue] : $n} }]]
# The supply trunks are 3 um wide and come first.
set order [concat {VDD VSS} $order]
set trunk {}
set edge -1.0
foreach net $order {
    set width [expr {[supply $net] ? 3.0 : 0.3}]
    set gap [expr {[supply $net] ? 0.8 : 0.5}]
    dict set trunk $net [expr {$edge - $gap - $width / 2.0}]
    set edge [expr {$edge - $gap - $width}]
}

# PIN CONNECTIONS
set span {}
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
    set key "$row $net"
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $key [list $x $x]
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

# TRACKS
set reach {}
dict for {key extent} $span {
    lassign $key row net
    lassign $extent lo hi
    set ty [dict get $tracks $row $net]
    set half [expr {[supply $net] && [lindex $rows $row 0] ne "cap" ? 0.6 : 0.2}]
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        if {[supply $net]} {
            set lo [expr {min($lo, $tx - 1.5)}]
            foreach dx {-1.05 -0.35 0.35 1.05} { via 3 [expr {$tx + $dx}] $ty }
        } else {
            set lo [expr {min($lo, $tx)}]
            via 3 $tx $ty
        }
        dict lappend reach $net $ty
    }
    set hi [expr {max($hi, $lo + 0.6)}]
    rect m3 [expr {$lo - 0.2}] [expr {$ty - $half}] [expr {$hi + 0.2}] [expr {$ty + $half}]
}
dict for {net tx} $trunk {
    set ys [lsort -real [dict get $reach $net]]
    set half [expr {[supply $net] ? 1.5 : 0.15}]
    rect m4 [expr {$tx - $half}] [expr {[lindex $ys 0] - 0.6}] [expr {$tx + $half}] [expr {[lindex $ys end] + 0.6}]
}

# PORTS
# int1's ports in its own order, labelled on the trunk or on the net's only track. P1EB and
# P2EB drive nothing inside int1 and get a labelled stub of their own.
set ports {VDD VSS PD VBN VBP VCMI VCM VREFP VREFN INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB
    SEL0 SEL1 SEL2 RSTI X1P X1N}
set spare [expr {$edge - 2.0}]
set order 1
foreach net [concat $ports {BP0 CMC}] {
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        set ty [lindex [lsort -real [dict get $reach $net]] 0]
        set layer m4
    } elseif {[dict exists $rows_of $net]} {
        set row [lindex [dict get $rows_of $net] 0]
        set ty [dict get $tracks $row $net]
        set tx [lindex [dict get $span "$row $net"] 0]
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
