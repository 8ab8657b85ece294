# srlatch: input buffers and NOR latch after the comparator, drawn from the
# kit's generators in two plain rows.
drc off
snap internal

source layout/lib/rows.tcl

load srlatch -silent

# FLOORPLAN
# One PMOS row in an n-well with its n-tap ring (gates down) over one NMOS row
# in a substrate ring (gates up); the two rows share the gate channel G
# between them, so S and R reach their gates by one track each. Sources and
# drains go up to sP and down to sN. The cell is a mirror image about x = 0
# with S and R, SB and RB, SS and RS, Q and QB exchanged: the S buffer and the
# NOR gate that makes QB on the left, their partners on the right, so that
# OUTP and OUTN of the comparator see like loads. Channels are palindromes of
# partner nets, with S and R at the middle of G.
set rowbot(P) 5.7
set rowtop(N) 0.0
array set chanof {gP G sP sP gN G sN sN}
channel sP 12.0 {SB SS QB QBM1 VDD QM1 Q RS RB}
channel G 4.9 {Q SS SB S R RB RS QB}
channel sN -1.1 {SB SS QB VSS Q RS RB}
foreach pair {{S R} {SB RB} {SS RS} {Q QB}} { deep G $pair up; deep G $pair down }
foreach pair {{SB RB} {SS RS} {QB Q} {QBM1 QM1}} { deep sP $pair up }
foreach pair {{SB RB} {SS RS} {QB Q}} { deep sN $pair down }

foreach {name x left right gate} {
    XMS1P -4.2 VDD SB S      XMS2P -3.0 VDD SS SB     XMBP2 -1.8 QB QBM1 SS    XMBP1 -0.6 QBM1 VDD Q
    XMQP1 0.6 VDD QM1 QB     XMQP2 1.8 QM1 Q RS       XMR2P 3.0 RS VDD RB      XMR1P 4.2 RB VDD R
} {
    fet $name pfet_01v8 0.84 0.15 $x P $left $right $gate
}
foreach {name x left right gate} {
    XMS1N -4.2 VSS SB S      XMS2N -3.0 VSS SS SB     XMBN1 -1.8 VSS QB SS     XMBN2 -0.6 QB VSS Q
    XMQN2 0.6 VSS Q QB       XMQN1 1.8 Q VSS RS       XMR2N 3.0 RS VSS RB      XMR1N 4.2 RB VSS R
} {
    fet $name nfet_01v8 0.42 0.15 $x N $left $right $gate
}

# TRUNKS (metal3), mirrored; S and R need none
foreach {net x} {SB -3.6 SS -2.4 QB -1.2 Q 1.2 RS 2.4 RB 3.6} {
    trunk $net $x {sP G sN}
}
foreach pair {{S R} {SB RB} {SS RS} {Q QB}} { match G $pair }
foreach pair {{SB RB} {SS RS} {QB Q} {QBM1 QM1}} { match sP $pair }
foreach pair {{SB RB} {SS RS} {QB Q}} { match sN $pair }

# WELL AND RINGS
# The facing sides of the rings lie across channel G, which metal crosses.
set x1 -6.4; set x2 6.4
rect nwell [expr {$x1 - 0.3}] 4.23 [expr {$x2 + 0.3}] 13.0
ring nsubdiff nsubdiffcont $x1 4.53 $x2 12.7
ring psubdiff psubdiffcont $x1 -5.4 $x2 1.21
# ring ties on both sides
foreach x {-5.6 5.6} {
    mcon $x 12.495
    rect metal1 [expr {$x - 0.12}] $trackY(sP,VDD) [expr {$x + 0.12}] 12.495
    via1 $x $trackY(sP,VDD)
    track sP VDD $x
    mcon $x -5.195
    rect metal1 [expr {$x - 0.12}] -5.195 [expr {$x + 0.12}] $trackY(sN,VSS)
    via1 $x $trackY(sN,VSS)
    track sN VSS $x
}
draw_tracks

# PORTS
pin VDD metal2 -5.6 $trackY(sP,VDD)
pin VSS metal2 -5.6 $trackY(sN,VSS)
pin S metal2 -4.2 $trackY(G,S)
pin R metal2 4.2 $trackY(G,R)
pin Q metal3 1.2 $trackY(sP,Q)
pin QB metal3 -1.2 $trackY(sP,QB)

gds write build/gds/srlatch.gds
quit -noprompt
