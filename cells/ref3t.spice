.subckt ref3t VDD VSS PD VREF

* CORE
* M3 is the kit's native device, because the 1.8 V devices pass only picoamps at Vgs = 0.
* The native device is binned only up to L = 0.9, so M3 is a stack of four with their gates on VG.
XM3D DRAIN VG TAP2 VSS sky130_fd_pr__nfet_03v3_nvt w=42 l=0.9 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ stack member, longest binned L
XM3C TAP2 VG TAP1 VSS sky130_fd_pr__nfet_03v3_nvt w=42 l=0.9 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ stack member, longest binned L
XM3B TAP1 VG TAP VSS sky130_fd_pr__nfet_03v3_nvt w=42 l=0.9 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ stack member, longest binned L
XM3 TAP VG VG VSS sky130_fd_pr__nfet_03v3_nvt w=42 l=0.9 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ W=42 for 29 nA at fs 0 C 1.4 V, settles the wait load in 44 us
XM2 VG VG VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ W/L=1000 from the zero-TC sweep, twice the area with M1
XM1 VREF VG VSS VSS sky130_fd_pr__nfet_01v8 w=206 l=0.16 nf=20 ad=29.87 as=32.857 pd=211.8 ps=232.98 $ L=0.16 where ss and ff shift VREF least, W=206 for about 0.48% VREF sigma and the tt VREF of W=200 at M3's larger current

* POWER-DOWN
XMH DRAIN PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 3.8 uA at ff and 85 C in triode with 32 mV across, L=0.5 for low leakage
XMC VREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage far below M1's current

* C_REF
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ two 0.3 pF plates, 0.52 pF at cap low
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ref3t
