.subckt ref3t VDD VSS PD VREF

* CORE
* M3 is the kit's native device, because the 1.8 V devices pass only picoamps at Vgs = 0.
* The native device is binned only up to L = 0.9, so M3 is a stack of four with their gates on VG.
XM3D DRAIN VG TAP2 VSS sky130_fd_pr__nfet_03v3_nvt w=22.5 l=0.9 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ stack member, longest binned L
XM3C TAP2 VG TAP1 VSS sky130_fd_pr__nfet_03v3_nvt w=22.5 l=0.9 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ stack member, longest binned L
XM3B TAP1 VG TAP VSS sky130_fd_pr__nfet_03v3_nvt w=22.5 l=0.9 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ stack member, longest binned L
XM3 TAP VG VG VSS sky130_fd_pr__nfet_03v3_nvt w=22.5 l=0.9 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ W=22.5 for 15 nA at fs 0 C 1.4 V, settles the wait load in 48 us
XM2 VG VG VREF VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 $ W/L=500 against M1 puts VREF at its zero-TC point
XM1 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.16 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ L=0.16 where ss and ff shift VREF least, W=100 for 0.8% mismatch

* POWER-DOWN
XMH DRAIN PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 uA at ff and 85 C with 10 mV drop, L=0.5 for low leakage
XMC VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage far below M1's current

* C_REF
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ two 0.3 pF plates, 0.52 pF at cap low
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ref3t
