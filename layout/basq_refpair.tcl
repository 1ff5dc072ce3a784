# basq_refpair: LEFT and RIGHT reference blocks, drawn with the kit's device generators.
# Magic runs it in the output folder (`make layout`: build/layout), where it writes
# basq_refpair.mag, its subcells and basq_refpair.gds.
# Coordinates are in um; a device is placed by its origin, the centre of the generated cell.

snap internal
drc off

# Painting

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hole {layer x y d} {
    box values [u [expr {$x - $d}]] [u [expr {$y - $d}]] [u [expr {$x + $d}]] [u [expr {$y + $d}]]
    erase $layer
}

# one wire of width w from (x1 y1) to (x2 y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via stacks centred on (x y)
proc v1 {x y} {
    pad m1 $x $y 0.26 0.36
    pad m2 $x $y 0.36 0.26
    pad via1 $x $y 0.26 0.26
}

# the same with both pads along x, on a contact beside a gate bar
proc v1h {x y} {
    pad m1 $x $y 0.36 0.26
    pad m2 $x $y 0.36 0.26
    pad via1 $x $y 0.26 0.26
}

proc v2 {x y} {
    pad m2 $x $y 0.28 0.38
    pad m3 $x $y 0.38 0.33
    pad via2 $x $y 0.28 0.28
}

proc v3 {x y} {
    pad m3 $x $y 0.42 0.32
    pad m4 $x $y 0.33 0.33
    pad via3 $x $y 0.32 0.32
}

# the same with its third-metal pad along y, on a vertical line beside others 0.8 um away
proc v3v {x y} {
    pad m3 $x $y 0.32 0.42
    pad m4 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
}

proc pin {name layer x y} {
    pad $layer $x $y 0.26 0.26
    label $name c $layer
    port make
}

# Devices
# A MOS is drawn with its gate contacts on one side only (dir 1: up, -1: down), a guard ring
# with first metal on its left side, and first metal on every source and drain stripe unless
# more asks the generator for less.

