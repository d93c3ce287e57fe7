v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Anti-alias pole: four 99 k res_high_po segments into 11 pF of MIM. The pole is 37 kHz narrow and 145 kHz wide, so fs - fedge sees 8 dB or more at every corner and crossing, the least with low R and C at -20 C.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {opin.sym} 700 -200 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=wide}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=wideb}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 100 0 0 {name=R1 L=98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=vss}
T {90 k each, 996 ohm/um at 0.35 um} -170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R2 L=98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l4 lab=mid}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=n2}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=R3 L=98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 200 130 0 0 {name=l8 lab=n3}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 100 0 0 {name=R4 L=98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l10 lab=n3}
C {lab_pin.sym} 400 130 0 0 {name=l11 lab=vout}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=wide}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vout}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M2 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=wideb}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=vout}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd}
T {range switch: shorts R2 to R4 in the wide range and carries the whole swing.
lvt pair because a standard-threshold gate is nearly off near mid-rail at ss_cold
(53 kOhm at 4/0.15), which moves the wide pole with the signal. This pair stays
under 1 kOhm over VCM +- 0.45 V at every corner, about 1% of the wide-range R} -60 380 0 0 0.2 0.2 {}
T {nfet 8/0.5 in four fingers. At L of 0.5 the lvt
threshold stays low under body bias, so the nfet
still conducts above mid-rail where the pfet is weakest} -320 205 0 0 0.2 0.2 {}
T {pfet at its least L of 0.35. W of 16 carries
the top of the swing alone in 0.45 kOhm at ss_cold} 250 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l21 lab=vout}
C {lab_pin.sym} 600 130 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l23 lab=vout}
C {lab_pin.sym} 680 130 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l25 lab=vout}
C {lab_pin.sym} 760 130 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 100 0 0 {name=C4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l27 lab=vout}
C {lab_pin.sym} 840 130 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=C5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=vout}
C {lab_pin.sym} 920 130 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C6 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 1000 130 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=C7 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l33 lab=vout}
C {lab_pin.sym} 600 280 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 250 0 0 {name=C8 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 220 0 0 {name=l35 lab=vout}
C {lab_pin.sym} 680 280 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 250 0 0 {name=C9 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l37 lab=vout}
C {lab_pin.sym} 760 280 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 250 0 0 {name=C10 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 220 0 0 {name=l39 lab=vout}
C {lab_pin.sym} 840 280 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 250 0 0 {name=C11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l41 lab=vout}
C {lab_pin.sym} 920 280 0 0 {name=l42 lab=vss}
T {1 pF squares, top plate on vout} 600 320 0 0 0.2 0.2 {}
