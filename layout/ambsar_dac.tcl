# ambsar_dac layout: draws the DAC in one cell from the kit's device generators, for Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ambsar_dac.tcl
# run from the output folder (make layout runs it in build/layout); it writes ambsar_dac.mag, the device
# subcells, ambsar_dac.gds and ambsar_dac.positions there.
#
# Floor plan, bottom to top: eight bands of stage-2 mirrors, with their cascodes, the steering switches, the
# follower and the bias devices at the bands' right ends, near the trunks; the stage-1 array (11 x 13 sites, the
# outer ring dummies), its cascodes in the sites; the MIM units over the stage-1 array. Every band carries its own
# horizontal metal2 tracks over its devices: a source or drain stripe (metal1) takes a via where it crosses its
# net's track, a gate a metal1 stub down its finger to its track (a switch's finger is too short: up from its
# contact). A net of more than one band runs right to a vertical metal3 trunk beside the bands, where the ports are
# labelled. Supply stripes run on metal1 to the tap strip between two bands. The MIM units' plates reach the
# trunks on metal4.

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

# the height a device will take, from a trial copy (equal parameters share one subcell, so this is cheap)
array set heightcache {}
proc dheight {type pars} {
    global heightcache
    set key "$type $pars"
    if {![info exists heightcache($key)]} {
        lassign [place probe_dev $type 0 [i -2000] $pars] bb
        set heightcache($key) [list [expr {[lindex $bb 2]-[lindex $bb 0]}] [expr {[lindex $bb 3]-[lindex $bb 1]}]]
        select cell probe_dev
        delete
    }
    return $heightcache($key)
}

# ---------------------------------------------------------------- devices
# a device: {name type {generator keys} gate-net {one net a source/drain stripe, left to right} flags}
# flags: botc (gate contact along the bottom), dummy (every terminal on the band's supply), up (the gate's stub
# runs up from its contact, over no finger)
# a net starting with "~" is local to its band (a unit's inner node): two adjacent stripes of it are bridged on
# metal1, more take a short track of their own
proc dev {name type w l nf g s {flags {}}} {
    set bc [expr {"botc" in $flags}]
    return [list $name $type [list w [expr {double($w)/$nf}] l $l nf $nf guard 0 topc [expr {1-$bc}] botc $bc] $g $s $flags]
}
# alternating stripes of an nf-finger device, from its source side
proc fingers {nf s d} {
    set r [list $s]
    for {set k 1} {$k <= $nf} {incr k} { lappend r [expr {$k % 2 ? $d : $s}] }
    return $r
}

# stage-2 unit halves, l = 20, fingers of at most 16 um. A unit is its drain half (a) beside its source half (b),
# their inner stripes bridged; "flip" draws the unit mirrored (b then a), as the rotated image of another.
proc s2nf {w} { return [expr {$w > 16 ? $w/16 : 1}] }
proc s2unit {unit w out flip} {
    set nf [s2nf $w]
    set g [lindex [split [string range $unit 2 end] _] 0]
    set a [fingers $nf ~$unit $out]
    set b [fingers $nf vss ~$unit]
    if {$nf == 1} {
        # inner stripes face each other
        set a [list $out ~$unit]; set b [list ~$unit vss]
        if {$flip} { set a [list ~$unit $out]; set b [list vss ~$unit] }
    }
    set da [dev ${unit}_a nfet_01v8 $w 20 $nf n$g $a]
    set db [dev ${unit}_b nfet_01v8 $w 20 $nf n$g $b]
    return [expr {$flip ? [list $db $da] : [list $da $db]}]
}
proc s2dummy {name w} {
    set nf [s2nf $w]
    set s {}
    for {set k 0} {$k <= $nf} {incr k} { lappend s vss }
    return [list [dev $name nfet_01v8 $w 20 $nf vss $s dummy]]
}
# one bit's stage-2 mirror as two rows point-symmetric about their centre: the upper row from the left lists
# output units and diode units (type o or d, a number, a width); the lower row holds their images, the units
# numbered on, in reverse order and mirrored. Every bit's output drain halves, output source halves, diode drain
# halves and diode source halves then share one centroid. Returns {upper lower}.
proc s2block {b units images dw} {
    set up [s2dummy xd${b}_dul $dw]
    set lo {}
    foreach un $units im $images {
        lassign $un t k w
        set up [concat $up [s2unit x$t${b}_$k $w [expr {$t eq "o" ? "o$b" : "d$b"}] 0]]
        lassign $im t k w
        set lo [concat [s2unit x$t${b}_$k $w [expr {$t eq "o" ? "o$b" : "d$b"}] 1] $lo]
    }
    lappend up {*}[s2dummy xd${b}_dur $dw]
    set lo [concat [s2dummy xd${b}_dlr $dw] $lo [s2dummy xd${b}_dll $dw]]
    return [list $up $lo]
}

