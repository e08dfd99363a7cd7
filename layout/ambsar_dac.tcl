# ambsar_dac layout: draws the DAC in one cell from the kit's device generators, for Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ambsar_dac.tcl
# run from the output folder (make layout runs it in build/layout); it writes ambsar_dac.mag, the device
# subcells and ambsar_dac.gds there.
#
# Floor plan, bottom to top: the stage-2 mirrors of bits 3-0 with the cascodes, steering switches, follower and bias
# devices right of them, near the trunks; bits 5 and 4; bit 6; bit 7 in two rows; the stage-1 array (9 x 15 unit
# sites, the outer ring dummies) with the stage-1 cascodes beside its bottom row; a row of MIM units. Between two
# rows runs a channel of horizontal metal3 tracks: the row below brings its gates up to the lower tracks, the row
# above brings its sources and drains down to the upper tracks, each on a metal2 stub, so that no two stubs cross.
# Every track runs right to a vertical metal2 trunk of its net beside the rows, where the nets are labelled. A
# unit's inner node (between its two series halves) is joined by a metal3 jumper inside the row. A tap strip runs
# along each side of every row.

proc u {v} { return [format "%.3fum" [expr {$v / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# all places below are in internal units of 0.005 um
proc i {um} { return [expr {int(round($um * 200.0))}] }

# ---------------------------------------------------------------- device geometry, read from the generated cell
array set geomcache {}
proc readgeom {def} {
    global geomcache
    if {[info exists geomcache($def)]} { return $geomcache($def) }
    writeall force $def
    set f [open $def.mag]
    set k 2
    set layer ""
    set sd {}
    set gx1 1e9; set gx2 -1e9; set gy1 1e9; set gy2 -1e9
    set bx1 1e9; set by1 1e9
    set mim {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set k 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set x1 [expr {$x1*$k}]; set y1 [expr {$y1*$k}]; set x2 [expr {$x2*$k}]; set y2 [expr {$y2*$k}]
            if {$layer ne "checkpaint"} { set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}] }
            if {$layer eq "viali"} {
                if {$y2 - $y1 > $x2 - $x1} {
                    lappend sd [list [expr {($x1+$x2)/2}] $y1 $y2]
                } else {
                    set gx1 [expr {min($gx1,$x1)}]; set gx2 [expr {max($gx2,$x2)}]
                    set gy1 [expr {min($gy1,$y1)}]; set gy2 [expr {max($gy2,$y2)}]
                }
            }
            if {$layer eq "mimcapcontact"} { set mim [list $x1 $y1 $x2 $y2] }
        }
    }
    close $f
    set geomcache($def) [list $bx1 $by1 [lsort -integer -index 0 $sd] [list $gx1 $gy1 $gx2 $gy2] $mim]
    return $geomcache($def)
}

# places a device with its lower-left corner at (x, y); returns its bbox, stripes, gate contacts, MIM contact
proc place {name type x y pars} {
    box [u $x] [u $y] [u $x] [u $y]
    eval magic::gencell sky130::sky130_fd_pr__$type $name $pars
    select cell $name
    set bb [box values]
    lassign [readgeom [instance list celldef $name]] bx1 by1 sd gate mim
    set dx [expr {[lindex $bb 0] - $bx1}]
    set dy [expr {[lindex $bb 1] - $by1}]
    set s {}
    foreach st $sd { lappend s [list [expr {[lindex $st 0]+$dx}] [expr {[lindex $st 1]+$dy}] [expr {[lindex $st 2]+$dy}]] }
    lassign $gate gx1 gy1 gx2 gy2
    set g [list [expr {$gx1+$dx}] [expr {$gy1+$dy}] [expr {$gx2+$dx}] [expr {$gy2+$dy}]]
    set m {}
    if {[llength $mim]} { lassign $mim a b c d; set m [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]] }
    select clear
    return [list $bb $s $g $m]
}

