# ----------------------------------------------------------------------------
# refcore.tcl         Reference core layout, placed and wired
# ----------------------------------------------------------------------------

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

drc off
random seed 1
snap internal
units microns
load refcore -silent
box values 0 0 0 0

# ---- rules ---------------------------------------------------------------------
# Wires are 0.2 um on every routing layer, so a via is exactly one wire wide.

set wire   0.2
set pitch  0.45
set margin 0.4
set gap    0.7

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- devices ---------------------------------------------------------------------
# Each row lists devices left to right as {name type w l drain gate source}.
# Parallel units (M2, M4, MB) and dummies are drawn where the schematic has one
# device, because LVS merges parallel devices and drops shorted dummies. M1, M3
# and the sink units keep their full width, because the reference's drift
# depends on their narrow-width behaviour. 2 um units of M1 and M3 alone took
# tempco from 20 to 81 ppm/C.

proc dn {w l} { return [list dummy n $w $l VSS VSS VSS] }
proc dp {w l} { return [list dummy p $w $l VDDH VDDH VDDH] }

# An NMOS tap ring and a PMOS well that meet in a row need 0.62 um (NW.f1)
proc gap {w} { return [list gap - $w] }

set rows {}

# NMOS, bottom to top
lappend rows [list \
    {MKK7 n 0.5 50 kk6 kn kk7} {MKK8 n 0.5 50 kk7 kn km} \
    {MSR n 0.5 0.6 st pd_h VSS} {MNK n 2 0.6 kn st VSS} {MKE n 1 0.6 km en_h VSS} \
    {MTR n 0.5 0.6 tm kn VSS} {MTRP n 0.5 0.6 tm pd_h VSS} {MNO n 0.5 0.6 so tm VSS} \
    {MNHC n 0.5 0.6 hr pd_h VSS} {MNHC0 n 0.5 0.6 hm pd_h VSS} \
    {MNN1 n 0.5 0.6 core_ok so VSS} {MNN2 n 0.5 0.6 core_ok hs VSS}]
lappend rows [list {MKK5 n 0.5 50 kk4 kn kk5} {MKK6 n 0.5 50 kk5 kn kk6} {MHS n 0.75 20 hs hm VSS}]
lappend rows [list {MKK3 n 0.5 50 kk2 kn kk3} {MKK4 n 0.5 50 kk3 kn kk4} {MH0 n 0.5 20 hm hm VSS} \
    {MSE n 2 0.6 st enb VSS} {MNEB n 0.5 0.6 enb en_h VSS}]
lappend rows [list {MH1 n 0.5 20 hr hr hm} {MKK2 n 0.5 50 kk1 kn kk2} {MKK1 n 0.5 50 pg kn kk1}]
lappend rows [list \
    {MT n 1 4.67 vref vref q3} \
    {MNC1 n 0.5 0.6 nb pd_h VSS} {MNC2 n 0.5 0.6 c pd_h VSS} {MNC3 n 0.5 0.6 x pd_h VSS} \
    {MNCV1 n 0.5 0.6 vref pd_h VSS} {MNCV2 n 0.5 0.6 vg pd_h VSS} {MNCV3 n 0.5 0.6 g1 pd_h VSS} \
    {MNCV4 n 0.5 0.6 g2 pd_h VSS} {MNCV5 n 0.5 0.6 q1 pd_h VSS} {MNCV6 n 0.5 0.6 q2 pd_h VSS} \
    {MNCV7 n 0.5 0.6 q3 pd_h VSS} {MNCV8 n 0.5 0.6 vb pd_h VSS} {MNN3 n 0.5 0.6 core_ok fd VSS} \
    {MNFC n 0.5 0.6 fd pd_h VSS} {MNN4 n 0.5 0.6 core_ok ro VSS} {MNRC n 0.5 0.6 ro pd_h VSS} \
    {MFK n 0.5 0.6 f kn VSS} \
    {MRK n 0.5 0.6 r kn VSS} [gap 0.7] {MPFU p 1 20 fo pg VDDH} \
    {MPFC p 0.5 0.5 fo en_h VDDH} {MPFI p 3 0.5 fd fo VDDH} {MPRU p 0.5 20 ro pg VDDH}]