# bands from the bottom: {kind devices}, kind nmos or pmos
set bands {}

# steering pairs, lvt, wide enough to stay in triode at x = 0.55 v
proc switches {bits} {
    set swv {0.42 0.42 0.42 0.42 0.84 0.84 1.68 3.36}
    set r {}
    foreach b $bits {
        lappend r [dev xsx$b nfet_01v8_lvt [lindex $swv $b] 0.15 1 b$b [list c$b x] up]
        lappend r [dev xsd$b nfet_01v8_lvt [lindex $swv $b] 0.15 1 b${b}n [list c$b dump] up]
    }
    return $r
}
# the dump device, the follower, its sink and the bias diode's sink
set r {}
lappend r [dev xf nfet_01v8_lvt 40 0.5 4 fg {g1 vdda g1 vdda g1}]
lappend r [dev xdf nfet_01v8 20 0.5 2 vdda {dump vdda dump}]
lappend r [dev xfs1 nfet_01v8 40 2 4 vsn {vss g1 vss g1 vss}]
lappend r [dev xfs2 nfet_01v8 40 2 4 vsn {vss g1 vss g1 vss}]
lappend r [dev xsn nfet_01v8 1 2 1 vsn {vss vsn}]
lappend r [dev xpbd nfet_01v8 0.5 4 1 vbn {vss vcp}]
set follower $r

# stage-2 cascodes: one a bit for the diode and one for the outputs, 1 um per 200 nA
proc cascodes {bits} {
    set casw {1 2 4 8 8 16 16 32}
    set ocw {1 2 4 8 16 32 64 128}
    set r {}
    foreach b $bits {
        set wd [lindex $casw $b]; set wo [lindex $ocw $b]
        set nfd [expr {$wd > 16 ? $wd/16 : 1}]; set nfo [expr {$wo > 16 ? $wo/16 : 1}]
        lappend r [dev xdc$b nfet_01v8 $wd 1 $nfd vcasn [fingers $nfd d$b n$b]]
        lappend r [dev xoc$b nfet_01v8 $wo 1 $nfo vcasn [fingers $nfo o$b c$b]]
    }
    return $r
}

# stage-2 mirrors. Bits 0 and 1: two 4 um diode units and two 4 um output units (at 2 um the narrow-width
# threshold costs the output unit its headroom); bits 2 to 6: the diode split into two units of half its width;
# bit 4's outputs four 8 um units, so that its diode's and outputs' fingers are of one width (the kit's threshold
# moves with a finger's width); bit 7 in four rows (below).
lassign [s2block 0 {{o 1 4} {d 1 4}} {{o 2 4} {d 2 4}} 4] b0u b0l
lassign [s2block 1 {{o 1 4} {d 1 4}} {{o 2 4} {d 2 4}} 4] b1u b1l
lassign [s2block 2 {{o 1 4} {d 1 4}} {{o 2 4} {d 2 4}} 4] b2u b2l
lassign [s2block 3 {{o 1 8} {d 1 8}} {{o 2 8} {d 2 8}} 8] b3u b3l
lassign [s2block 4 {{o 1 8} {d 1 8} {o 2 8}} {{o 3 8} {d 2 8} {o 4 8}} 8] b4u b4l
lassign [s2block 5 {{o 1 32} {d 1 16}} {{o 2 32} {d 2 16}} 16] b5u b5l
lassign [s2block 6 {{o 1 32} {d 1 16} {o 2 32}} {{o 3 32} {d 2 16} {o 4 32}} 16] b6u b6l
# bit 7: four rows point-symmetric about their centre: output 1 and diode 1 | output 2 | output 4 | output 3 and
# diode 2; outputs 2 and 4 centred, with a dummy of 32 um each side
set b7r1 [concat [s2dummy xd7_d1l 16] [s2unit xo7_1 64 o7 0] [s2unit xd7_1 32 d7 0] [s2dummy xd7_d1r 16]]
set b7r2 [concat [s2dummy xd7_d2l 16] [s2dummy xd7_d2m 32] [s2unit xo7_2 64 o7 0] [s2dummy xd7_d2n 32] [s2dummy xd7_d2r 16]]
set b7r3 [concat [s2dummy xd7_d3r 16] [s2dummy xd7_d3n 32] [s2unit xo7_4 64 o7 1] [s2dummy xd7_d3m 32] [s2dummy xd7_d3l 16]]
set b7r4 [concat [s2dummy xd7_d4r 16] [s2unit xd7_2 32 d7 1] [s2unit xo7_3 64 o7 1] [s2dummy xd7_d4l 16]]

