# strongarm: PMOS-input StrongARM comparator, drawn from the kit's generators.
# Devices stand in rows with vertical gates. A row's gates reach a channel of
# metal2 tracks on one side of it and its sources and drains a channel on the
# other side, and neighbouring rows share a channel; a device reaches its
# tracks by straight metal1 stubs and via1. Nets that appear in several
# channels are joined by vertical metal3 trunks. Metal1 is only vertical,
# metal2 only horizontal and metal3 only vertical. Placed and wired by
# explicit coordinates in um; writes build/gds/strongarm.gds.
drc off
snap internal

source layout/lib/rows.tcl

load strongarm -silent

# FLOORPLAN
# From the top: gate channel gP1, the pair row P1 (gates up), channel C1 that
# P1's drains share with the sources and drains of the latch PMOS row P2
# (gates down), channel C2 that P2's gates share with the drains of the NMOS
# row N1 (gates down; its OUTP and OUTN reach tracks of their own below
# P2's, joined by the trunks), and N1's gate channel gN1. P1 and P2 stand in one
# n-well inside an n-tap ring, N1 inside a substrate ring. The centre line
# x = 0 is the axis of symmetry of every matched group. DP and DN run straight
# from the pair to the latch PMOS in metal1. In each channel the two nets of a
# matched pair have empty slots beside them and tracks of one supply as their
# next neighbours (side by side, OUTP and OUTN coupled 9.6 fF; with supply
# tracks right beside them their load stayed as large), and their stubs cross
# the same tracks.
set rowtop(P1) 0.0
set rowbot(P2) -21.8
set rowbot(N1) -37.7
array set chanof {gP1 gP1 sP1 C1 sP2 C1 gP2 C2 sN1 C2 gN1 gN1}
channel gP1 4.5 {PB CLKC CLKB VDD INP INN VDD:2}
channel C1 -6.7 {CLKB CLKBD TAIL SRC VDD - DP - DN - VDD:2 - OUTP - OUTN - VDD:3}
channel C2 -22.6 {VDD - OUTN - OUTP - VDD:4 VSS:2 - DP - DN - VSS:3 - OUTP:2 - OUTN:2 - VSS CLKB CLKBD}
channel gN1 -38.5 {VSS:2 - OUTN - OUTP - VSS CLKBD CLKB CLKC}
deep gP1 {INP INN} up
deep C1 {DP DN} down
deep C1 {DP DN} up
deep C1 {OUTP OUTN} up
deep C2 {OUTN OUTP} down
deep C2 {OUTP:2 OUTN:2} up
deep C2 {DP DN} up
deep gN1 {OUTN OUTP} down

# INPUT PAIR: dummy A B dummy B A dummy, low-vt units of 6/1. M1 is A, M2 is B.
# A's drains face B's drains, and the other strips of A and of B each face a
# dummy, so DP and DN (and in P2 OUTP and OUTN) have like neighbours.
set p 2.0
fet XD1 pfet_01v8_lvt 6 1 -6.0 P1 VDD VDD VDD
fet XM1a pfet_01v8_lvt 6 1 -4.0 P1 TAIL DP INP
fet XM2a pfet_01v8_lvt 6 1 -2.0 P1 DN TAIL INN
fet XD0 pfet_01v8_lvt 6 1 0.0 P1 VDD VDD VDD
fet XM2b pfet_01v8_lvt 6 1 2.0 P1 TAIL DN INN
fet XM1b pfet_01v8_lvt 6 1 4.0 P1 DP TAIL INP
fet XD2 pfet_01v8_lvt 6 1 6.0 P1 VDD VDD VDD
# source switch, tail and clock PMOS beside the pair, in fingers of the row's height
foreach i {0 1 2 3} {
    fet XMS$i pfet_01v8 5 0.15 [expr {8.4 + 1.2 * $i}] P1 VDD SRC CLKB
}
foreach i {0 1 2 3 4 5 6 7 8 9} {
    fet XMT$i pfet_01v8 6 0.5 [expr {13.6 + 1.5 * $i}] P1 SRC TAIL PB
}
fet XMCKP pfet_01v8 1.68 0.15 28.8 P1 VDD CLKB CLKC
fet XMDP pfet_01v8 0.84 0.15 30.0 P1 VDD CLKBD CLKC

# LATCH PMOS: the same plan in units of 5/0.5 low-vt, under the pair with
# their DP and DN strips in line with the pair's. M3 is A, M4 is B. The
# dummies stand as far from OUTP as from OUTN.
fet XD3 pfet_01v8_lvt 5 0.5 -6.0 P2 VDD:3 VDD:3 VDD
fet XM3a pfet_01v8_lvt 5 0.5 -3.75 P2 OUTP DP OUTN
fet XM4a pfet_01v8_lvt 5 0.5 -2.25 P2 DN OUTN OUTP
fet XD7 pfet_01v8_lvt 5 0.5 0.0 P2 VDD:3 VDD:3 VDD
fet XM4b pfet_01v8_lvt 5 0.5 2.25 P2 OUTN DN OUTP
fet XM3b pfet_01v8_lvt 5 0.5 3.75 P2 DP OUTP OUTN
fet XD4 pfet_01v8_lvt 5 0.5 6.0 P2 VDD:3 VDD:3 VDD