# Stack sinks, each two strings of two units, upper and lower units in two
# rows mirrored about the middle so that every sink shares one centroid
lappend rows [list [dn 1 2] \
    {MS1B2 n 1 9.4 ms1b nb VSS} {MS2B2 n 1 9.4 ms2b nb VSS} {MS3B2 n 2 9.4 ms3b nb VSS} \
    {MS3A2 n 2 9.4 ms3a nb VSS} {MS2A2 n 1 9.4 ms2a nb VSS} {MS1A2 n 1 9.4 ms1a nb VSS} [dn 1 2] \
    {MFS n 0.5 40 f hm VSS} {MNFI n 0.5 10 fd hm VSS}]
lappend rows [list [dn 1 2] \
    {MS1A1 n 1 9.4 q1 nb ms1a} {MS2A1 n 1 9.4 q2 nb ms2a} {MS3A1 n 2 9.4 q3 nb ms3a} \
    {MS3B1 n 2 9.4 q3 nb ms3b} {MS2B1 n 1 9.4 q2 nb ms2b} {MS1B1 n 1 9.4 q1 nb ms1b} [dn 1 2] \
    {MRS n 2 20 r hm VSS} {MRD n 1 20 ro hm r} {MVB n 0.5 10 vb vb VSS}]

lappend rows [list [dn 1 2] {MA1 n 1 30 g1 g1 VSS} {MA2 n 1 30 g2 g2 q1} [dn 1 2] \
    {MTG n 0.5 36 vg vg q2} {MFD n 2 5 fo hm f}]

# Loop pairs M2 and M4 in four units each, MR with dummy ends
set loop [list [dn 4.75 2]]
foreach unit {2 4 4 2 2 4 4 2} {
    lappend loop [list M$unit n 4.75 5 pg [expr {$unit == 2 ? "nb" : "c"}] x]
}
lappend loop [dn 4.75 2] [dn 0.5 2] {MR n 0.5 60 x vg VSS} [dn 0.5 2]
lappend rows $loop

# M1 and M3, then each MB in four units in common centroid
set pairs [list [dn 4 2] {M1 n 4 25 nb nb VSS} {M3 n 4 25 c c VSS} [dn 4 2] [dn 3.5 2]]
foreach unit {1 2 3 3 2 1 1 2 3 3 2 1} {
    lappend pairs [list MB$unit n 3.5 2.8 vb g[expr {$unit == 1 ? 1 : 2}] q$unit]
}
lappend pairs [dn 3.5 2]
lappend rows $pairs

# PMOS on pg, one array in three rows with dummy ends
lappend rows [list [dp 2 2] {MPA1 p 2 30 g1 pg VDDH} {MPG p 2 30 vg pg VDDH} \
    {MPA2 p 2 30 g2 pg VDDH} [dp 2 2] {MPHL p 0.5 20 hs pg VDDH} [dp 0.5 2]]
lappend rows [list [dp 4 2] {MPS p 4 20 st pg VDDH} {MPTV p 4 20 vref pg VDDH} \
    {MPB p 3 20 ibias pg VDDH} {MPT p 1 20 tm pg VDDH} {MPH p 1 20 hr pg VDDH} [dp 1 2] \
    {MPVB p 3 10 vb pg VDDH}]
lappend rows [list [dp 4 2] {MP2A p 4 20 pg pg VDDH} {MP1 p 4 20 nb pg VDDH} \
    {MP3 p 4 20 c pg VDDH} {MP2B p 4 20 pg pg VDDH} [dp 4 2] {MCNB p 0.8 1.5 VDDH nb VDDH} \
    {MPK p 0.5 4 kn st VDDH} {MPO p 1.5 0.5 so tm VDDH} \
    {MPHC p 0.5 0.5 hs en_h VDDH} {MPN1 p 0.5 2 nn so VDDH} {MPN2 p 0.5 2 core_ok hs nn} \
    {MPEB p 0.5 0.5 enb en_h VDDH} {MPCT p 1 0.5 pcs tm VDDH} {MPCH p 0.5 0.5 pcs enb VDDH} \
    {MPCE p 1 0.5 pg en_h pcs}]

# ---- placement -------------------------------------------------------------------