lappend bands [list nmos [concat $b4l $b1l $b0l]]
lappend bands [list nmos [concat $b4u $b1u $b0u]]
lappend bands [list nmos [concat $b6l $b3l [cascodes {0 1 2 3}]]]
lappend bands [list nmos [concat $b6u $b3u [switches {0 1 2 3}]]]
lappend bands [list nmos [concat $b7r4 $b5l [switches {4 5 6 7}]]]
lappend bands [list nmos [concat $b7r3 $b2l [cascodes {4 5 6 7}]]]
lappend bands [list nmos [concat $b7r2 $b2u $follower]]
lappend bands [list nmos [concat $b7r1 $b5u]]

# stage-1 array: 9 x 11 active sites, common centroid, in a ring of dummy sites. A site is the unit's two series
# halves and its cascode. Bit 0 takes the centre site; the other sites pair up point-symmetric about it: the four
# reference units take the two pairs nearest the centre, and the other bits take their pairs in turn, each the
# bit furthest behind its share, from the centre outwards; the four outermost pairs are left dummies.
set nr 9; set nc 11
set pairs {}
for {set rr 0} {$rr < $nr} {incr rr} {
    for {set cc 0} {$cc < $nc} {incr cc} {
        set r2 [expr {$nr-1-$rr}]; set c2 [expr {$nc-1-$cc}]
        if {$rr*$nc+$cc < $r2*$nc+$c2} {
            # a site is about 6 times as wide as a row is high
            set d [expr {pow($rr-($nr-1)/2.0,2) + pow(($cc-($nc-1)/2.0)*6.0,2)}]
            lappend pairs [list $d $rr $cc $r2 $c2]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
array set site {}
for {set rr 0} {$rr < $nr} {incr rr} { for {set cc 0} {$cc < $nc} {incr cc} { set site($rr,$cc) dummy } }
set site([expr {($nr-1)/2}],[expr {($nc-1)/2}]) s0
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
    if {$best == 0} { break }
    incr left($best) -1
    set site($r1,$c1) s$best; set site($r2,$c2) s$best
}
puts "stage-1 array, top row first (r: reference unit, 0-7: bit, .: dummy):"
for {set rr [expr {$nr-1}]} {$rr >= 0} {incr rr -1} {
    set line "  "
    for {set cc 0} {$cc < $nc} {incr cc} {
        append line " " [string map {dummy . s "" r1 r r2 r r3 r r4 r} $site($rr,$cc)]
    }
    puts $line
}
array set nunit {1 0 2 0 3 0 4 0 5 0 6 0 7 0}
array set sch {}
array set lab {}
for {set rr -1} {$rr <= $nr} {incr rr} {
    set r {}
    for {set cc -1} {$cc <= $nc} {incr cc} {
        set n "u[expr {$rr+1}]_[expr {$cc+1}]"
        set d dummy
        if {$rr >= 0 && $rr < $nr && $cc >= 0 && $cc < $nc} { set d $site($rr,$cc) }
        if {$d eq "dummy"} {
            lappend r [dev ${n}_a pfet_01v8 4 15 1 vdda {vdda vdda} dummy] \
                [dev ${n}_b pfet_01v8 4 15 1 vdda {vdda vdda} dummy] \
                [dev ${n}_c pfet_01v8_lvt 2 1 1 vdda {vdda vdda} {dummy botc}]
            continue
        }
        # the schematic's unit for this site: reference units r1-r4, then each bit's units in site order
        if {[string index $d 0] eq "r"} {
            set k [string range $d 1 end]
            set unit xr0_$k; set cas xrc_$k; set out itr
        } else {
            set b [string range $d 1 end]
            set j [expr {$b == 0 ? "" : "_[incr nunit($b)]"}]
            set unit xp$b$j; set cas xpc$b$j; set out n$b
            # one unit's cascode source is labelled, for the benches that read the msb's stack
            if {$unit eq "xp7_1"} { set lab(~s$n) s7_1 }
        }
        set sch(${n}_a) $unit.xa; set sch(${n}_b) $unit.xb; set sch(${n}_c) $cas
        lappend r [dev ${n}_a pfet_01v8 4 15 1 g1 [list vdda ~m$n]] [dev ${n}_b pfet_01v8 4 15 1 g1 [list ~m$n ~s$n]] \
            [dev ${n}_c pfet_01v8_lvt 2 1 1 vcp [list ~s$n $out] botc]
    }
    if {$rr == ($nr-1)/2} {
        # the cascode bias diode and the follower sink's mirror, at the end of the middle row
        lappend r [dev xpb pfet_01v8 16 1 4 vcp {vdda vcp vdda vcp vdda} botc]
        lappend r [dev xsm pfet_01v8 2 1 1 vcp {vdda vsn} botc]
    }
    lappend bands [list pmos $r]
}

# ---------------------------------------------------------------- placement
load ambsar_dac
set TP [i 0.46]               ;# track pitch; tracks are 0.26 um of metal2
set TW 26                     ;# half a track's width
set placed {}
set y [i 1.2]
set xmax 0
set nb [llength $bands]
for {set bi 0} {$bi < $nb} {incr bi} {
    lassign [lindex $bands $bi] kind devlist
    # a gap where the wells change
    if {$bi > 0 && $kind ne [lindex $bands [expr {$bi-1}] 0]} { set y [expr {$y + [i 2.4]}] }
    # band height: the tallest device
    set h 0
    foreach d $devlist {
        lassign [dheight [lindex $d 1] [lindex $d 2]] w hd
        set h [expr {max($h, $hd)}]
    }
    set ylo $y
    set bandbot($bi) $y
    set devbot($bi) $y
    set bandtop($bi) [expr {$y + $h}]
    set x 0
    set prevtype ""
    set conns {}
    foreach d $devlist {
        lassign $d name type pars gnet snets flags
        lassign [dheight $type $pars] wd hd
        if {$prevtype ne "" && $type ne $prevtype} { set x [expr {$x + [i 1]}] } elseif {$prevtype ne "" && $kind eq "nmos"} { set x [expr {$x + [i 1]}] }
        set prevtype $type
        # centred in the band, so that a short unit's centre meets a tall one's; a device with its gate contact
        # along the bottom sits on the band's foot
        set yd [expr {"botc" in $flags ? $ylo : $ylo + ($h - $hd)/2}]
        lassign [place $name $type $x $yd $pars] bb s g m
        lappend placed [list $name [expr {([lindex $bb 0]+[lindex $bb 2])/400.0}] [expr {([lindex $bb 1]+[lindex $bb 3])/400.0}]]
        set x [lindex $bb 2]
        if {[llength $snets] != [llength $s]} { error "$name: [llength $s] stripes, [llength $snets] nets" }
        lassign $g gx1 gy1 gx2 gy2
        set bc [expr {"botc" in $flags}]
        # the fingers' gate contacts joined on metal1
        rect metal1 [expr {$gx1-12}] [expr {$gy1-6}] [expr {$gx2+12}] [expr {$gy2+6}]
        set gyc [expr {($gy1+$gy2)/2}]
        # a corner joining the gate contacts to an outer stripe: from the stripe's end to the contacts' far edge
        set ys [expr {$bc ? [lindex $s 0 1] + 20 : [lindex $s 0 2] - 20}]
        set yg [expr {$bc ? $gy1 - 6 : $gy2 + 6}]
        if {"dummy" in $flags} {
            # gate joined to both outer stripes at its corners, every stripe to the band's supply
            set s0 [lindex $s 0]; set s1 [lindex $s end]
            rect metal1 [expr {[lindex $s0 0]-23}] $ys [expr {$gx1+12}] $yg
            rect metal1 [expr {$gx2-12}] $ys [expr {[lindex $s1 0]+23}] $yg
            foreach st $s { lappend conns [list supply [lindex $st 0] [lindex $st 1] [lindex $st 2] $bc] }
            continue
        }
        # the gate: joined at a corner to an outer stripe of its own net, else a stub along its first finger
        set sfirst [lindex $snets 0]; set slast [lindex $snets end]
        set gx [expr {([lindex $s 0 0] + [lindex $s 1 0])/2}]
        if {$gnet eq $sfirst} {
            rect metal1 [expr {[lindex $s 0 0]-23}] $ys [expr {$gx1+12}] $yg
        } elseif {$gnet eq $slast} {
            rect metal1 [expr {$gx2-12}] $ys [expr {[lindex $s end 0]+23}] $yg
        } else {
            lappend conns [list gate $gnet $gx $gyc [expr {"up" in $flags ? 1 : $bc}] $name]
        }
        foreach st $s n $snets {
            lassign $st xc y1 y2
            lappend conns [list sd $n $xc $y1 $y2 $bc $name]
        }
    }
    set bandright($bi) $x
    set xmax [expr {max($xmax, $x)}]
    set bandconns($bi) $conns
    puts [format "band %d (%s): %d devices, y %.1f to %.1f um, %.1f um wide" $bi $kind \
        [llength $devlist] [expr {$bandbot($bi)/200.0}] [expr {$bandtop($bi)/200.0}] [expr {$x/200.0}]]
    set y [expr {$bandtop($bi) + [i 1.2]}]
}
set ytop $y

# ---------------------------------------------------------------- tracks
# a net's connections in a band give it a window of heights that every one of them can reach: a stripe reaches
# down from its foot on metal1 (a gate contact along the bottom: up from its head), a gate stub runs from the
# contact down its finger (along the bottom, or flagged up: up). Tracks are given from the narrowest window up;
# nets of one band share a track where they do not overlap.
set supply(nmos) vss; set supply(pmos) vdda
set TM [i 0.45]
# one vertical metal3 trunk right of the bands for each port and each net of more than one band: the quiet
# nets, dump, vdda, the nets that switch, vss, and x last, so that x runs beside vss only and dump beside no
# switching net
set ports {vdda vss itr fg vbn vcasn b0 b1 b2 b3 b4 b5 b6 b7 b0n b1n b2n b3n b4n b5n b6n b7n x dump}
array set inband {}
for {set bi 0} {$bi < $nb} {incr bi} {
    foreach c $bandconns($bi) {
        set n [lindex $c 1]
        if {[lindex $c 0] ne "supply" && [string index $n 0] ne "~"} { set inband($n,$bi) 1 }
    }
}
set quiet {}; set loud {}
foreach key [lsort -dictionary [array names inband]] {
    set n [lindex [split $key ,] 0]
    if {$n in {vdda vss x dump} || $n in $quiet || $n in $loud} { continue }
    if {$n in $ports || [llength [array names inband $n,*]] > 1} {
        if {[regexp {^(b[0-7]n?|c[0-7])$} $n]} { lappend loud $n } else { lappend quiet $n }
    }
}
set trunknets [concat $quiet dump vdda $loud vss x]
foreach p $ports { if {$p ni $trunknets} { error "port $p has no connection" } }
# the heights a trunk may span: its bands, the MIM units' buses above the first p-channel band for the nets of
# the capacitors, and for a port on to the nearer edge of the cell; trunks are 0.7 um apart. (Trunks whose spans
# do not meet sharing a column saved 7 of 59 columns, but took the slowest code step at fast from 29.2 to 30.4 ns.)
set firstp -1
for {set bi 0} {$bi < $nb} {incr bi} { if {[lindex $bands $bi 0] eq "pmos" && $firstp < 0} { set firstp $bi } }
set ym0 [expr {$bandbot($firstp) + [i 1]}]
set CP [i 35.5]               ;# pitch of the MIM rows
# the second MIM row holds vcasn's units only, whose bus is the lowest above a row
set ycell [expr {max($bandtop([expr {$nb-1}]) + [i 1.2], $ym0 + $CP + [i 32])}]
foreach n $trunknets {
    set lo 1e12; set hi -1e12
    foreach key [array names inband $n,*] {
        set bi [lindex [split $key ,] 1]
        set lo [expr {min($lo, $bandbot($bi))}]; set hi [expr {max($hi, $bandtop($bi))}]
    }
    if {$n in {itr vsn vcasn vss}} { set lo [expr {min($lo, $ym0 - [i 2])}]; set hi [expr {max($hi, $ycell)}] }
    if {$n in {vdda vss}} { set lo 0; set hi $ycell }
    set edge($n) ""
    if {$n in $ports} {
        if {$lo < $ycell - $hi} { set lo 0; set edge($n) bottom } else { set hi $ycell; set edge($n) top }
    }
    set reach($n) [list $lo $hi]
}
set xt [expr {$xmax + [i 2]}]
foreach n $trunknets {
    set trunkx($n) $xt
    set tylo($n) 1e12; set tyhi($n) -1e12
    set xt [expr {$xt + [i 0.7]}]
}
set xend $xt
proc trunk_reach {n y} {
    global tylo tyhi
    set tylo($n) [expr {min($tylo($n), $y)}]
    set tyhi($n) [expr {max($tyhi($n), $y)}]
}
for {set bi 0} {$bi < $nb} {incr bi} {
    lassign [lindex $bands $bi] kind devlist
    set sup $supply($kind)
    array unset win; array unset span; array unset pts
    set bridges {}
    # local nets of two adjacent stripes are bridged
    array unset lstripes
    foreach c $bandconns($bi) {
        if {[lindex $c 0] eq "sd" && [string index [lindex $c 1] 0] eq "~"} { lappend lstripes([lindex $c 1]) $c }
    }
    foreach c $bandconns($bi) {
        lassign $c what n
        set key $n
        if {$what eq "supply" || ($what eq "sd" && $n eq $sup)} {
            # down to the tap strip below (a gate contact along the bottom: up to the strip above)
            lassign $c what n xc y1 y2 bc
            if {$what eq "supply"} { lassign $c what xc y1 y2 bc }
            if {$bc} {
                rect metal1 [expr {$xc-23}] $y1 [expr {$xc+23}] [expr {$bandtop($bi) + [i 0.6]}]
            } else {
                rect metal1 [expr {$xc-23}] [expr {$bandbot($bi) - [i 0.6]}] [expr {$xc+23}] $y2
            }
            continue
        }
        if {$what eq "sd" && [string index $n 0] eq "~" && [llength $lstripes($n)] == 2} {
            lassign [lindex $lstripes($n) 0] - - xa ya1 ya2
            lassign [lindex $lstripes($n) 1] - - xb yb1 yb2
            if {abs($xb - $xa) < [i 2.5]} {
                set yb [expr {max($ya1,$yb1) + [i 0.5]}]
                rect metal1 [expr {min($xa,$xb)-23}] $yb [expr {max($xa,$xb)+23}] [expr {$yb+[i 0.3]}]
                if {[info exists lab($n)]} {
                    box [u [expr {($xa+$xb)/2}]] [u [expr {$yb+10}]] [u [expr {($xa+$xb)/2}]] [u [expr {$yb+10}]]
                    label $lab($n) c metal1
                    unset lab($n)
                }
                continue
            }
        }
        if {$what eq "gate"} {
            lassign $c what n xc yc bc
            if {$bc} { set lo $yc; set hi [expr {$bandtop($bi) - $TM}]
            } else { set lo [expr {$devbot($bi) + $TM}]; set hi $yc }
        } else {
            lassign $c what n xc y1 y2 bc
            if {$bc} { set lo [expr {$y1 + [i 0.2]}]; set hi [expr {$bandtop($bi) - $TM}]
            } else { set lo [expr {$devbot($bi) + $TM}]; set hi [expr {$y2 - [i 0.2]}] }
        }
        if {![info exists win($key)]} { set win($key) [list $lo $hi]; set span($key) [list $xc $xc] }
        lassign $win($key) a b; set win($key) [list [expr {max($a,$lo)}] [expr {min($b,$hi)}]]
        lassign $span($key) a b; set span($key) [list [expr {min($a,$xc)}] [expr {max($b,$xc)}]]
        lappend pts($key) $c
    }
    # global nets run to their trunks
    set order {}
    foreach n [array names win] {
        lassign $win($n) lo hi
        if {[info exists trunkx($n)]} { lset span($n) 1 $trunkx($n) }
        lappend order [list [expr {$hi - $lo}] $n]
    }
    set used {}
    # quiet nets take the lowest free track of their window, nets that switch (bit lines, steering nodes, x) the
    # highest, so that a gate line or a cascode's source runs beside no switching net. dump counts as quiet: at
    # code 255 it carries no current and creeps, and beside x or a steering node that reached x
    foreach o [lsort -integer -index 0 $order] {
        set n [lindex $o 1]
        lassign $win($n) lo hi
        lassign $span($n) x1 x2
        set ty ""
        set slots {}
        for {set t [expr {$devbot($bi) + $TM}]} {$t <= $hi} {incr t $TP} { if {$t >= $lo} { lappend slots $t } }
        if {[regexp {^(b[0-7]n?|c[0-7]|x)$} $n]} { set slots [lreverse $slots] }
        foreach t $slots {
            set free 1
            foreach u $used {
                lassign $u uy ux1 ux2
                if {$uy == $t && $ux1 < $x2 + [i 1] && $x1 < $ux2 + [i 1]} { set free 0; break }
            }
            if {$free} { set ty $t; break }
        }
        if {$ty eq ""} { error "band $bi: no track for $n in [expr {$lo/200.0}]..[expr {$hi/200.0}] um" }
        lappend used [list $ty $x1 $x2]
        set trk($bi,$n) $ty
        if {[info exists trunkx($n)]} {
            set xt $trunkx($n)
            rect metal2 [expr {$xt-40}] [expr {$ty-37}] [expr {$xt+40}] [expr {$ty+37}]
            rect via2 [expr {$xt-28}] [expr {$ty-28}] [expr {$xt+28}] [expr {$ty+28}]
            trunk_reach $n $ty
        }
        rect metal2 [expr {$x1-40}] [expr {$ty-$TW}] [expr {$x2+40}] [expr {$ty+$TW}]
        set padx {}
        foreach c $pts($n) {
            lassign $c what n2 xc
            if {$what eq "gate"} {
                set yc [lindex $c 3]
                rect metal1 [expr {$xc-26}] [expr {min($yc,$ty)-6}] [expr {$xc+26}] [expr {max($yc,$ty)+6}]
            } else {
                lassign $c what n2 xc y1 y2 bc
                # the stripe reaches the track on metal1 where the track lies past its end
                if {$ty < $y1} { rect metal1 [expr {$xc-23}] [expr {$ty-30}] [expr {$xc+23}] [expr {$y1+10}] }
                if {$ty > $y2} { rect metal1 [expr {$xc-23}] [expr {$y2-10}] [expr {$xc+23}] [expr {$ty+30}] }
            }
            rect metal1 [expr {$xc-26}] [expr {$ty-32}] [expr {$xc+26}] [expr {$ty+32}]
            rect via1 [expr {$xc-26}] [expr {$ty-26}] [expr {$xc+26}] [expr {$ty+26}]
            lappend padx $xc
        }
        # pads of the net closer than a stripe pitch are joined (a gate stub beside a stripe of its own net)
        set padx [lsort -integer $padx]
        foreach xa [lrange $padx 0 end-1] xb [lrange $padx 1 end] {
            if {$xb - $xa < [i 0.6]} { rect metal1 $xa [expr {$ty-32}] $xb [expr {$ty+32}] }
        }
    }
}

# ---------------------------------------------------------------- wells and tap strips
# a tap strip below and above every band, 0.6 um from it, on metal1 to its supply's trunk
for {set bi 0} {$bi < $nb} {incr bi} {
    lassign [lindex $bands $bi] kind
    if {$kind eq "pmos"} { set tap nsd; set con nsc; set net vdda } else { set tap psd; set con psc; set net vss }
    foreach ty [list [expr {$bandbot($bi) - [i 0.6]}] [expr {$bandtop($bi) + [i 0.6]}]] {
        set x1 [i -1]
        set x2 [expr {$bandright($bi) + [i 1]}]
        set xt $trunkx($net)
        rect $tap $x1 [expr {$ty-50}] $x2 [expr {$ty+50}]
        rect $con [expr {$x1+40}] [expr {$ty-17}] [expr {$x2-40}] [expr {$ty+17}]
        rect locali [expr {$x1+24}] [expr {$ty-17}] [expr {$x2-24}] [expr {$ty+17}]
        rect mcon [expr {$x1+60}] [expr {$ty-17}] [expr {$x2-60}] [expr {$ty+17}]
        rect metal1 [expr {$x1+48}] [expr {$ty-29}] [expr {$xt+40}] [expr {$ty+29}]
        rect metal1 [expr {$xt-40}] [expr {$ty-40}] [expr {$xt+40}] [expr {$ty+40}]
        rect via1 [expr {$xt-26}] [expr {$ty-26}] [expr {$xt+26}] [expr {$ty+26}]
        rect metal2 [expr {$xt-40}] [expr {$ty-40}] [expr {$xt+40}] [expr {$ty+40}]
        rect via2 [expr {$xt-28}] [expr {$ty-28}] [expr {$xt+28}] [expr {$ty+28}]
        trunk_reach $net $ty
    }
}
set xw 0
for {set bi $firstp} {$bi < $nb} {incr bi} { set xw [expr {max($xw, $bandright($bi))}] }
rect nwell [i -2] [expr {$bandbot($firstp) - [i 1.2]}] [expr {$xw + [i 1.5]}] [expr {$bandtop([expr {$nb-1}]) + [i 1.2]}]

# ---------------------------------------------------------------- MIM units over the stage-1 array
# two rows of eight 29 um units: itr's at the left, then vsn's, then vcasn's; their top plates reach metal4 buses
# above each row (the group nearest the trunks on the lowest, so that no plate's riser crosses another bus); their
# bottom plates are joined on metal3 below each row and between the rows at the left, and reach the vss trunk
# on a metal4 bus below the first row
set caps {}
lappend caps [list xcc_1 itr] [list xcc_2 itr] [list xcs_1 vsn] [list xcs_2 vsn]
for {set k 0} {$k < 12} {incr k} { lappend caps [list xcv$k vcasn] }
set k 0
foreach c $caps {
    lassign $c name net
    set col [expr {$k % 8}]; set row [expr {$k / 8}]
    set x [expr {$col * [i 34]}]
    set ym [expr {$ym0 + $row * $CP}]
    lassign [place $name cap_mim_m3_1 $x $ym {w 29 l 29}] bb s g m
    lappend plates [list $net $m $bb $row]
    incr k
}
foreach row {0 1} {
    set ybus($row,top) [expr {$ym0 + $row * $CP + [i 31]}]
}
foreach p $plates {
    lassign $p net m bb row
    lassign $m mx1 my1 mx2 my2
    # the top plate's contact up to its bus on metal4, the bus above the row
    set yb [expr {$ybus($row,top) + ($net eq "vcasn" ? 0 : ($net eq "vsn" ? [i 1.6] : [i 3.2]))}]
    rect metal4 [expr {$mx1+[i 2]}] [expr {$my2-[i 2]}] [expr {$mx1+[i 5]}] [expr {$yb+[i 0.5]}]
    lappend busx($row,$net) [expr {$mx1+[i 2]}]
    # bottom plate: joined to the next unit on metal3, a via to the vss bus below the row
    lassign $bb bx1 by1 bx2 by2
    rect metal3 $bx1 [expr {$by1-[i 2]}] [expr {$bx2+[i 4]}] [expr {$by1+[i 3]}]
}
foreach key [array names busx] {
    lassign [split $key ,] row net
    set yb [expr {$ybus($row,top) + ($net eq "vcasn" ? 0 : ($net eq "vsn" ? [i 1.6] : [i 3.2]))}]
    set x1 [tcl::mathfunc::min {*}$busx($key)]
    set xt $trunkx($net)
    rect metal4 $x1 [expr {$yb-[i 0.5]}] [expr {$xt+[i 0.4]}] [expr {$yb+[i 0.5]}]
    rect via3 [expr {$xt-[i 0.2]}] [expr {$yb-[i 0.2]}] [expr {$xt+[i 0.2]}] [expr {$yb+[i 0.2]}]
    rect metal3 [expr {$xt-40}] [expr {$yb-60}] [expr {$xt+40}] [expr {$yb+60}]
    trunk_reach $net $yb
}
rect metal3 0 [expr {$ym0 - [i 2]}] [i 1.6] [expr {$ym0 + $CP + [i 3]}]
foreach row {0} {
    set yv [expr {$ym0 + $row * $CP - [i 1.2]}]
    rect via3 [i 1] [expr {$yv-[i 0.2]}] [i 1.4] [expr {$yv+[i 0.2]}]
    rect metal4 [i 0.6] [expr {$yv-[i 0.5]}] [expr {$trunkx(vss)+[i 0.4]}] [expr {$yv+[i 0.5]}]
    rect via3 [expr {$trunkx(vss)-[i 0.2]}] [expr {$yv-[i 0.2]}] [expr {$trunkx(vss)+[i 0.2]}] [expr {$yv+[i 0.2]}]
    rect metal3 [expr {$trunkx(vss)-40}] [expr {$yv-60}] [expr {$trunkx(vss)+40}] [expr {$yv+60}]
    trunk_reach vss $yv
}

# ---------------------------------------------------------------- trunks and labels
# a trunk spans its net's connections only; a port's trunk runs on to the nearer of the cell's bottom and top
# edges, where it is labelled
set ylab $ycell
foreach n $trunknets { if {$tyhi($n) > $ylab} { error "trunk $n reaches past the cell's top" } }
foreach n $trunknets {
    set xt $trunkx($n)
    if {$tyhi($n) < $tylo($n)} { error "net $n has no connection" }
    set y1 [expr {$tylo($n)-40}]
    set y2 [expr {$tyhi($n)+40}]
    set yl $y2
    if {$edge($n) eq "bottom"} { set y1 0; set yl 80 } elseif {$edge($n) eq "top"} { set y2 $ylab; set yl $ylab }
    lassign $reach($n) lo hi
    if {$y1 < $lo - 60 || $y2 > $hi + 60} { error "trunk $n leaves its reach" }
    rect metal3 [expr {$xt-40}] $y1 [expr {$xt+40}] $y2
    box [u [expr {$xt-40}]] [u [expr {$yl-80}]] [u [expr {$xt+40}]] [u $yl]
    label $n c metal3
    if {[lsearch $ports $n] >= 0} {
        port make [expr {[lsearch $ports $n] + 1}]
    }
}

# ---------------------------------------------------------------- centroids and positions
# each stage-2 bit's drain halves and source halves of its output units against its diode units' (um)
array set cen {}
foreach p $placed {
    lassign $p name xc yc
    if {[regexp {^x([od])([0-7])_[0-9]+_([ab])$} $name -> t b h]} {
        lappend cen($b,$t$h) [list $xc $yc]
    }
}
proc mean {pts k} { set s 0.0; foreach p $pts { set s [expr {$s + [lindex $p $k]}] }; return [expr {$s/[llength $pts]}] }
puts "stage-2 centroids (um): bit, output drain halves, diode drain halves, output source halves, diode source halves"
for {set b 0} {$b < 8} {incr b} {
    set line [format "  bit %d:" $b]
    foreach k {oa da ob db} {
        append line [format " (%.2f, %.2f)" [mean $cen($b,$k) 0] [mean $cen($b,$k) 1]]
    }
    puts $line
}
# each matched device's centre under its schematic name (a unit's halves as UNIT.xa and UNIT.xb), for the
# gradient run; dummies are left out
set f [open ambsar_dac.positions w]
foreach p $placed {
    lassign $p name xc yc
    if {[info exists sch($name)]} {
        set sname $sch($name)
    } elseif {[regexp {^(x[od][0-7]_[0-9]+)_(a|b)$} $name -> unit h]} {
        set sname $unit.x$h
    } elseif {[regexp {^u[0-9]+_[0-9]+_[abc]$|^xd[0-7]_d} $name]} {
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