# move the selected cell so that its bounding box is centred at (x y)
proc centre_selection {x y} {
    set b [box values]
    set dx [expr {[u $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
}

proc mos {name model w l nf x y dir {sx 1} {tap 100} {more {}}} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf topc 1 botc 0 viagl $tap {*}$more
    select cell $name
    if {$dir < 0} { upsidedown }
    if {$sx < 0} { sideways }
    centre_selection $x $y
    select clear
    set p [string match p* $model]
    array set dev [list $name,x $x $name,y $y $name,dir $dir $name,sx $sx $name,w $w $name,l $l $name,nf $nf \
        $name,off [expr {$p ? -0.18 : -0.155}] $name,gp [expr {$p ? 0.32 : 0.275}] \
        $name,ring [expr {$w / 2.0 + ($p ? 0.63 : 0.605)}]]
}

# width of a MOS cell, and a row of MOS cells abutted from x0 (wells merge)
proc moswidth {l nf} { return [expr {$nf * ($l + 0.29) + 1.67}] }

proc row {x0 y dir devices} {
    set x $x0
    foreach {name model w l nf} $devices {
        set half [expr {[moswidth $l $nf] / 2.0}]
        mos $name $model $w $l $nf [expr {$x + $half}] $y $dir
        set x [expr {$x + 2 * $half}]
    }
    return $x
}

proc stripx {name i} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    return [expr {$dev($name,x) + $dev($name,sx) * ($i - $dev($name,nf) / 2.0) * $pitch}]
}

# Track bookkeeping: every drop extends the second-metal track it lands on
proc hit {y x} {
    global track
    set key [format %.3f $y]
    if {[info exists track($key)]} {
        lassign $track($key) a b
        set track($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set track($key) [list $x $x]
    }
}

proc tracks {} {
    global track
    foreach key [array names track] {
        lassign $track($key) a b
        wire m2 0.26 [expr {$a - 0.05}] $key [expr {$b + 0.05}] $key
    }
    array unset track
}

# y where the source and drain stripes of a MOS end on the side away from its gate
proc stripend {name} {
    global dev
    return [expr {$dev($name,y) + $dev($name,dir) * ($dev($name,off) - $dev($name,w) / 2.0)}]
}

# source or drain stripes (parity 0: even stripes, 1: odd) down to a track, first metal
proc sd {name parity ytrack} {
    global dev
    set yend [stripend $name]
    for {set i $parity} {$i <= $dev($name,nf)} {incr i 2} {
        set x [stripx $name $i]
        wire m1 0.23 $x $yend $x $ytrack
        v1 $x $ytrack
        hit $ytrack $x
    }
}

# gate: a bar over every gate contact, then one first-metal drop from finger k
proc gate {name ytrack {k 0}} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    set hw [expr {max($dev($name,l) / 2.0 - 0.02, 0.145)}]
    set yg [expr {$dev($name,y) + $dev($name,dir) * ($dev($name,off) + $dev($name,w) / 2.0 + $dev($name,gp))}]
    set x0 [expr {[stripx $name 0] + $dev($name,sx) * $pitch / 2.0}]
    set x1 [expr {[stripx $name [expr {$dev($name,nf) - 1}]] + $dev($name,sx) * $pitch / 2.0}]
    rect m1 [expr {$x0 - $hw}] [expr {$yg - 0.115}] [expr {$x1 + $hw}] [expr {$yg + 0.115}]
    set x [expr {$x0 + $dev($name,sx) * $k * $pitch}]
    wire m1 0.23 $x $yg $x $ytrack
    v1 $x $ytrack
    hit $ytrack $x
}

# body: the guard ring's first metal on the left, down to a track
proc body {name ytrack} {
    global dev
    set x [expr {[stripx $name 0] - $dev($name,sx) * 0.57}]
    set yend [expr {$dev($name,y) - $dev($name,dir) * $dev($name,ring)}]
    wire m1 0.23 $x $yend $x $ytrack
    v1 $x $ytrack
    hit $ytrack $x
}

# riser: first metal joining tracks of one net at x
proc riser {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    wire m1 0.23 $x $lo $x $hi
    foreach y $ys {
        v1 $x $y
        hit $y $x
    }
}

# Transmission gate basq_tg: A (the bus in the pair) on the left, B (the node) on the right.
# Each node track lies between a VDD track and the VSS track, and the gate and VDD risers
# stand on both sides. The dummies right of the axis are turned, so that their guard-ring
# metal also mirrors.
proc draw_tg {} {
    load basq_tg
    set up [moswidth 0.5 1]
    set un [moswidth 0.35 1]
    set wp [expr {2 * $up + [moswidth 0.5 2]}]
    set xdp [expr {($up + [moswidth 0.5 2]) / 2.0}]
    set xdn [expr {($un + [moswidth 0.35 2]) / 2.0}]
    mos m5 pfet_01v8_lvt 0.42 0.5 1 [expr {-$xdp}] 6.0 1
    mos m2 pfet_01v8_lvt 0.42 0.5 2 0 6.0 1
    mos m6 pfet_01v8_lvt 0.42 0.5 1 $xdp 6.0 1 -1
    mos m3 nfet_01v8_lvt 0.42 0.35 1 [expr {-$xdn}] 0 -1
    mos m1 nfet_01v8_lvt 0.42 0.35 2 0 0 -1
    mos m4 nfet_01v8_lvt 0.42 0.35 1 $xdn 0 -1 -1

    # channel
    set yvdd 4.1
    set ya 3.5
    set yvss 2.9
    set yb 2.3
    set yvdd2 1.7
    # dummies: the PMOS stripes land on their track, and the NMOS stripes, on another pitch,
    # join them on a first-metal bar along it
    foreach {d t p} [list m3 $ya m5 m4 $yb m6] {
        sd $p 0 $t
        sd $p 1 $t
        set xs {}
        foreach k {0 1} {
            lappend xs [stripx $d $k] [stripx $p $k]
            wire m1 0.23 [stripx $d $k] [stripend $d] [stripx $d $k] $t
        }
        wire m1 0.36 [tcl::mathfunc::min {*}$xs] $t [tcl::mathfunc::max {*}$xs] $t
    }

    # A, the middle stripe of each main device, leaves its contact at once on a second-metal
    # jog over the device to the contact of its own dummy, so that A has no first metal beside
    # B. B, the two outer stripes, keeps its straight stripes: jogged, it would see 0.05 fF more
    # from EN than from ENB.
    global dev
    foreach {d dummy} {m1 m3 m2 m5} {
        set x [stripx $d 1]
        set to [stripx $dummy 1]
        set y [expr {$dev($d,y) - $dev($d,dir) * 0.1}]
        v1h $x $y
        wire m2 0.26 $x $y $to $y
        v1h $to $y
        sd $d 0 $yb
    }
    foreach d {m5 m2 m6} { body $d $yvdd }
    foreach d {m3 m1} { body $d $yvss }

    # the turned NMOS dummy's ring metal lies under the PMOS dummy's B stripes: jog out
    set x [expr {[stripx m4 0] + 0.57}]
    set xj [expr {$x + 0.35}]
    set yj [expr {$yvdd2 - 0.2}]
    wire m1 0.23 $x $dev(m4,ring) $x $yj
    wire m1 0.23 $x $yj $xj $yj
    wire m1 0.23 $xj $yj $xj $yvss
    v1 $xj $yvss
    hit $yvss $xj

    # gates: ENB on the inner track of both rows and VDD on the inner riser, which leaves
    # B 0.013 fF more from ENB than from EN (extracted, switch alone)
    set yen 8.4
    set yenb 7.8
    set yenbn -1.7
    set yenn -2.3
    gate m5 $yen
    gate m2 $yenb
    gate m6 $yen
    gate m1 $yenn
    gate m3 $yenbn
    gate m4 $yenbn

    # risers, mirrored: VDD, ENB, EN from the inside out; both supply tracks reach the outer one
    set xi [expr {$wp / 2.0 + 0.25}]
    foreach side {-1 1} {
        riser [expr {$side * $xi}] [list $yvdd $yvdd2]
        riser [expr {$side * ($xi + 0.6)}] [list $yenb $yenbn]
        riser [expr {$side * ($xi + 1.2)}] [list $yen $yenn]
        hit $yvss [expr {$side * ($xi + 1.2)}]
        hit $yvdd [expr {$side * ($xi + 1.2)}]
    }
    set xp [expr {$xi + 1.7}]
    hit $ya [expr {-$xp}]
    hit $yb $xp
    tracks

    pin A m2 [expr {0.1 - $xp}] $ya
    pin B m2 [expr {$xp - 0.1}] $yb
    pin EN m2 0 $yenn
    pin ENB m2 0 $yenb
    pin VDD m2 0 $yvdd
    pin VSS m2 0 $yvss
    save basq_tg
}

# Source switch basq_tg_src: buffer output A on the left, bus B on the right
proc draw_tg_src {} {
    load basq_tg_src
    set wp [moswidth 0.35 5]
    set wn [expr {3 * [moswidth 0.15 1]}]
    row [expr {-$wp / 2.0}] 7.7 1 {m2 pfet_01v8_lvt 2 0.35 5}
    row [expr {-$wn / 2.0}] 0 -1 {m1a nfet_01v8_lvt 2 0.15 1 m1b nfet_01v8_lvt 2 0.15 1 m1c nfet_01v8_lvt 2 0.15 1}

    # channel
    set yvdd 5.3
    set yap 4.7
    set ybp 4.1
    set yan 3.5
    set ybn 2.9
    set yvss 2.3
    sd m2 0 $yap
    sd m2 1 $ybp
    body m2 $yvdd
    foreach d {m1a m1b m1c} {
        sd $d 0 $yan
        sd $d 1 $ybn
        body $d $yvss
    }

    # gates
    set yenb 10.0
    set yen -2.3
    gate m2 $yenb 2
    foreach d {m1a m1b m1c} { gate $d $yen }
    set xr [expr {$wn / 2.0 + 0.6}]
    riser [expr {-$xr}] [list $yap $yan]
    riser $xr [list $ybp $ybn]
    foreach y [list $yvdd $yvss $yen $yenb] {
        hit $y [expr {-$xr}]
        hit $y $xr
    }
    hit $yan [expr {-$xr - 0.5}]
    hit $ybn [expr {$xr + 0.5}]
    tracks

    pin A m2 [expr {-$xr - 0.4}] $yan
    pin B m2 [expr {$xr + 0.4}] $ybn
    pin EN m2 0 $yen
    pin ENB m2 0 $yenb
    pin VDD m2 0 $yvdd
    pin VSS m2 0 $yvss
    save basq_tg_src
}

# Share switch halves basq_tgn (NMOS) and basq_tgp (PMOS) of basq_tg_share: one unit dummy on
# each side and two unit main devices, the second turned over above the gate tracks. Each half is
# mirror symmetric, A and B on one split track, and both halves have the same outline. The gate
# track nearer the first row (inner) couples more into A and B, so that EN is inner in one half
# and ENB in the other.
proc draw_share_half {cell model l main dummy body inner} {
    load $cell
    set w 0.42
    set u [moswidth $l 1]
    set y2 3.3
    mos da $model $w $l 1 [expr {-$u}] 0 1
    mos ma $model $w $l 1 0 0 1 1 0 {viasrc +1 viadrn +1}
    mos db $model $w $l 1 $u 0 1 -1
    mos mb $model $w $l 1 0 $y2 -1 1 0 {viasrc +1 viadrn +1}
    set yb -1.9
    set yab -2.5
    set yen [expr {$inner eq "EN" ? 1.8 : 2.4}]
    set yenb [expr {$inner eq "EN" ? 2.4 : 1.8}]
    foreach d {da db} {
        sd $d 0 $yab
        sd $d 1 $yab
    }

    # The main devices keep first metal only on one contact at the far end of each stripe, and a
    # first-metal jog leaves it at once, outwards: the first row to the nearer stripe of each
    # dummy, the second to a riser beside the row. A and B are the two nodes of a block, and
    # first metal on the full stripes put 0.16 to 0.18 fF between them in each half, enough to
    # move a held node when the other one is written.
    global dev
    set yj [expr {$dev(ma,off) - $w / 2.0 + 0.23}]
    foreach i {0 1} to [list [stripx da 1] [stripx db 1]] xr {-3.9 3.9} {
        wire m1 0.23 [stripx ma $i] $yj $to $yj
        wire m1 0.23 [stripx mb $i] [expr {$y2 - $yj}] $xr [expr {$y2 - $yj}]
        wire m1 0.23 $xr [expr {$y2 - $yj}] $xr $yab
        v1 $xr $yab
    }
    body da $yb
    body db $yb

    # a body line on the axis keeps the inner stripes of the two dummies apart
    wire m1 0.23 0 -0.55 0 [expr {$yab + 0.05}]
    v1 0 $yb

    # the second row's well joins the first, whose rings tap it
    if {$body eq "VDD"} {
        rect nwell [expr {-$u / 2.0}] 1.0 [expr {$u / 2.0}] [expr {$y2 - 1.0}]
    }

    # gates: both main units on the outer track, the dummies on the inner one
    set y($main) [expr {$main eq "EN" ? $yen : $yenb}]
    set y($dummy) [expr {$dummy eq "EN" ? $yen : $yenb}]
    gate ma $y($main)
    gate mb $y($main)
    gate da $y($dummy)
    gate db $y($dummy)
    foreach yt [list $yen $yenb $yb] {
        hit $yt -4.5
        hit $yt 4.5
    }

    # A and B: one track split at the axis, each ending at its dummy
    global track
    unset track([format %.3f $yab])
    tracks
    rect m2 -4.68 [expr {$yab - 0.13}] [expr {[stripx da 1] + 0.18}] [expr {$yab + 0.13}]
    rect m2 [expr {[stripx db 1] - 0.18}] [expr {$yab - 0.13}] 4.68 [expr {$yab + 0.13}]
    pin A m2 -4.4 $yab
    pin B m2 4.4 $yab
    pin EN m2 -2.5 $yen
    pin ENB m2 2.5 $yenb
    pin $body m2 0 $yb
    save $cell
}

# Group of tracks from y downwards, 0.5 um apart; returns a dict net -> y
proc group {y nets} {
    set d [dict create]
    foreach n $nets {
        dict set d $n $y
        set y [expr {$y - 0.5}]
    }
    return $d
}

proc lowest {d} { return [tcl::mathfunc::min {*}[dict values $d]] }

# resistor, turned to lie along x; ends at x -+ 8.0 from its centre
proc resistor {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l viagl 0 viagr 0
    select cell $name
    clockwise 90
    centre_selection $x $y
    select clear
}

# MIM capacitor of side c centred (on its bottom plate) at (x y); turn 1 puts its
# bottom-plate contact on the left
proc mim {name c x y {turn 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $c l $c
    select cell $name
    if {$turn} { clockwise 180 }
    centre_selection $x $y
    select clear
}

# top plate of a MIM (side c, centre x y) out to the left on fourth metal, down to a track at yt;
# the landing keeps 1.34 um from the MIM and 1.2 um from its bottom plate
proc mimtop {c x y yt} {
    set xi [expr {$x - $c / 2.0 - 2.4}]
    wire m4 0.4 [expr {$x - $c / 2.0}] $yt $xi $yt
    v3 $xi $yt
    v2 $xi $yt
    pad m3 $xi $yt 0.6 0.6
    hit $yt $xi
    return $xi
}

# bottom plate of a MIM (side c, centre x) down to a track, beside the MIM
proc mimbottom {c x yt} {
    set x [expr {$x + $c / 2.0 + 0.2}]
    v2 $x $yt
    hit $yt $x
}

# Split buffer basq_buf
# Rows from the top: P1 (output stage and offset switches), P2 (loads and bias), N1 (bias
# mirrors), N2 (tail and folded cascode), N3 (output, auxiliary pair, switches) with the main
# pair in its deep n-well. Gates of a row face their gate group, stripes the other way.
proc draw_buf {} {
    load basq_buf
    set ends {}

    # P1
    set g1 [group 0 {PB AZ AZB}]
    set y1 [expr {[lowest $g1] - 0.45 - 1.92}]
    lappend ends [row 0 $y1 1 {mp7a pfet_01v8 2 1 12 mp7b pfet_01v8 2 1 12 sfbp pfet_01v8_lvt 1 0.35 1 sinp pfet_01v8_lvt 1 0.35 1 sanp pfet_01v8_lvt 0.42 0.35 1 sapp pfet_01v8_lvt 0.42 0.35 1}]
    set s1 [group [expr {$y1 - 1.92 - 0.45}] {OUT IN INN VDD AUXP AUXN VSS}]
    set s2 [group [expr {[lowest $s1] - 0.7}] {NMIR ST1 PCAS NCAS PB FB FA VDD}]

    # P2, turned over
    set y2 [expr {[lowest $s2] - 0.45 - 2.92}]
    lappend ends [row 0 $y2 -1 {mp1 pfet_01v8 2 1 5 mp3 pfet_01v8 4 0.5 1 mb4 pfet_01v8 2 1 1 mb3 pfet_01v8 2 1 1 mb5 pfet_01v8 0.42 2 1 md3 pfet_01v8 0.42 0.15 1 md4 pfet_01v8 0.42 0.15 1 mp4 pfet_01v8 4 0.5 1 mp2 pfet_01v8 2 1 5}]
    set g2 [group [expr {$y2 - 2.92 - 0.45}] {PB PCAS PDB}]
    set g3 [group [expr {[lowest $g2] - 0.7}] {NCAS IBIAS}]

    # N1
    set y3 [expr {[lowest $g3] - 0.45 - 1.895}]
    lappend ends [row 0 $y3 1 {mb0 nfet_01v8 2 4 4 mb1 nfet_01v8 2 4 1 mb2 nfet_01v8 2 4 1 mb6 nfet_01v8 0.42 4 1 mta nfet_01v8 2 4 2}]
    set s3 [group [expr {$y3 - 1.895 - 0.45}] {VSS IBIAS PB PCAS NCAS TAILA}]
    set s4 [group [expr {[lowest $s3] - 0.7}] {TX TAILM SA SB ST1 NMIR VSS}]

    # N2, turned over
    set y4 [expr {[lowest $s4] - 0.45 - 3.395}]
    lappend ends [row 0 $y4 -1 {mt nfet_01v8 2 4 5 mtc nfet_01v8_lvt 5 1 4 mn3 nfet_01v8 2 1 1 mn4 nfet_01v8 2 1 1 mn5 nfet_01v8 1 1 1 mn6 nfet_01v8 1 1 1}]
    set g4 [group [expr {$y4 - 3.395 - 0.45}] {IBIAS NCAS NMIR}]
    # the input track lies between INN and PD. Next to AZ it took 1.7 fF more from AZ than AZ_B.
    set g5 [group [expr {[lowest $g4] - 0.7}] {ST1 AZ AZB INN IN PD AUXP AUXN VSS}]

    # N3, and the main pair in its own p-well: ABBA, the B half mirrored
    set y5 [expr {[lowest $g5] - 0.45 - 3.395}]
    set xe [row 0 $y5 1 {mn7 nfet_01v8_lvt 5 0.5 4 ma1 nfet_01v8_lvt 0.42 2 1 ma2 nfet_01v8_lvt 0.42 2 1 md0 nfet_01v8 0.42 0.15 1 md1 nfet_01v8 0.42 0.15 1 md2 nfet_01v8 0.42 0.15 1 sfbn nfet_01v8_lvt 1 0.15 1 sinn nfet_01v8_lvt 1 0.15 1 sann nfet_01v8_lvt 0.42 0.15 1 sapn nfet_01v8_lvt 0.42 0.15 1}]
    set unit [moswidth 1 1]
    set yd [expr {$y5 - 3.3}]
    set xd [expr {$xe + 3.5}]
    mos m1a nfet_01v8_lvt 5 1 1 [expr {$xd + 0.5 * $unit}] $yd 1
    mos m2a nfet_01v8_lvt 5 1 1 [expr {$xd + 1.5 * $unit}] $yd 1
    mos m2b nfet_01v8_lvt 5 1 1 [expr {$xd + 2.5 * $unit}] $yd 1 -1
    mos m1b nfet_01v8_lvt 5 1 1 [expr {$xd + 3.5 * $unit}] $yd 1 -1
    set s5 [group [expr {$yd - 2.5 - 0.155 - 0.45}] {OUT IN INN TAILM FB FA TAILA NCAS IBIAS VDD AUXP AUXN VSS ST1 CZ}]

    # deep n-well: ring 1.43 um wide, 1.03 um of it inside
    set dx1 [expr {$xd - 1.6}]
    set dx2 [expr {$xd + 4 * $unit + 1.6}]
    set dy1 [expr {$yd - 3.395 - 1.6}]
    set dy2 [expr {$yd + 3.395 + 1.6}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.03}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx2 - 1.03}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.03}]
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.03}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    set xt [expr {$dx1 + 0.3}]
    set yt [expr {$dy1 + 0.3}]
    rect nsubdiff [expr {$xt - 0.205}] [expr {$yt - 0.205}] [expr {$xt + 0.205}] [expr {$yt + 0.205}]
    pad nsc $xt $yt 0.17 0.17
    pad li $xt $yt 0.33 0.33
    pad mcon $xt $yt 0.17 0.17
    pad m1 $xt $yt 0.29 0.29
    wire m1 0.23 $xt $yt $xt [dict get $s5 VDD]
    v1 $xt [dict get $s5 VDD]
    hit [dict get $s5 VDD] $xt

    # P1 wiring
    foreach d {mp7a mp7b} {
        gate $d [dict get $g1 PB] 5
        sd $d 0 [dict get $s1 VDD]
        sd $d 1 [dict get $s1 OUT]
    }
    foreach {d g s t} {sfbp AZ INN OUT sinp AZB INN IN sanp AZB AUXN OUT sapp AZB AUXP IN} {
        gate $d [dict get $g1 $g]
        sd $d 0 [dict get $s1 $s]
        sd $d 1 [dict get $s1 $t]
    }
    foreach d {mp7a mp7b sfbp sinp sanp sapp} { body $d [dict get $s1 VDD] }

    # P2 wiring
    foreach {d g s t} {mp1 PB VDD FA mp3 PCAS FA ST1 mb4 PB VDD PB mb3 PB VDD NCAS mb5 PCAS VDD PCAS md3 PDB VDD PB md4 PDB VDD PCAS mp4 PCAS FB NMIR mp2 PB VDD FB} {
        gate $d [dict get $g2 $g]
        sd $d 0 [dict get $s2 $s]
        sd $d 1 [dict get $s2 $t]
        body $d [dict get $s2 VDD]
    }

    # N1 wiring
    foreach {d g s t} {mb0 IBIAS VSS IBIAS mb1 IBIAS VSS PB mb2 IBIAS VSS PCAS mb6 NCAS VSS NCAS mta IBIAS VSS TAILA} {
        gate $d [dict get $g3 $g]
        sd $d 0 [dict get $s3 $s]
        sd $d 1 [dict get $s3 $t]
        body $d [dict get $s3 VSS]
    }

    # N2 wiring
    foreach {d g s t} {mt IBIAS VSS TX mtc IBIAS TX TAILM mn3 NCAS SA ST1 mn4 NCAS SB NMIR mn5 NMIR VSS SA mn6 NMIR VSS SB} {
        gate $d [dict get $g4 $g]
        sd $d 0 [dict get $s4 $s]
        sd $d 1 [dict get $s4 $t]
        body $d [dict get $s4 VSS]
    }

    # N3 wiring
    foreach {d g s t} {mn7 ST1 VSS OUT ma1 AUXP TAILA FA ma2 AUXN TAILA FB md0 PD VSS IBIAS md1 PD VSS NCAS md2 PD VSS ST1 sfbn AZB INN OUT sinn AZ INN IN sann AZ AUXN OUT sapn AZ AUXP IN} {
        gate $d [dict get $g5 $g]
        sd $d 0 [dict get $s5 $s]
        sd $d 1 [dict get $s5 $t]
        body $d [dict get $s5 VSS]
    }
    foreach {d g t} {m1a IN FA m2a INN FB m2b INN FB m1b IN FA} {
        gate $d [dict get $g5 $g]
        sd $d 0 [dict get $s5 TAILM]
        sd $d 1 [dict get $s5 $t]
        body $d [dict get $s5 TAILM]
    }

    # nulling resistor under the channel
    set yr [expr {[lowest $s5] - 1.6}]
    set xr 12.0
    resistor rz 0.35 14 $xr $yr
    foreach {x n} [list [expr {$xr - 8.0}] ST1 [expr {$xr + 8.0}] CZ] {
        v1 $x $yr
        wire m1 0.23 $x $yr $x [dict get $s5 $n]
        v1 $x [dict get $s5 $n]
        hit [dict get $s5 $n] $x
    }

    # capacitors over N2 and N3: CC, then the two storage capacitors
    set yc [expr {([dict get $s5 OUT] + [lowest $s5]) / 2.0}]
    set xc 10.0
    mim cc 13 $xc $yc
    mimtop 13 $xc $yc [dict get $s5 OUT]
    mimbottom 13 $xc [dict get $s5 CZ]
    set xn [expr {$xc + 6.5 + 0.93 + 1.2 + 0.6 + 2.4 + 4.925}]
    mim can 9.85 $xn $yc
    mimtop 9.85 $xn $yc [dict get $s5 AUXN]
    mimbottom 9.85 $xn [dict get $s5 VSS]
    set xp [expr {$xn + 4.925 + 0.93 + 1.2 + 0.6 + 2.4 + 4.925}]
    mim cap 9.85 $xp $yc
    mimtop 9.85 $xp $yc [dict get $s5 AUXP]
    mimbottom 9.85 $xp [dict get $s5 VSS]

    # risers: bias, internal and storage nets on the left (AUXP and AUXN between VSS and VDD),
    # signal and control nets on the right
    set x -0.6
    foreach n {VSS AUXP AUXN VDD PB PCAS NCAS IBIAS NMIR ST1 TAILA TAILM} {
        set ys {}
        foreach g [list $g1 $s1 $s2 $g2 $g3 $s3 $s4 $g4 $g5 $s5] {
            if {[dict exists $g $n]} { lappend ys [dict get $g $n] }
        }
        riser $x $ys
        set rx($n) $x
        set x [expr {$x - 0.6}]
    }
    set x [expr {max($xd + 4 * $unit + 3.0, [tcl::mathfunc::max {*}$ends] + 1.0)}]
    foreach n {FA FB OUT IN INN AZ AZB PD PDB} {
        set ys {}
        foreach g [list $g1 $s1 $s2 $g2 $g3 $s3 $s4 $g4 $g5 $s5] {
            if {[dict exists $g $n]} { lappend ys [dict get $g $n] }
        }
        riser $x $ys
        set rx($n) $x
        set x [expr {$x + 0.6}]
    }

    # storage nodes: AUXP and AUXN share one extent in every group, between two quiet tracks
    # of the same extent, so that what couples into one couples into the other
    global track
    foreach {g above below} [list $s1 VDD VSS $g5 PD VSS $s5 VDD VSS] {
        set keys {}
        foreach n [list $above AUXP AUXN $below] { lappend keys [format %.3f [dict get $g $n]] }
        set a {}
        set b {}
        foreach key $keys {
            lappend a [lindex $track($key) 0]
            lappend b [lindex $track($key) 1]
        }
        set a [tcl::mathfunc::min {*}$a]
        set b [tcl::mathfunc::max {*}$b]
        foreach key $keys { set track($key) [list $a $b] }
    }
    tracks

    foreach {n g} [list VSS $s5 VDD $s1 IBIAS $g3 IN $s1 OUT $s1 AZ $g1 AZB $g1] {
        pin $n m2 $rx($n) [dict get $g $n]
    }
    pin PD m2 $rx(PD) [dict get $g5 PD]
    pin PDB m2 $rx(PDB) [dict get $g2 PDB]
    save basq_buf

    # where the pair meets the buffer: riser x and track y of each port
    global bufport
    foreach {n g} [list VSS $s3 VDD $s1 IBIAS $g3 IN $s5 OUT $s1 AZ $g1 AZB $g1 PD $g5 PDB $g2] {
        set bufport($n) [list $rx($n) [dict get $g $n]]
    }
    set bufport(bottom) [list 0 [expr {min($yc - 6.7, $yr - 1.1)}]]
}

