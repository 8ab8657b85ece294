# HELPERS OF THE ROW CELLS (um on the 5 nm grid)
proc u {value} { return [expr {round($value * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# contact from a ring's local interconnect (0.33 wide) up to metal1
proc mcon {x y} {
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc pin {name layer x y {port 1}} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} { port make }
}

# Tap ring: a diffusion strip with its contact row and local interconnect.
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect $cont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# DEVICES
# Generated cells are cached by type, width, length and side of the gate
# contact. With the contact on top only, the channel of a generated device
# spans y from -W/2+s to W/2+s (s = -0.155 for nfet, -0.18 for pfet), and with
# it at the bottom only, the mirror image.
proc device {type w l flip} {
    global cells
    set key $type,$w,$l,$flip
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 topc [expr {!$flip}] botc $flip guard 0]
    }
    return $cells($key)
}

# fet NAME TYPE W L X ROW LEFT RIGHT GATE. In a row with a top line (rowtop)
# the diffusion tops sit on it, the gate goes up to the row's gate channel
# (chanof(gROW)) and the sources and drains down to its other channel
# (chanof(sROW)). In a row with a bottom line (rowbot) the diffusion bottoms
# sit on it, the gate goes down and the sources and drains up.
proc fet {name type w l x row left right gate} {
    global rowtop rowbot chanof
    set s [expr {[string match n* $type] ? 0.155 : 0.18}]
    set flip [info exists rowbot($row)]
    if {$flip} {
        set bot $rowbot($row)
        set yc [expr {$bot + $w / 2.0 - $s}]
        set ygate [expr {$bot - 0.2}]
        set ysd [expr {$bot + $w - 0.05}]
        set gdir down; set sddir up
    } else {
        set top $rowtop($row)
        set yc [expr {$top - $w / 2.0 + $s}]
        set ygate [expr {$top + 0.2}]
        set ysd [expr {$top - $w + 0.05}]
        set gdir up; set sddir down
    }
    box values 0 0 0 0
    getcell [device $type $w $l $flip] child 0 0 parent [u $x] [u $yc]
    identify $name
    set gchan $chanof(g$row); set schan $chanof(s$row)
    track $gchan $gate $x
    stub $x $ygate $gchan $gate $gdir
    set dx [expr {$l / 2.0 + 0.145}]
    foreach side [list -1 1] net [list $left $right] {
        set xs [expr {$x + $side * $dx}]
        track $schan $net $xs
        stub $xs $ysd $schan $net $sddir
    }
}

# Tracks: each channel lists its nets from top to bottom, 0.2 wide at a 0.6 pitch.
proc channel {name top nets} {
    global trackY
    set i 0
    foreach net $nets {
        # "-" keeps an empty slot
        if {$net ne "-"} { set trackY($name,$net) [expr {$top - 0.6 * $i}] }
        incr i
    }
}
proc track {chan net x} {
    global span trackY
    if {![info exists trackY($chan,$net)]} { error "no track for $net in $chan" }
    if {![info exists span($chan,$net)]} { set span($chan,$net) [list $x $x]; return }
    lassign $span($chan,$net) a b
    set span($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
proc stub {x y chan net dir} {
    global trackY vias reach
    set yt $trackY($chan,$net)
    lappend vias($chan,$net) $x
    # a matched net's stub runs on to its partner's track, so both cross the same tracks
    set ye $yt
    if {[info exists reach($chan,$net,$dir)]} { set ye $reach($chan,$net,$dir) }
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $ye, $yt)}] [expr {$x + 0.115}] [expr {max($y, $ye, $yt)}]
    via1 $x $yt
}
# deep CHAN NETS DIR: the stubs of these nets that run in direction DIR all
# reach the farthest of their tracks
proc deep {chan nets dir} {
    global trackY reach
    set ys {}
    foreach net $nets { lappend ys $trackY($chan,$net) }
    set y [expr {$dir eq "up" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
    foreach net $nets { set reach($chan,$net,$dir) $y }
}
proc draw_tracks {} {
    global span trackY
    foreach key [array names span] {
        lassign $span($key) a b
        set y $trackY($key)
        rect metal2 [expr {$a - 0.16}] [expr {$y - 0.1}] [expr {$b + 0.16}] [expr {$y + 0.1}]
    }
}
# A trunk joins the tracks of one net in the given channels, shield tracks
# (NET:2, NET:3, ...) included; it returns its extent.
proc trunk {net x chans {extent {}}} {
    global trackY vias
    set ys {}
    foreach chan $chans {
        foreach key [array names trackY $chan,*] {
            set name [lindex [split $key ,] 1]
            if {$name ne $net && ![string match $net:* $name]} continue
            track $chan $name $x
            via2 $x $trackY($key)
            # a via1 pad close by is joined to the via2 pad in full, leaving no notch
            if {[info exists vias($key)]} {
                foreach xv $vias($key) {
                    if {abs($xv - $x) < 0.8} {
                        set y $trackY($key)
                        rect metal2 [expr {min($xv - 0.16, $x - 0.2)}] [expr {$y - 0.2}] [expr {max($xv + 0.16, $x + 0.2)}] [expr {$y + 0.2}]
                    }
                }
            }
            lappend ys $trackY($key)
        }
    }
    set ys [lsort -real $ys]
    # at least 0.8 long, for the minimum metal3 area
    set low [expr {min([lindex $ys 0] - 0.2, [lindex $ys end] - 0.6)}]
    set high [expr {[lindex $ys end] + 0.2}]
    if {$extent ne ""} { lassign $extent low high }
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    return [list $low $high]
}
# The trunks of a matched pair cover the same height.
proc trunkpair {a xa b xb chans} {
    lassign [trunk $a $xa $chans] la ha
    lassign [trunk $b $xb $chans] lb hb
    set ext [list [expr {min($la, $lb)}] [expr {max($ha, $hb)}]]
    trunk $a $xa $chans $ext
    trunk $b $xb $chans $ext
}

# Matched tracks and the supply tracks beside them span the same x range,
# symmetric about x = 0 and set by the signal nets alone.
proc match {chan nets} {
    global span
    set m 0
    foreach net $nets {
        if {[regexp {^(VDD|VSS)} $net]} continue
        lassign $span($chan,$net) a b
        set m [expr {max($m, abs($a), abs($b))}]
    }
    foreach net $nets { track $chan $net [expr {-$m}]; track $chan $net $m }
}