# ---------------------------------------------------------------- rows of devices
# a device: {name type {generator keys} gate-net {one net a source/drain stripe, left to right}}
# a net starting with "~" is a unit's inner node, joined inside the row
set rows {}
proc nmos {name w l nf g s {t nfet_01v8}} {
    return [list $name $t [list w [expr {double($w)/$nf}] l $l nf $nf guard 0 topc 1 botc 0] $g $s]
}
proc pmos {name w l nf g s {t pfet_01v8}} {
    return [list $name $t [list w [expr {double($w)/$nf}] l $l nf $nf guard 0 topc 1 botc 0] $g $s]
}
# alternating stripes of an nf-finger device, from its source side
proc fingers {nf s d} {
    set r [list $s]
    for {set k 1} {$k <= $nf} {incr k} { lappend r [expr {$k % 2 ? $d : $s}] }
    return $r
}

# row 0: stage-2 cascodes and steering pairs bit by bit, then the dump device, follower and bias devices
set r {}
set casw {1 2 4 8 8 16 16 32}
set ocw {1 2 4 8 16 32 64 128}
set swv {0.42 0.42 0.42 0.42 0.84 0.84 1.68 3.36}
for {set b 0} {$b < 8} {incr b} {
    set wd [lindex $casw $b]; set wo [lindex $ocw $b]
    set nfd [expr {$wd > 16 ? $wd/16 : 1}]; set nfo [expr {$wo > 16 ? $wo/16 : 1}]
    lappend r [nmos xdc$b $wd 1 $nfd vcasn [fingers $nfd d$b n$b]]
    lappend r [nmos xoc$b $wo 1 $nfo vcasn [fingers $nfo o$b c$b]]
    lappend r [nmos xsx$b [lindex $swv $b] 0.15 1 b$b [list c$b x] nfet_01v8_lvt]
    lappend r [nmos xsd$b [lindex $swv $b] 0.15 1 b${b}n [list c$b dump] nfet_01v8_lvt]
}
lappend r [nmos xdf 20 0.5 2 vdda {dump vdda dump}]
lappend r [nmos xf 40 0.5 4 fg {g1 vdda g1 vdda g1} nfet_01v8_lvt]
lappend r [nmos xfs1 40 2 4 vsn {vss g1 vss g1 vss}]
lappend r [nmos xfs2 40 2 4 vsn {vss g1 vss g1 vss}]
lappend r [nmos xsn 1 2 1 vsn {vss vsn}]
lappend r [nmos xpbd 0.5 4 1 vbn {vss vcp}]
set misc $r