# Pair
# The array centre is the origin. The quarter cell holds one node's buffer, write and source
# switches and wiring, drawn for la (top left); lb, ra and rb are its turned and mirrored copies,
# so the four nodes see the same wires, vias and neighbours.

proc place {cell orient x y} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

set layout [dict create \
    tx 0 yla 0 xs -33.9 ywr 0 ysrc 0 xbus -29.5 xvdd -40.6 xvss -41.4 \
    ybvdd 0 xcore 6.4 xouter 18.4 ycore 6.0 youter 18.0 \
    xw0 -27.3 xr -26.8 xw1 -26.3 xl -25.8 xw2 -25.3 xlink -28.1]

# buffer port in pair coordinates
proc bp {n} {
    global bufport layout
    set ty [expr {[dict get $layout yla] - [lindex $bufport(IN) 1]}]
    return [list [expr {[dict get $layout tx] + [lindex $bufport($n) 0]}] [expr {$ty + [lindex $bufport($n) 1]}]]
}

proc draw_quarter {} {
    global layout
    dict with layout {}
    load basq_refquad
    global bufport
    place basq_buf "" $tx [expr {$yla - [lindex $bufport(IN) 1]}]
    lassign [bp IN] xin
    place basq_tg h $xs $ywr
    place basq_tg_src "" $xs $ysrc

    # node: top plate of the core unit out along the row gap to the channel beside the array,
    # where the top cell takes it down
    set ygap [expr {$ycore + 6.0}]
    wire m4 0.4 -8.0 [expr {$ycore + 4.5}] -8.0 $ygap
    wire m4 0.4 -8.0 $ygap $xl $ygap

    # node link from the buffer input to the channel: first metal between two VSS lines,
    # under a second-metal VSS plate, so that the bus, the supplies and the switch lines
    # above it see only the plate
    set x0 [expr {$xin + 1.47}]
    wire m2 0.26 $xin $yla $x0 $yla
    v1 $x0 $yla
    wire m1 0.23 $x0 $yla $xlink $yla
    v1 $xlink $yla
    set xd [expr {$xs - 6.4}]
    wire m1 0.23 [expr {$x0 - 0.1}] [expr {$yla - 0.5}] $xw0 [expr {$yla - 0.5}]
    wire m1 0.23 [expr {$x0 - 0.1}] [expr {$yla + 0.5}] [expr {$xd - 0.5}] [expr {$yla + 0.5}]
    wire m1 0.23 [expr {$xd + 0.5}] [expr {$yla + 0.5}] $xw0 [expr {$yla + 0.5}]
    rect m2 [expr {$x0 + 0.4}] [expr {$yla - 0.7}] [expr {$xlink - 0.4}] [expr {$yla + 0.7}]
    foreach x [list $xvss [expr {$xs + 4.0}]] {
        v1 $x [expr {$yla - 0.5}]
        v1 $x [expr {$yla + 0.5}]
    }
    v2 $xvss $yla

    # third-metal VSS between the bus and the node's rise in the top cell
    set xm [expr {($xbus + $xlink) / 2.0}]
    wire m3 0.3 $xm [expr {$yla - 1.0}] $xm [expr {$yla + 1.0}]
    v2 $xm $yla

    # write switch: B to the node, A to the bus. B drops on first metal beside the switch,
    # between VSS lines and under the plate, clear of the switch's gate tracks. The VSS line on
    # the switch's side rises to its VSS supply line, between B and the switch's EN riser.
    set xb [expr {$xs - 5.935}]
    wire m2 0.26 $xb [expr {$ywr + 2.3}] $xd [expr {$ywr + 2.3}]
    v1 $xd [expr {$ywr + 2.3}]
    wire m1 0.23 $xd [expr {$ywr + 2.3}] $xd $yla
    wire m1 0.23 [expr {$xd - 0.5}] [expr {$yla + 0.5}] [expr {$xd - 0.5}] [expr {$ywr + 1.9}]
    wire m1 0.23 [expr {$xd + 0.45}] [expr {$yla + 0.5}] [expr {$xd + 0.45}] [expr {$ywr + 2.9}]
    v1 [expr {$xd + 0.45}] [expr {$ywr + 2.9}]
    rect m2 [expr {$xd - 0.75}] [expr {$yla + 0.5}] [expr {$xd + 0.45}] [expr {$ywr + 1.4}]
    v1 [expr {$xd - 0.5}] [expr {$yla + 2.0}]
    v1 [expr {$xd + 0.45}] [expr {$yla + 2.0}]
    set xa [expr {$xs + 5.935}]
    v2 $xa [expr {$ywr + 3.5}]
    wire m3 0.3 $xa [expr {$ywr + 3.5}] $xbus [expr {$ywr + 3.5}]

    # source switch: A from the buffer output riser, B to the bus
    lassign [bp OUT] xout
    set ya [expr {$ysrc + 3.5}]
    wire m2 0.26 [expr {$xs - 4.165}] $ya $xout $ya
    v1 $xout $ya
    set xb [expr {$xs + 4.165}]
    v2 $xb [expr {$ysrc + 2.9}]
    wire m3 0.3 $xb [expr {$ysrc + 2.9}] $xbus [expr {$ysrc + 2.9}]
    wire m3 0.3 $xbus 0 $xbus [expr {$ysrc + 2.9}]

    # supplies of the switches
    foreach {y x0 x1} [list [expr {$ywr + 4.1}] [expr {$xs - 5.6}] $xvdd [expr {$ysrc + 5.3}] [expr {$xs - 3.9}] $xvdd \
            [expr {$ywr + 2.9}] [expr {$xs - 5.6}] $xvss [expr {$ysrc + 2.3}] [expr {$xs - 3.9}] $xvss] {
        wire m2 0.26 $x0 $y $x1 $y
        v2 $x1 $y
    }
    wire m3 0.3 $xvdd 0 $xvdd $ybvdd
    v2 $xvdd $ybvdd
    wire m3 0.3 $xvss 0 $xvss [expr {$ybvdd + 0.8}]
    v3 $xvss 24.0
    v2 $xvss [expr {$ybvdd + 0.8}]
    wire m2 0.26 $xvss [expr {$ybvdd + 0.8}] 0 [expr {$ybvdd + 0.8}]

    # buffer supplies: VDD up to the supply line, VSS down to the mirror axis
    lassign [bp VDD] x y
    v2 $x $y
    wire m3 0.3 $x $y $x $ybvdd
    v2 $x $ybvdd
    wire m2 0.26 $x $ybvdd 0 $ybvdd
    lassign [bp VSS] x y
    v2 $x $y
    wire m3 0.3 $x $y $x 0
    v2 $x 0
    v2 $xvss 0
    wire m2 0.26 $x 0 $xvss 0

    # capacitor bottom plates: from the contact of the corner unit to the switch supply
    set xc [expr {-$xouter + 5.67}]
    wire m4 0.4 $xc [expr {$youter + 4.9}] $xc 24.0
    wire m4 0.4 $xc 24.0 $xvss 24.0

    # control lines: stubs to the right of the buffer, then third metal up
    set k 0
    foreach n {AZ AZB PD PDB} {
        lassign [bp $n] x y
        set xk [expr {$tx + [lindex $bufport(PDB) 0] + 0.63 + 0.8 * $k}]
        wire m2 0.26 $x $y $xk $y
        v2 $xk $y
        incr k
    }
    save basq_refquad
}