proc place {name type w l x y} {
    global serial
    if {$type eq "n"} {set gen sg13g2::sg13_hv_nmos} else {set gen sg13g2::sg13_hv_pmos}
    set inst ${name}_[incr serial]
    magic::gencell $gen $inst w $w l $l nf 1 m 1 guard 1 viasrc 0 viadrn 0 viagate 0
    select cell $inst
    move to [grid $x] [grid $y]
    return [box values]
}

# Pins are found from the generator's fixed offsets: source and drain contacts
# 0.19 um outside the gate, gate contact 0.22 um above the channel, and the
# guard ring's corner 0.59 um above it. Every ring is wired to its rail, the
# NMOS rings to VSS, because an unwired tap ring does not tie the substrate.
# Nets that move with VDDH, and high-impedance nets of the stack and loop
# whose coupling to them turns a VDDH ramp into an error of vref. st and tm
# sit near VDDH but are held by their capacitors, so on a ramp they stand
# still and count as held nets.
set moving {VDDH pg en_h core_ok nn fo}
set sensitive {x nb c q1 q2 q3 vref g1 g2 vg}

set serial 0
set regions {}
set y 0.0
set right 0.0
foreach row $rows {
    set x 0.0
    set top $y
    set rowpins {}
    foreach dev $row {
        lassign $dev name type w l drain gate source
        if {$name eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        lassign [place $name $type $w $l $x $y] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        lappend rowpins [list $drain [expr {$cx - $l / 2.0 - 0.19}] $cy sd]
        lappend rowpins [list $source [expr {$cx + $l / 2.0 + 0.19}] $cy sd]
        lappend rowpins [list $gate $cx [expr {$cy + $w / 2.0 + 0.22}] gate]
        if {$l < 2} {
            set yb [expr {$cy - $w / 2.0 - 0.22}]
            rect m1 [expr {$cx - 0.13}] [expr {$yb - 0.08}] [expr {$cx + 0.13}] [expr {$yb + 0.15}]
        }
        set rail [expr {$type eq "p" ? "VDDH" : "VSS"}]
        lappend rowpins [list $rail [expr {$cx - $l / 2.0 - 0.7}] \
            [expr {$cy + $w / 2.0 + 0.59}] ring]
        set x $x2
        if {$y2 > $top} {set top $y2}
    }
    if {$x > $right} {set right $x}

    # Tracks cover the row and a channel above it, one per net. Where pg has a
    # track it runs between two VDDH tracks over its whole span (the second,
    # VDDHs, is VDDH too), then come the other nets that follow VDDH, VSS as a
    # shield, the nets held from VSS, and last the stack's gate nodes. So pg's
    # tracks load it little against VSS (its lag on a ramp is C S / gm), and a
    # ramp couples into none of g1, g2 and vg, where 2 fF moved vref by 0.3 %
    # at 0.1 V/us.
    set nets [lsort -unique [lmap p $rowpins {lindex $p 0}]]
    set order {}
    if {"pg" in $nets} {
        set order {VDDH pg VDDHs}
    }
    foreach net $moving {if {$net in $nets && $net ni $order} {lappend order $net}}
    if {"VSS" in $nets} {lappend order VSS}
    foreach net $nets {if {$net ni $order && $net ni $sensitive} {lappend order $net}}
    foreach net $sensitive {if {$net in $nets} {lappend order $net}}
    set nets $order
    set needed [expr {$y + $margin + [llength $nets] * $pitch}]
    if {$needed > $top} {set top $needed}
    lappend regions [list $y $nets $rowpins]
    set y [expr {$top + $gap}]
}
set height $y

# ---- spines ----------------------------------------------------------------------
# A net on more than one row, a port or a probed net gets a Metal4 spine near
# the middle of its pins, and rows reach it on Metal3 tracks. Capacitor nets
# have theirs under the capacitors, which sit over the right end of the rows.
# Spines keep 0.9 um apart to limit coupling between high-impedance nodes.

set ports {VDDH VSS en_h pd_h vref ibias core_ok pg}
set probes {st tm kn}
set count [dict create]
foreach region $regions {
    foreach net [lindex $region 1] {if {$net ne "VDDHs"} {dict incr count $net}}
}
set spined {}
dict for {net n} $count {
    if {$n > 1 || $net in $ports || $net in $probes} {lappend spined $net}
}
set caps {{CS st VSS 16} {CT tm VSS 14} {CPG pg VDDH 10} {CF f VDDH 7} {CR r VDDH 8} {CRO ro VDDH 3}}
set capnets {st VSS tm f r ro VDDH pg}
set spacing 0.9
set spinex [dict create]
set sx [expr {$right - 12.0}]
foreach net $capnets {
    dict set spinex $net $sx
    set sx [expr {$sx + $spacing}]
}
set width [expr {$right + 0.5}]

# core_ok swings rail to rail as the core settles. Beside pg's spine and under
# the plate of CPG it coupled 4.6 fF to pg and put a 13 % step on the core
# current at its edge, so it keeps three spacings from every other spine and
# stays clear of the capacitor column.
set logic {core_ok}
set column [expr {$right - 12.0 + ([llength $capnets] - 1) * $spacing / 2.0}]
set columnlo [expr {$column - 9.0}]
set columnhi [expr {$column + 9.0}]

proc free {x net} {
    global spinex spacing logic columnlo columnhi moving sensitive
    if {$net in $logic && $x > $columnlo && $x < $columnhi} {return 0}
    dict for {other used} $spinex {
        set keep [expr {($net in $logic || $other in $logic) ? 3 * $spacing : $spacing}]
        if {($net in $moving && $other in $sensitive) || ($net in $sensitive && $other in $moving)} {
            set keep [expr {4 * $spacing}]
        }
        if {($net eq "pg" && $other ni $moving) || ($other eq "pg" && $net ni $moving)} {
            set keep [expr {max($keep, 3 * $spacing)}]
        }
        if {abs($x - $used) < $keep} {return 0}
    }
    return 1
}

foreach net [lsort $spined] {
    if {$net in $capnets} continue
    set xs {}
    foreach region $regions {
        foreach pin [lindex $region 2] {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
        }
    }
    set xs [lsort -real $xs]
    set middle [grid [lindex $xs [expr {[llength $xs] / 2}]]]
    for {set step 0} {$step < 4000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        if {[free $x $net]} break
    }
    dict set spinex $net [grid $x]
}
set spans [dict create]
dict for {net x} $spinex {
    if {$x + 0.5 > $width} {set width [expr {$x + 0.5}]}
}

proc reach {net y} {
    global spans
    if {![dict exists $spans $net]} {
        dict set spans $net [list $y $y]
    }
    lassign [dict get $spans $net] lo hi
    dict set spans $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

# ---- row wiring ------------------------------------------------------------------
# Each pin rises or falls on Metal2 at its own x to the track of its net.

set h [expr {$wire / 2.0}]
foreach region $regions {
    lassign $region ybase nets rowpins
    set track [dict create]
    set i 0
    foreach net $nets {
        dict set track $net [expr {$ybase + $margin + $i * $pitch}]
        incr i
    }
    foreach net $nets {
        set ty [dict get $track $net]
        set spnet [expr {$net eq "VDDHs" ? "VDDH" : $net}]
        set xs [lmap p $rowpins {if {[lindex $p 0] ne $net} continue; lindex $p 1}]
        if {$spnet eq "VDDH" && "pg" in $nets} {
            set pgx [lmap p $rowpins {if {[lindex $p 0] ne "pg"} continue; lindex $p 1}]
            lappend pgx [dict get $spinex pg]
            set xs [concat $xs $pgx]
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spinex $spnet]} {
            set x [dict get $spinex $spnet]
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            square via3 $x $ty $h
            reach $spnet $ty
        }
        if {$hi - $lo < 0.4} {
            set lo [expr {$lo - 0.2}]
            set hi [expr {$hi + 0.2}]
        }
        rect m3 [expr {$lo - 2 * $h}] [expr {$ty - $h}] [expr {$hi + 2 * $h}] [expr {$ty + $h}]
    }
    foreach pin $rowpins {
        lassign $pin net px py kind
        set ty [dict get $track $net]
        switch $kind {
            ring {square m1 $px $py 0.15}
            gate {
                rect m1 [expr {$px - 0.13}] [expr {$py - 0.2}] [expr {$px + 0.13}] [expr {$py + 0.1}]
                set py [expr {$py - 0.05}]
            }
        }
        square via1 $px $py $h
        square via2 $px $ty $h
        set lo [expr {min($py, $ty) - 2 * $h}]
        set hi [expr {max($py, $ty) + 2 * $h}]
        set short [expr {max(0.0, 0.8 - ($hi - $lo)) / 2.0}]
        rect m2 [expr {$px - $h}] [expr {$lo - $short}] [expr {$px + $h}] [expr {$hi + $short}]
    }
}

# ---- capacitors ------------------------------------------------------------------
# MIM capacitors sit over the spines. The bottom plate drops to its spine with
# one via, the top plate leaves on TopMetal1 to a Metal5 pad beyond the plate.

set cy 2.0
foreach cap $caps {
    lassign $cap name plus minus size
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set side [expr {$x2 - $x1}]
    # Each plate is centred between the spines of its two nets, so that the
    # bottom plate's via and the top plate's strap both land on the plate.
    set middle [expr {([dict get $spinex $plus] + [dict get $spinex $minus]) / 2.0}]
    move to [grid [expr {$middle - $side / 2.0}]] [grid $cy]
    lassign [box values] x1 y1 x2 y2

    set bx [dict get $spinex $minus]
    set by [expr {($y1 + $y2) / 2.0}]
    square via4 $bx $by $h
    reach $minus $by

    set tx [dict get $spinex $plus]
    set ty [expr {$y2 + 1.6}]
    rect m6 [expr {$tx - 0.82}] [expr {$y2 - 3.0}] [expr {$tx + 0.82}] [expr {$ty + 0.82}]
    square m5 $tx $ty 0.5
    square via5 $tx $ty 0.31
    square via4 $tx $ty $h
    reach $plus $ty
    set cy [expr {$ty + 2.7}]
}
if {$cy > $height} {set height $cy}

dict for {net span} $spans {
    lassign $span lo hi
    set x [dict get $spinex $net]
    set short [expr {max(0.0, 0.8 - ($hi - $lo)) / 2.0 + 2 * $h}]
    rect m4 [expr {$x - $h}] [expr {$lo - $short}] [expr {$x + $h}] [expr {$hi + $short}]
}

# ---- guard ring ------------------------------------------------------------------

set gx1 -2.0
set gy1 -2.0
set gx2 [expr {$width + 1.5}]
set gy2 [expr {$height + 1.5}]
foreach {layer d} {psd 0.3 psc 0.1 m1 0.15} {
    rect $layer [expr {$gx1 - $d}] [expr {$gy1 - $d}] [expr {$gx2 + $d}] [expr {$gy1 + $d}]
    rect $layer [expr {$gx1 - $d}] [expr {$gy2 - $d}] [expr {$gx2 + $d}] [expr {$gy2 + $d}]
    rect $layer [expr {$gx1 - $d}] [expr {$gy1 - $d}] [expr {$gx1 + $d}] [expr {$gy2 + $d}]
    rect $layer [expr {$gx2 - $d}] [expr {$gy1 - $d}] [expr {$gx2 + $d}] [expr {$gy2 + $d}]
}
set vx [dict get $spinex VSS]
lassign [dict get $spans VSS] lo hi
rect m4 [expr {$vx - $h}] [expr {$gy1 - 2 * $h}] [expr {$vx + $h}] $lo
foreach layer {m2 m3} {square $layer $vx $gy1 0.2}
foreach layer {via1 via2 via3} {square $layer $vx $gy1 $h}

# ---- labels ----------------------------------------------------------------------

foreach net [concat $ports $probes] {
    set x [dict get $spinex $net]
    lassign [dict get $spans $net] lo hi
    box values [grid [expr {$x - $h}]] [grid $lo] [grid [expr {$x + $h}]] [grid [expr {$lo + $wire}]]
    label $net c m4
    if {$net in $ports} {port make}
}

# ---- output ----------------------------------------------------------------------

select top cell
file mkdir $out
gds write $out/refcore.gds
puts "refcore: [format %.1f [expr {($gx2 - $gx1 + 0.5) * ($gy2 - $gy1 + 0.5)}]] um2"
quit -noprompt