# stage-2 mirrors: a unit is two series halves side by side (drain half, then source half); the diode unit sits
# in the middle of its bit's units, the output units symmetric about it, a dummy half at each end. For k2 = 1
# the output unit's halves sit on either side of the diode unit.
proc half {name w nf g out inner} {
    global unitnf
    if {$nf == 1} { set a [list $out ~$inner] } else { set a [fingers $nf ~$inner $out] }
    return [nmos $name $w 20 $nf $g $a]
}
proc halfb {name w nf g inner} {
    if {$nf == 1} { set a [list ~$inner vss] } else { set a [fingers $nf vss ~$inner] }
    return [nmos $name $w 20 $nf $g $a]
}
proc dummy {name w nf} {
    set a {}
    for {set k 0} {$k <= $nf} {incr k} { lappend a vss }
    return [nmos $name $w 20 $nf vss $a]
}
proc mirror {b w nf k2} {
    set r [list [dummy xd${b}_dl $w $nf]]
    set outs {}
    for {set k 1} {$k <= $k2} {incr k} { lappend outs $k }
    if {$k2 == 1} {
        lappend r [half xo${b}_a $w $nf n$b o$b mo$b]
        lappend r [half xd${b}_a $w $nf n$b d$b md$b] [halfb xd${b}_b $w $nf n$b md$b]
        lappend r [halfb xo${b}_b $w $nf n$b mo$b]
    } else {
        set h [expr {$k2/2}]
        foreach k [lrange $outs 0 [expr {$h-1}]] {
            lappend r [half xo${b}_${k}_a $w $nf n$b o$b mo${b}_$k] [halfb xo${b}_${k}_b $w $nf n$b mo${b}_$k]
        }
        lappend r [half xd${b}_a $w $nf n$b d$b md$b] [halfb xd${b}_b $w $nf n$b md$b]
        foreach k [lrange $outs $h end] {
            lappend r [half xo${b}_${k}_a $w $nf n$b o$b mo${b}_$k] [halfb xo${b}_${k}_b $w $nf n$b mo${b}_$k]
        }
    }
    lappend r [dummy xd${b}_dr $w $nf]
    return $r
}
# bit 7's five units take two rows, point-symmetric about the centre between them: the diode unit's halves
# sit at mirrored places in the two rows, output units 1 and 3, 2 and 4 face each other
proc mirror2d {b w nf} {
    set up [list [dummy xd${b}_dul $w $nf]]
    lappend up [half xo${b}_1_a $w $nf n$b o$b mo${b}_1] [halfb xo${b}_1_b $w $nf n$b mo${b}_1]
    lappend up [half xo${b}_2_a $w $nf n$b o$b mo${b}_2] [halfb xo${b}_2_b $w $nf n$b mo${b}_2]
    lappend up [nmos xd${b}_a $w 20 $nf n$b [fingers $nf md$b d$b]]
    lappend up [dummy xd${b}_dur $w $nf]
    set lo [list [dummy xd${b}_dll $w $nf]]
    lappend lo [nmos xd${b}_b $w 20 $nf n$b [string map [list md$b ^md$b] [fingers $nf vss md$b]]]
    lappend lo [half xo${b}_4_a $w $nf n$b o$b mo${b}_4] [halfb xo${b}_4_b $w $nf n$b mo${b}_4]
    lappend lo [half xo${b}_3_a $w $nf n$b o$b mo${b}_3] [halfb xo${b}_3_b $w $nf n$b mo${b}_3]
    lappend lo [dummy xd${b}_dlr $w $nf]
    return [list $lo $up]
}
# the cascodes and switches sit right of bit 0, whose 200 nA cascode is the slowest to recharge its source node
lappend rows [list nmos 200 [concat [mirror 3 16 1 1] [mirror 2 8 1 1] [mirror 1 4 1 1] [mirror 0 4 1 1] $misc]]
lappend rows [list nmos 200 [concat [mirror 5 32 2 2] [mirror 4 16 1 2]]]
lappend rows [list nmos 200 [mirror 6 32 2 4]]
lassign [mirror2d 7 64 4] lo up
lappend rows [list nmos 200 $lo]
lappend rows [list nmos 200 $up]

# stage-1 cascodes and bias row (in the array's n-well)
set r {}
# one reference cascode a reference unit
for {set k 1} {$k <= 4} {incr k} { lappend r [pmos xrc_$k 2 1 1 vcp [list r$k itr] pfet_01v8_lvt] }
# one cascode a stage-1 unit, each the reference cascodes' size (the lvt threshold moves with width)
set k1 {1 2 4 8 8 16 16 32}
for {set b 0} {$b < 8} {incr b} {
    set k [lindex $k1 $b]
    for {set j 1} {$j <= $k} {incr j} {
        set name [expr {$k == 1 ? "xpc$b" : "xpc${b}_$j"}]
        lappend r [pmos $name 2 1 1 vcp [list s$b n$b] pfet_01v8_lvt]
    }
}
lappend r [pmos xpb 16 1 1 vcp {vdda vcp}]
lappend r [pmos xsm 2 1 1 vcp {vdda vsn}]
set pcas $r