# MIM array: 4 x 4 units, la and lb on one diagonal of the core, ra and rb on the other, a
# ring of dummies with both plates on VSS. Units right of the axis are turned, so that the
# array is mirror symmetric and each node unit is the other's image through the centre.
proc draw_array {} {
    global layout
    dict with layout {}
    set xs [list -$xouter -$xcore $xcore $xouter]
    set ys [list -$youter -$ycore $ycore $youter]
    set core {1,2 la 2,1 lb 1,1 ra 2,2 rb}
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            set turn [expr {$i >= 2}]
            if {[dict exists $core $i,$j]} {
                mim c[dict get $core $i,$j] 10 $x $y $turn
            } else {
                mim cd$i$j 10 $x $y $turn
                # dummy: top plate to its own bottom-plate contact
                set s [expr {$turn ? -1 : 1}]
                rect m4 [expr {$x + $s * 3.9}] [expr {$y - 1.0}] [expr {$x + $s * 5.6}] [expr {$y + 1.0}]
            }
        }
    }
    # VSS on fourth metal between the top plates of la and ra (lb and rb), joining the
    # bottom-plate contacts of the two units. The other sides of each core unit already face
    # a contact strip or a dummy.
    set xk [expr {$xcore - 5.67}]
    both m4 0.4 [expr {-$xcore - 6.2}] 0 -$xk 0
    both m4 0.32 -$xk -1.2 -$xk 1.2

    # one bottom plate under the whole array
    set xe [expr {$xouter + 5.93}]
    set ye [expr {$youter + 5.2}]
    rect m3 -$xe -$ye $xe $ye
}

