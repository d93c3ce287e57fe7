v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Anti-alias pole: four 58 k res_high_po segments into 24 pF of MIM, 29 kHz narrow and 114 kHz wide.
The lowest clock (fs - fedge at 99.7 and 398.7 kHz) needs 8 dB with low R and C. At the top
clock R fs Cin must stay under 0.011 with high R and high C (Cin 0.245 pF), and the two ends
meet at the res and cap crossings (ss cold with low R and C, ff hot with high), so C is larger
than the pole alone asks} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {opin.sym} 700 -200 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=wide}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=wideb}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 100 0 0 {name=R1 L=56.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -220 100 0 0 {name=l3 lab=vss}
T {58 k each at 0.35 um} -170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=R2 L=56.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l4 lab=mid}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=n2}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=R3 L=56.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 200 130 0 0 {name=l8 lab=n3}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 100 0 0 {name=R4 L=56.9 model=res_high_po_0p35 spiceprefix=X mult=1}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=vout}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 400 0 0 {name=C13 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l45 lab=vout}
C {lab_pin.sym} 680 430 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 400 0 0 {name=C14 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l47 lab=vout}
C {lab_pin.sym} 760 430 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C15 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l49 lab=vout}
C {lab_pin.sym} 840 430 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 400 0 0 {name=C16 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l51 lab=vout}
C {lab_pin.sym} 920 430 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C17 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=vout}
C {lab_pin.sym} 1000 430 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 400 0 0 {name=C18 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l55 lab=vout}
C {lab_pin.sym} 1080 430 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 400 0 0 {name=C19 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l57 lab=vout}
C {lab_pin.sym} 1160 430 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C20 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=l59 lab=vout}
C {lab_pin.sym} 1240 430 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 550 0 0 {name=C21 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l61 lab=vout}
C {lab_pin.sym} 600 580 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 550 0 0 {name=C22 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 520 0 0 {name=l63 lab=vout}
C {lab_pin.sym} 680 580 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 550 0 0 {name=C23 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 520 0 0 {name=l65 lab=vout}
C {lab_pin.sym} 760 580 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 550 0 0 {name=C24 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 520 0 0 {name=l67 lab=vout}
C {lab_pin.sym} 840 580 0 0 {name=l68 lab=vss}
T {1 pF squares, top plate on vout} 600 610 0 0 0.2 0.2 {}