# NMOS ROW: dummy A B MR3 MR1 MR2 MR4 B A dummy, then the clock NMOS.
# M5 is A, M6 is B, low-vt units of 1/0.5; the resets sit at the centre.
fet XD5 nfet_01v8_lvt 1 0.5 -7.6 N1 VSS VSS VSS
fet XM5a nfet_01v8_lvt 1 0.5 -5.6 N1 VSS OUTP:2 OUTN
fet XM6a nfet_01v8_lvt 1 0.5 -3.6 N1 OUTN:2 VSS OUTP
fet XMR3 nfet_01v8 0.42 0.15 -2.0 N1 OUTP:2 VSS CLKB
fet XMR1 nfet_01v8 1.5 0.5 -0.8 N1 VSS DP CLKBD
fet XMR2 nfet_01v8 1.5 0.5 0.8 N1 DN VSS CLKBD
fet XMR4 nfet_01v8 0.42 0.15 2.0 N1 VSS OUTN:2 CLKB
fet XM6b nfet_01v8_lvt 1 0.5 3.6 N1 VSS OUTN:2 OUTP
fet XM5b nfet_01v8_lvt 1 0.5 5.6 N1 OUTP:2 VSS OUTN
fet XD6 nfet_01v8_lvt 1 0.5 7.6 N1 VSS VSS VSS
fet XMCKN nfet_01v8 0.84 0.15 10.0 N1 VSS CLKB CLKC
fet XMDN nfet_01v8 0.42 1.3 11.6 N1 VSS CLKBD CLKC

# TRUNKS (metal3), matched nets mirrored about x = 0. The DP and DN trunks
# stand between A and B, where the layout below them is the same on both
# sides; the OUTP and OUTN trunks stand outside the rows. Inside, at x = -1
# and 1, they left -5.6 mV of offset at tt on the extracted cell of an
# earlier sizing, and outside +1.4 mV.
trunkpair DP -3.0 DN 3.0 {C1 C2}
trunkpair OUTP -9.2 OUTN 9.2 {C1 C2 gN1}
trunk CLKB 31.6 {gP1 C1 C2 gN1}
trunk CLKBD 32.4 {C1 C2 gN1}
trunk CLKC 33.2 {gP1 gN1}
trunk VDD -11.0 {gP1 C1 C2}
trunk VSS -12.0 {C2 gN1}
# INP and INN are wired in gP1 alone; their ports get short trunks of their own.
trunk INP -8.0 {gP1}
trunk INN 8.0 {gP1}
trunk PB 30.8 {gP1}

# equal spans for matched tracks and the supply tracks beside them
match gP1 {INP INN VDD VDD:2}
match C1 {DP DN OUTP OUTN VDD VDD:2 VDD:3}
match C2 {OUTN OUTP DP DN OUTP:2 OUTN:2 VDD VDD:4 VSS:2 VSS:3 VSS}
match gN1 {OUTN OUTP VSS VSS:2}

draw_tracks

# WELL AND RINGS
# n-well over both PMOS rows with an n-tap ring on VDD; substrate ring on VSS.
# Channel C2 lies across the facing sides of the two rings.
set px1 -13.2; set px2 34.2
set py1 -23.0; set py2 5.2
rect nwell [expr {$px1 - 0.3}] [expr {$py1 - 0.3}] [expr {$px2 + 0.3}] [expr {$py2 + 0.3}]
ring nsubdiff nsubdiffcont $px1 $py1 $px2 $py2
set nx1 -13.2; set nx2 34.2
set ny1 -44.7; set ny2 -23.7
ring psubdiff psubdiffcont $nx1 $ny1 $nx2 $ny2
# ring ties: metal1 from the ring to the VDD and VSS trunks' tracks
mcon -12.6 [expr {$py2 - 0.205}]
rect metal1 -12.72 $trackY(gP1,VDD) -12.48 [expr {$py2 - 0.205}]
via1 -12.6 $trackY(gP1,VDD)
track gP1 VDD -12.6
mcon -12.6 [expr {$ny1 + 0.205}]
rect metal1 -12.72 [expr {$ny1 + 0.205}] -12.48 $trackY(gN1,VSS)
via1 -12.6 $trackY(gN1,VSS)
track gN1 VSS -12.6
draw_tracks

# PORTS on metal3, and the inner nets named for probes
pin VDD metal3 -11.0 $trackY(gP1,VDD)
pin VSS metal3 -12.0 $trackY(gN1,VSS)
pin INP metal3 -8.0 $trackY(gP1,INP)
pin INN metal3 8.0 $trackY(gP1,INN)
pin CLKC metal3 33.2 $trackY(gP1,CLKC)
pin PB metal3 30.8 $trackY(gP1,PB)
pin OUTP metal3 -9.2 $trackY(C2,OUTP)
pin OUTN metal3 9.2 $trackY(C2,OUTN)
pin DP metal3 -3.0 $trackY(C1,DP) 0
pin DN metal3 3.0 $trackY(C1,DN) 0
pin TAIL metal2 0.0 $trackY(C1,TAIL) 0
pin SRC metal2 12.0 $trackY(C1,SRC) 0

gds write build/gds/strongarm.gds
quit -noprompt