# a wire and its image through the array centre: layer, width, points
proc both {layer w args} {
    for {set k 0} {$k + 3 < [llength $args]} {incr k 2} {
        lassign [lrange $args $k [expr {$k + 3}]] x1 y1 x2 y2
        wire $layer $w $x1 $y1 $x2 $y2
        wire $layer $w [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
    }
}

proc bothvia {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] [expr {-$y}]
}

# Third-metal line from a gate at (x y0) to y1 with a hop on fourth metal d from the gate, so that
# the long line is not joined to the gate until fourth metal is etched (antenna ratio)
proc hopline {x y0 y1 d} {
    set s [expr {$y1 > $y0 ? 1 : -1}]
    set ya [expr {$y0 + $s * $d}]
    set yb [expr {$ya + $s * 1.5}]
    wire m3 0.3 $x $y0 $x $ya
    wire m4 0.4 $x $ya $x $yb
    wire m3 0.3 $x $yb $x $y1
    v3v $x $ya
    v3v $x $yb
}

# Channel beside the array, on the left and at its image on the right. la and ra run down it on
# first metal between VSS lines (ra outside, la inside), under a second-metal VSS plate, and
# leave it on first metal at y = 25 and -25 (la) and 37.5 and -37.5 (ra) to their share-switch
# pins, each between VSS lines and under the plate. la crosses ra on third metal over the plate,
# and ra's top plate reaches it on fourth metal, so that no two nodes and no switched net face
# each other.
proc draw_channel {} {
    global layout
    dict with layout {}

    # node lines and their exits: la to HLN.A and HLP.B, ra to HRN.A and HRP.B
    both m1 0.23 $xl -25.0 $xl 25.0
    both m1 0.23 $xr -37.5 $xr 37.5
    set exits [list $xl 25.0 4.6 $xl -25.0 -13.4 $xr 37.5 -13.4 $xr -37.5 4.6]
    foreach {x y xp} $exits {
        both m1 0.23 $x $y $xp $y
        bothvia v1 $xp $y
    }

    # VSS lines: beside the verticals, then beside each exit
    both m1 0.23 $xw0 -38.0 $xw0 [expr {-$yla - 0.5}]
    both m1 0.23 $xw0 [expr {-$yla + 0.5}] $xw0 38.0
    both m1 0.23 $xw1 -37.0 $xw1 37.0
    both m1 0.23 $xw2 -24.5 $xw2 24.5
    foreach {y xa xb} [list 24.5 $xw2 4.1 25.5 $xw1 4.1 -24.5 $xw2 -13.9 -25.5 $xw1 -13.9 \
            37.0 $xw1 -13.9 38.0 $xw0 -13.9 -37.0 $xw1 4.1 -38.0 $xw0 4.1] {
        both m1 0.23 $xa $y $xb $y
    }

    # VSS plate over the channel and the exits, tied to the switch VSS line on the axis
    set xp0 [expr {$xw0 - 0.2}]
    set xp1 [expr {$xw2 + 0.25}]
    foreach {x0 y0 x1 y1} [list $xp0 -38.2 $xp1 38.2 $xp0 24.3 4.15 25.7 $xp0 -25.7 -13.85 -24.3 \
            $xp0 36.8 -13.85 38.2 $xp0 -38.2 4.15 -36.8] {
        rect m2 $x0 $y0 $x1 $y1
        rect m2 [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
    }
    both m2 0.26 $xvss 0 $xp0 0
    foreach x [list $xw0 $xw1 $xw2] {
        foreach y {0 20.0 -20.0} { bothvia v1 $x $y }
    }

    # la: up from its link to third metal, over ra, and down to its line through a hole in
    # the plate. Its top plate comes down onto the same point.
    set y1 [expr {$yla + 1.0}]
    foreach {x y} [list $xl $y1 $xr [expr {-$y1}]] {
        hole m2 $x $y 0.35
        hole m2 [expr {-$x}] [expr {-$y}] 0.35
    }
    bothvia v2 $xlink $yla
    both m3 0.3 $xlink $yla $xl $yla $xl $y1
    foreach kind {v3 v2 v1} { bothvia $kind $xl $y1 }

    # ra: its link goes on in first metal, its top plate comes over la on fourth metal
    both m1 0.23 $xlink -$yla $xr -$yla
    both m4 0.4 $xl -$y1 $xr -$y1
    bothvia v3 $xr -$y1
    pad m3 $xr -$y1 0.6 0.6
    pad m3 [expr {-$xr}] $y1 0.6 0.6
    foreach kind {v2 v1} { bothvia $kind $xr -$y1 }
}

proc draw_top {} {
    global layout bufport
    dict with layout {}
    load basq_refpair
    draw_array
    place basq_refquad "" 0 0
    place basq_refquad h 0 0
    place basq_refquad v 0 0
    place basq_refquad 180 0 0

    # share switches: the NMOS half above the array, the PMOS half at its image below, turned,
    # so that la and lb (ra and rb) get the same wires and the same sides of the same devices
    foreach {sw block x y} {HL L 9.0 27.5 HR R -9.0 40.0} {
        place basq_tgn "" $x $y
        place basq_tgp 180 [expr {-$x}] [expr {-$y}]

        # supplies away from the array: VSS of the NMOS half up to the VSS line, VDD of the PMOS
        # half down to the VDD line, along image paths
        v2 $x [expr {$y - 1.9}]
        wire m3 0.3 $x [expr {$y - 1.9}] $x [expr {$ybvdd + 0.8}]
        v2 $x [expr {$ybvdd + 0.8}]
        v2 [expr {-$x}] [expr {1.9 - $y}]
        wire m3 0.3 [expr {-$x}] [expr {1.9 - $y}] [expr {-$x}] -$ybvdd
        v2 [expr {-$x}] -$ybvdd
        set gate($sw) [list [expr {$x - 2.5}] [expr {$y + 2.4}] [expr {$x + 2.5}] [expr {$y + 1.8}]]
        set image($sw) [list [expr {-$y - 1.8}] [expr {-$y - 2.4}]]
        set yhop($block) [expr {$y + 6.0}]
        set yinner($block) [expr {$y + 1.8}]
    }
    draw_channel

    # block lines (AZ, AZ_B, PD, PD_B and the share gates): LEFT from its top end over the top
    # to the right edge and back under the bottom to its image, RIGHT the other way round
    set lines {}
    set k 0
    foreach n {AZ AZB PD PDB} {
        lassign [bp $n] x y
        set xk [expr {$tx + [lindex $bufport(PDB) 0] + 0.63 + 0.8 * $k}]
        lappend lines $n L $xk $y $n R [expr {-$xk}] $y
        incr k
    }
    lassign $gate(HL) x0 y0 x1 y1
    lappend lines SH L $x0 $y0 SHB L $x1 $y1
    lassign $gate(HR) x0 y0 x1 y1
    lappend lines SH R $x0 $y0 SHB R $x1 $y1

    # the gate tracks of the PMOS half are in the other order
    lassign $image(HL) yimg(SH,L) yimg(SHB,L)
    lassign $image(HR) yimg(SH,R) yimg(SHB,R)
    set count(L) 0
    set count(R) 0
    foreach {n block xa ya} $lines {
        set k $count($block)
        incr count($block)
        set s [expr {$block eq "L" ? 1 : -1}]
        set yt [expr {$ybvdd + ($block eq "L" ? 1.6 : 5.2) + 0.6 * $k}]
        set far [expr {$s * (7.7 - $tx + 0.8 * $k)}]
        set yb [expr {-$ya}]
        set hop 1.0
        set hopb 1.0
        if {$n in {SH SHB}} {
            set yb $yimg($n,$block)
            v2 $xa $ya
            v2 [expr {-$xa}] $yb
            # both gate lines of a share switch start on third metal over the inner track, so
            # that A and B see equal lengths of each, and hop at one height beyond the second row
            wire m3 0.3 $xa $ya $xa $yinner($block)
            wire m3 0.3 [expr {-$xa}] $yb [expr {-$xa}] [expr {-$yinner($block)}]
            set hop [expr {$yhop($block) - $ya}]
            set hopb [expr {$yb + $yhop($block)}]
        }
        hopline $xa $ya $yt $hop
        v2 $xa $yt
        wire m2 0.26 $xa $yt $far $yt
        v2 $far $yt
        wire m3 0.3 $far $yt $far -$yt
        v2 $far -$yt
        wire m2 0.26 $far -$yt [expr {-$xa}] -$yt
        v2 [expr {-$xa}] -$yt
        hopline [expr {-$xa}] $yb -$yt $hopb
        set line($n,$block) [list $far $yt]
    }

    # ports, in the order of the schematic
    set wr [list $xs [expr {$ywr - 2.3}] $xs [expr {$ywr + 7.8}]]
    set src [list $xs [expr {$ysrc - 2.3}] $xs [expr {$ysrc + 10.0}]]
    set out [list [expr {$xs - 6.0}] [expr {$ysrc + 3.5}]]
    set quarters {LA 1 1 LB -1 -1 RA 1 -1 RB -1 1}
    pin BUS_T m3 $xbus 5.0
    pin BUS_B m3 [expr {-$xbus}] -5.0
    foreach {q sx sy} $quarters {
        pin OUT_$q m2 [expr {$sx * [lindex $out 0]}] [expr {$sy * [lindex $out 1]}]
    }
    foreach {q sx sy} $quarters {
        pin WR_$q m2 [expr {$sx * [lindex $wr 0]}] [expr {$sy * [lindex $wr 1]}]
        pin WR_${q}_B m2 [expr {$sx * [lindex $wr 2]}] [expr {$sy * [lindex $wr 3]}]
    }
    foreach {q sx sy} $quarters {
        pin SRC_$q m2 [expr {$sx * [lindex $src 0]}] [expr {$sy * [lindex $src 1]}]
        pin SRC_${q}_B m2 [expr {$sx * [lindex $src 2]}] [expr {$sy * [lindex $src 3]}]
    }
    foreach {n block port} {SH L SH_L SHB L SH_L_B SH R SH_R SHB R SH_R_B} {
        lassign $line($n,$block) x y
        pin $port m2 [expr {$x - ($x > 0 ? 1.0 : -1.0)}] $y
    }
    foreach {n block port} {AZ L AZ_L AZB L AZ_L_B AZ R AZ_R AZB R AZ_R_B PD L PD_L PDB L PD_L_B PD R PD_R PDB R PD_R_B} {
        lassign $line($n,$block) x y
        pin $port m2 [expr {$x - ($x > 0 ? 1.0 : -1.0)}] $y
    }
    lassign [bp IBIAS] x y
    foreach {q sx sy} $quarters {
        pin IB_$q m2 [expr {$sx * $x}] [expr {$sy * $y}]
    }
    pin VDD m2 -60.0 $ybvdd
    pin VSS m3 $xvss 5.0
    save basq_refpair
}

draw_tg
draw_tg_src
draw_share_half basq_tgn nfet_01v8_lvt 0.35 EN ENB VSS ENB
draw_share_half basq_tgp pfet_01v8_lvt 0.5 ENB EN VDD EN
draw_buf
# buffer as close to the switch supplies as its control stubs allow, 1.3 um off the axis;
# the node runs on the level of its input track, the switches above it
dict set layout tx [expr {[dict get $layout xvss] - 3.67 - [lindex $bufport(PDB) 0]}]
dict set layout yla [expr {[lindex $bufport(IN) 1] - [lindex $bufport(bottom) 1] + 1.3}]
dict set layout ywr [expr {[dict get $layout yla] + 3.5}]
dict set layout ysrc [expr {[dict get $layout yla] + 15.5}]
# supply line 2 um above the buffer
dict set layout ybvdd [expr {[dict get $layout yla] - [lindex $bufport(IN) 1] + 2.0}]
draw_quarter
draw_top
writeall force
gds write basq_refpair.gds
quit -noprompt