# stage-1 array: 7 x 13 active sites, common centroid, in a ring of dummy sites. Bit 0 takes the centre site;
# the other sites pair up point-symmetric about it: the four reference units take the two pairs nearest the
# centre, and the other bits take their pairs in turn, each the bit furthest behind its share, from the centre
# outwards.
set nr 7; set nc 13
set pairs {}
for {set rr 0} {$rr < $nr} {incr rr} {
    for {set cc 0} {$cc < $nc} {incr cc} {
        set r2 [expr {$nr-1-$rr}]; set c2 [expr {$nc-1-$cc}]
        if {$rr*$nc+$cc < $r2*$nc+$c2} {
            set d [expr {pow($rr-($nr-1)/2.0,2) + pow(($cc-($nc-1)/2.0)*2.2,2)}]
            lappend pairs [list $d $rr $cc $r2 $c2]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
array set site {}
set site([expr {($nr-1)/2}],[expr {($nc-1)/2}]) s0
# reference units r1-r4 from the bottom up
set ref {}
foreach p [lrange $pairs 0 1] { lassign $p d r1 c1 r2 c2; lappend ref [list $r1 $c1] [list $r2 $c2] }
set k 0
foreach rc [lsort -integer -index 0 $ref] { set site([lindex $rc 0],[lindex $rc 1]) r[incr k] }
array set left {1 1 2 2 3 4 4 4 5 8 6 8 7 16}
array set total {1 1 2 2 3 4 4 4 5 8 6 8 7 16}
foreach p [lrange $pairs 2 end] {
    lassign $p d r1 c1 r2 c2
    set best 0; set bf -1
    foreach b {1 2 3 4 5 6 7} {
        if {$left($b) > 0} {
            set f [expr {double($left($b))/$total($b)}]
            if {$f > $bf} { set bf $f; set best $b }
        }
    }
    incr left($best) -1
    set site($r1,$c1) s$best; set site($r2,$c2) s$best
}
puts "stage-1 array, top row first (r: reference unit, 0-7: bit):"
for {set rr [expr {$nr-1}]} {$rr >= 0} {incr rr -1} {
    set line "  "
    for {set cc 0} {$cc < $nc} {incr cc} { append line " " [string map {s "" r1 r r2 r r3 r r4 r} $site($rr,$cc)] }
    puts $line
}
array set nunit {1 0 2 0 3 0 4 0 5 0 6 0 7 0}
for {set rr -1} {$rr <= $nr} {incr rr} {
    set r {}
    for {set cc -1} {$cc <= $nc} {incr cc} {
        set n "u[expr {$rr+1}]_[expr {$cc+1}]"
        if {$rr < 0 || $rr >= $nr || $cc < 0 || $cc >= $nc} {
            lappend r [pmos ${n}_a 4 15 1 vdda {vdda vdda}] [pmos ${n}_b 4 15 1 vdda {vdda vdda}]
        } else {
            set d $site($rr,$cc)
            lappend r [pmos ${n}_a 4 15 1 g1 [list vdda ~m$n]] [pmos ${n}_b 4 15 1 g1 [list ~m$n $d]]
            # the schematic's unit for this site: reference units r1-r4, then each bit's units in site order
            if {[string index $d 0] eq "r"} {
                set unit xr0_[string range $d 1 end]
            } else {
                set b [string range $d 1 end]
                set unit [expr {$b == 0 ? "xp0" : "xp${b}_[incr nunit($b)]"}]
            }
            set sch(${n}_a) $unit.xa; set sch(${n}_b) $unit.xb
        }
    }
    if {$rr == -1} {
        # the stage-1 cascodes and bias devices beside the array's bottom row of dummies
        set r [concat $r $pcas]
    }
    lappend rows [list pmos 0 $r]
}

# ---------------------------------------------------------------- placement, channels and tracks
# order of a zone's tracks from the bottom: quiet nets, vdda, nets that switch, vss, x
proc order_tracks {nets} {
    set loud {}; set quiet {}
    foreach n $nets {
        if {$n in {vdda vss x}} { continue }
        if {[regexp {^(c[0-7]|dump|b[0-7]n?)$} $n]} { lappend loud $n } else { lappend quiet $n }
    }
    set order $quiet
    # dump below vdda, away from the steering sources c0-c7: at code 255 dump carries no current and creeps,
    # and beside c0 and c1 its coupling took the last code steps to 58.6 ns at fast
    if {"dump" in $loud} { lappend order dump; set loud [lsearch -all -inline -not -exact $loud dump] }
    if {"vdda" in $nets} { lappend order vdda }
    set order [concat $order $loud]
    if {"vss" in $nets} { lappend order vss }
    if {"x" in $nets} { lappend order x }
    return $order
}
load ambsar_dac
set TP [i 0.8]                ;# track pitch; tracks are 0.4 um of metal3
set nrows [llength $rows]
for {set ch 0} {$ch <= $nrows} {incr ch} {
    set lower($ch) {}
    set upper($ch) {}
    if {$ch > 0} {
        foreach d [lindex $rows [expr {$ch-1}] 2] {
            set g [lindex $d 3]
            if {[lsearch $lower($ch) $g] < 0} { lappend lower($ch) $g }
            foreach n [lindex $d 4] {
                if {[string index $n 0] eq "^" && [lsearch $lower($ch) [string range $n 1 end]] < 0} {
                    lappend lower($ch) [string range $n 1 end]
                }
            }
        }
    }
    if {$ch < $nrows} {
        foreach d [lindex $rows $ch 2] {
            foreach n [lindex $d 4] {
                if {[string index $n 0] ni {~ ^} && [lsearch $upper($ch) $n] < 0} { lappend upper($ch) $n }
            }
        }
    }
}

set placed {}
set ups {}
set sups {}
set downs {}
array set jump {}
set y [i 1]
set xmax 0
set pwell_top 0
for {set ch 0} {$ch <= $nrows} {incr ch} {
    # channel ch: lower tracks, tap strip, upper tracks
    set yc [expr {$y + [i 1.2]}]
    set k 0
    foreach n [order_tracks $lower($ch)] { set trk($ch,lo,$n) [expr {$yc + $k*$TP}]; incr k }
    set yc [expr {$yc + $k*$TP + [i 0.6]}]
    set k 0
    # nets that jump when a bit is steered (the switches' sources, dump) take the upper tracks, vdda between them
    # and the quiet lines below (the stage-2 gate lines n0-n7 recover slowly from a kick); the summing node x takes
    # the top track, with vss below it, so that no stub crosses x and no switching net runs beside it
    set order [order_tracks $upper($ch)]
    foreach n $order { set trk($ch,hi,$n) [expr {$yc + $k*$TP}]; incr k }
    set y [expr {$yc + $k*$TP + [i 1.0]}]
    if {$ch == $nrows} { break }
    # row ch, its devices bottom-aligned at y
    lassign [lindex $rows $ch] kind gap devlist
    set rowbot($ch) $y
    set x 0
    set top $y
    set prevtype ""
    foreach d $devlist {
        lassign $d name type pars gnet snets
        set name [string map {. _} $name]
        # 1 um more between devices of different kinds (their implants differ)
        if {$prevtype ne "" && $type ne $prevtype} { set x [expr {$x + [i 1]}] }
        set prevtype $type
        lassign [place $name $type $x $y $pars] bb s g m
        lappend placed [list $name [expr {([lindex $bb 0]+[lindex $bb 2])/400.0}] [expr {([lindex $bb 1]+[lindex $bb 3])/400.0}]]
        set x [expr {[lindex $bb 2] + $gap}]
        set top [expr {max($top, [lindex $bb 3])}]
        lassign $g gx1 gy1 gx2 gy2
        # the fingers' gate contacts joined on metal1; a via up to the gate's stub, its pad grown upwards
        rect metal1 [expr {$gx1-12}] [expr {$gy1-6}] [expr {$gx2+12}] [expr {$gy2+6}]
        set gxc [expr {($gx1+$gx2)/2}]
        set gyc [expr {($gy1+$gy2)/2}]
        rect metal1 [expr {$gxc-32}] [expr {$gyc-23}] [expr {$gxc+32}] [expr {$gyc+36}]
        rect via1 [expr {$gxc-26}] [expr {$gyc-22}] [expr {$gxc+26}] [expr {$gyc+30}]
        lappend ups [list [expr {$ch+1}] $gnet $gxc [expr {$gyc-28}]]
        if {[llength $snets] != [llength $s]} { error "$name: [llength $s] stripes, [llength $snets] nets" }
        set j 0
        foreach st $s n $snets {
            lassign $st xc y1 y2
            if {[string index $n 0] eq "~"} {
                lappend jump($ch,$n) [list $xc $y1 $y2]
            } elseif {[string index $n 0] eq "^"} {
                # a stripe that leaves upwards, through a via at its head, to the channel above
                set xl [expr {$xc - 28 - ($j == 0 ? 4 : 0)}]
                set xr [expr {$xc + 28 + ($j == 0 ? 0 : 4)}]
                rect metal1 $xl [expr {$y2-58}] $xr [expr {$y2+12}]
                rect metal2 $xl [expr {$y2-58}] $xr [expr {$y2+12}]
                rect via1 [expr {$xc-26}] [expr {$y2-52}] [expr {$xc+26}] $y2
                lappend sups [list [expr {$ch+1}] [string range $n 1 end] $xc [expr {$y2-58}]]
            } else {
                # a via at the stripe's foot, its pad grown outwards (the first stripe to the left)
                set xl [expr {$xc - 28 - ($j == 0 ? 4 : 0)}]
                set xr [expr {$xc + 28 + ($j == 0 ? 0 : 4)}]
                rect metal1 $xl [expr {$y1-18}] $xr [expr {$y1+46}]
                rect metal2 $xl [expr {$y1-18}] $xr [expr {$y1+46}]
                rect via1 [expr {$xc-26}] [expr {$y1-12}] [expr {$xc+26}] [expr {$y1+40}]
                lappend downs [list $ch $n $xc [expr {$y1+40}]]
            }
            incr j
        }
    }
    set rowbot($ch) [expr {$y}]
    set rowright($ch) $x
    set xmax [expr {max($xmax, $x)}]
    set rowtop($ch) $top
    puts [format "row %d: %d devices, y %.1f to %.1f um, %.1f um wide; channel below: %d + %d tracks" $ch \
        [llength $devlist] [expr {$rowbot($ch)/200.0}] [expr {$top/200.0}] [expr {$x/200.0}] \
        [llength $lower($ch)] [llength $upper($ch)]]
    set y $top
}
set ytop $y

# ---------------------------------------------------------------- trunks: one vertical metal2 line a net
set ports {vdda vss itr fg vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump}
# x's trunk between the supplies' trunks, away from the bit lines and dump
set nets [concat vdda x vss [lsearch -all -inline -not -regexp $ports {^(vdda|x|vss)$}]]
foreach r [concat $ups $sups $downs] {
    set n [lindex $r 1]
    if {[lsearch $nets $n] < 0} { lappend nets $n }
}
set xt [expr {$xmax + [i 4]}]
foreach n $nets {
    set trunkx($n) $xt
    set ylo($n) 1e12; set yhi($n) -1e12
    set xt [expr {$xt + [i 0.8]}]
}
set xend $xt

proc trunk_reach {n y} {
    global ylo yhi
    set ylo($n) [expr {min($ylo($n), $y)}]
    set yhi($n) [expr {max($yhi($n), $y)}]
}

# stubs, tracks and their vias to the trunks
foreach {stubs half} [list $sups 28 $ups 34] {
    foreach r $stubs {
        lassign $r ch n x y0
        set ty $trk($ch,lo,$n)
        rect metal2 [expr {$x-$half}] $y0 [expr {$x+$half}] [expr {$ty+37}]
        rect via2 [expr {$x-28}] [expr {$ty-28}] [expr {$x+28}] [expr {$ty+28}]
        lappend span($ch,lo,$n) $x
    }
}
foreach r $downs {
    lassign $r ch n x y0
    set ty $trk($ch,hi,$n)
    rect metal2 [expr {$x-28}] [expr {$ty-37}] [expr {$x+28}] $y0
    rect via2 [expr {$x-28}] [expr {$ty-28}] [expr {$x+28}] [expr {$ty+28}]
    lappend span($ch,hi,$n) $x
}
foreach key [array names span] {
    lassign [split $key ,] ch zone n
    set ty $trk($key)
    set x1 [expr {min([tcl::mathfunc::min {*}$span($key)], $trunkx($n)) - 60}]
    set x2 [expr {$trunkx($n) + 40}]
    rect metal3 $x1 [expr {$ty-40}] $x2 [expr {$ty+40}]
    rect via2 [expr {$trunkx($n)-28}] [expr {$ty-28}] [expr {$trunkx($n)+28}] [expr {$ty+28}]
    trunk_reach $n $ty
}

# inner nodes: a metal3 jumper inside the row, on its own level where jumpers overlap
foreach key [lsort [array names jump]] {
    lassign [split $key ,] ch n
    set xs {}; set y1s {}; set y2s {}
    foreach st $jump($key) { lappend xs [lindex $st 0]; lappend y1s [lindex $st 1]; lappend y2s [lindex $st 2] }
    lappend jlist($ch) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$y1s] [tcl::mathfunc::min {*}$y2s] $key]
}
foreach ch [array names jlist] {
    set levels {}
    foreach j [lsort -integer -index 0 $jlist($ch)] {
        lassign $j x1 x2 y1 y2 key
        set lv 0
        while {$lv < [llength $levels] && [lindex $levels $lv] > $x1 - [i 1]} { incr lv }
        if {$lv < [llength $levels]} { lset levels $lv $x2 } else { lappend levels $x2 }
        set yj [expr {$y1 + [i 0.75] + $lv*[i 0.75]}]
        if {$yj + [i 0.25] > $y2} { error "$key: no room for its jumper" }
        rect metal3 [expr {$x1-40}] [expr {$yj-40}] [expr {$x2+40}] [expr {$yj+40}]
        foreach st $jump($key) {
            set xc [lindex $st 0]
            rect metal1 [expr {$xc-32}] [expr {$yj-32}] [expr {$xc+32}] [expr {$yj+32}]
            rect metal2 [expr {$xc-37}] [expr {$yj-37}] [expr {$xc+37}] [expr {$yj+37}]
            rect via1 [expr {$xc-26}] [expr {$yj-26}] [expr {$xc+26}] [expr {$yj+26}]
            rect via2 [expr {$xc-28}] [expr {$yj-28}] [expr {$xc+28}] [expr {$yj+28}]
        }
    }
}

# ---------------------------------------------------------------- wells and tap strips
# a tap strip along each side of every row, 0.6 um from it: with fingers of at most 16 um no diffusion lies
# more than 15 um from a tap
set firstp -1
for {set ch 0} {$ch < $nrows} {incr ch} {
    if {[lindex $rows $ch 0] eq "pmos" && $firstp < 0} { set firstp $ch }
}
for {set ch 0} {$ch < $nrows} {incr ch} {
    if {[lindex $rows $ch 0] eq "pmos"} { set tap nsd; set con nsc; set net vdda } else { set tap psd; set con psc; set net vss }
    foreach ty [list [expr {$rowbot($ch) - [i 0.6]}] [expr {$rowtop($ch) + [i 0.6]}]] {
        set x1 [i -1]
        set x2 [expr {$rowright($ch) + [i 1]}]
        set xt $trunkx($net)
        rect $tap $x1 [expr {$ty-50}] $x2 [expr {$ty+50}]
        rect $con [expr {$x1+40}] [expr {$ty-17}] [expr {$x2-40}] [expr {$ty+17}]
        rect locali [expr {$x1+24}] [expr {$ty-17}] [expr {$x2-24}] [expr {$ty+17}]
        rect mcon [expr {$x1+60}] [expr {$ty-17}] [expr {$x2-60}] [expr {$ty+17}]
        rect metal1 [expr {$x1+48}] [expr {$ty-29}] [expr {$xt+60}] [expr {$ty+29}]
        rect metal1 [expr {$xt-40}] [expr {$ty-40}] [expr {$xt+60}] [expr {$ty+40}]
        rect via1 [expr {$xt-26}] [expr {$ty-26}] [expr {$xt+26}] [expr {$ty+26}]
        trunk_reach $net $ty
    }
}
# the n-well of the p-channel rows
set xw 0
for {set ch $firstp} {$ch < $nrows} {incr ch} { set xw [expr {max($xw, $rowright($ch))}] }
rect nwell [i -2] [expr {$rowbot($firstp) - [i 1.2]}] [expr {$xw + [i 1.5]}] [expr {$rowtop([expr {$nrows-1}]) + [i 1.2]}]

# ---------------------------------------------------------------- MIM units: itr's at the left, vsn's, vcasn's
set ym [expr {$ytop + [i 2]}]
set x 0
set caps {}
lappend caps [list xcc_1 itr 29] [list xcc_2 itr 29] [list xcs_1 vsn 29] [list xcs_2 vsn 29]
for {set k 0} {$k < 12} {incr k} { lappend caps [list xcv$k vcasn 29] }
set capy2 $ym
foreach c $caps {
    lassign $c name net w
    lassign [place $name cap_mim_m3_1 $x $ym [list w $w l $w]] bb s g m
    set x [lindex $bb 2]
    set capy2 [expr {max($capy2, [lindex $bb 3])}]
    lappend plates [list $net $m]
}
set capx2 $x
# top plates up to their metal4 buses, one above the other: the group nearest the trunks on the lowest bus
set bus(vcasn) [expr {$capy2 + [i 2]}]
set bus(vsn) [expr {$capy2 + [i 5]}]
set bus(itr) [expr {$capy2 + [i 8]}]
foreach p $plates {
    lassign $p net m
    lassign $m mx1 my1 mx2 my2
    if {![info exists busx($net)]} { set busx($net) $mx1 }
    rect metal4 [expr {$mx1+[i 2]}] [expr {$my2-[i 2]}] [expr {$mx2-[i 2]}] [expr {$bus($net)+[i 0.5]}]
}
set busx(itr) 0
foreach net {vcasn vsn itr} {
    set yb $bus($net); set x1 $busx($net)
    set xt $trunkx($net)
    rect metal4 $x1 [expr {$yb-[i 1]}] [expr {$xt+[i 0.5]}] [expr {$yb+[i 1]}]
    rect via3 [expr {$xt-[i 0.25]}] [expr {$yb-[i 0.25]}] [expr {$xt+[i 0.25]}] [expr {$yb+[i 0.25]}]
    rect metal3 [expr {$xt-[i 0.4]}] [expr {$yb-[i 0.4]}] [expr {$xt+[i 0.4]}] [expr {$yb+[i 0.4]}]
    rect via2 [expr {$xt-28}] [expr {$yb-28}] [expr {$xt+28}] [expr {$yb+28}]
    trunk_reach $net $yb
}
# bottom plates: their metal3 runs on to the vss trunk
set yv [expr {($ym + $capy2)/2}]
rect metal3 [expr {$capx2-[i 1]}] [expr {$yv-[i 1]}] [expr {$trunkx(vss)+[i 0.4]}] [expr {$yv+[i 1]}]
rect via2 [expr {$trunkx(vss)-28}] [expr {$yv-28}] [expr {$trunkx(vss)+28}] [expr {$yv+28}]
trunk_reach vss $yv

# ---------------------------------------------------------------- trunks and labels
# a trunk spans its net's connections only (less capacitance on x and the bit lines); a port's trunk runs on to
# the nearer of the cell's bottom and top edges, where it is labelled
set ylab [expr {$bus(itr) + [i 3]}]
foreach n $nets {
    set xt $trunkx($n)
    if {$yhi($n) < $ylo($n)} { error "net $n has no connection" }
    set y1 [expr {$ylo($n)-40}]
    set y2 [expr {$yhi($n)+40}]
    set yl $y2
    if {[lsearch $ports $n] >= 0} {
        if {$ylo($n) < $ylab - $yhi($n)} { set y1 0; set yl 80 } else { set y2 $ylab; set yl $ylab }
    }
    rect metal2 [expr {$xt-40}] $y1 [expr {$xt+40}] $y2
    box [u [expr {$xt-40}]] [u [expr {$yl-80}]] [u [expr {$xt+40}]] [u $yl]
    label $n c metal2
    if {[lsearch $ports $n] >= 0} {
        port make [expr {[lsearch $ports $n] + 1}]
    }
}

# each matched device's centre under its schematic name (a unit's halves as UNIT.xa and UNIT.xb), for the
# gradient run; dummies are left out
set f [open ambsar_dac.positions w]
foreach p $placed {
    lassign $p name xc yc
    if {[info exists sch($name)]} {
        set sname $sch($name)
    } elseif {[regexp {^(x[a-z]+[0-7](?:_[0-9]+)?)_(a|b)$} $name -> unit h]} {
        set sname $unit.x$h
    } elseif {[regexp {^u[0-9]+_[0-9]+_[ab]$|_d[lu]?[lr]$} $name]} {
        continue
    } else {
        set sname $name
    }
    puts $f [format "%s %.3f %.3f" $sname $xc $yc]
}
close $f

box [u 0] [u 0] [u 0] [u 0]
select top cell
set bb [box values]
puts [format "ambsar_dac: %.1f x %.1f um, %.0f um2" [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] \
    [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] \
    [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])/40000.0}]]
select clear
writeall force
gds write ambsar_dac.gds
quit -noprompt
