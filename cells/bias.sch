v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded NMOS mirror tree, Ib = IREF/3 per output, x4 with range high} -300 -640 0 0 0.4 0.4 {}
T {reference, 3 units for IREF = 1 uA,
L=4 bottom for matching and output resistance} -60 60 0 0 0.2 0.2 {}
T {cascode bias, IREF/12 in each of two branches.
MCD1 to MCD4 stack to one long narrow diode (L = 4 x 5 um) so that vcas leaves
about 0.13 V across every bottom device. A single L = 20 um device went singular
at zero bias when the bias turned on at ss_cold.} 160 60 0 0 0.2 0.2 {}
T {ib1 base leg 1 unit, wide legs 3 units (nf=3)} 560 60 0 0 0.2 0.2 {}
T {ib2 base leg 1 unit, wide legs 3 units (nf=3)} 960 60 0 0 0.2 0.2 {}
T {ib3 base leg 1 unit, wide legs 3 units (nf=3)} 1360 60 0 0 0.2 0.2 {}
T {MSW1 to MSW3 open each wide leg between its cascode and its bottom device. The wide
bottom gates stay on iref in both ranges, because switching them onto iref shared their
72 um2 with the 56 um2 of the reference and collapsed it for about 200 ns at every RANGE
step. A minimum switch drops 3.5 mV at 1 uA (ss_cold), small against the 0.15 V
across the bottom device.
vcas has no clamp because the MCD stack discharges it once MPB is off.} -60 360 0 0 0.2 0.2 {}
T {en inverter} 960 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -530 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 -500 0 0 {name=p3 lab=range}
C {devices/iopin.sym} -200 -560 0 0 {name=p4 lab=ib1}
C {devices/iopin.sym} -200 -530 0 0 {name=p5 lab=ib2}
C {devices/iopin.sym} -200 -500 0 0 {name=p6 lab=ib3}
C {devices/iopin.sym} -200 -470 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MRC
W=6
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l2 lab=ref_leg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=vcas}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR
W=6
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=ref_leg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNA
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=cascode_pgate}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPA
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l14 lab=cascode_pgate}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l15 lab=cascode_pgate}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPB
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l18 lab=vcas}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l19 lab=cascode_pgate}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCD1
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=lcd1d lab=vcas}
C {devices/lab_pin.sym} 420 30 0 0 {name=lcd1s lab=cd1}
C {devices/lab_pin.sym} 380 0 0 0 {name=lcd1g lab=vcas}
C {devices/lab_pin.sym} 420 0 0 0 {name=lcd1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 800 0 0 {name=MCD2
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -580 770 0 0 {name=lcd2d lab=cd1}
C {devices/lab_pin.sym} -580 830 0 0 {name=lcd2s lab=cd2}
C {devices/lab_pin.sym} -620 800 0 0 {name=lcd2g lab=vcas}
C {devices/lab_pin.sym} -580 800 0 0 {name=lcd2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 800 0 0 {name=MCD3
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 770 0 0 {name=lcd3d lab=cd2}
C {devices/lab_pin.sym} -380 830 0 0 {name=lcd3s lab=cd3}
C {devices/lab_pin.sym} -420 800 0 0 {name=lcd3g lab=vcas}
C {devices/lab_pin.sym} -380 800 0 0 {name=lcd3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 800 0 0 {name=MCD4
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 770 0 0 {name=lcd4d lab=cd3}
C {devices/lab_pin.sym} -180 830 0 0 {name=lcd4s lab=vss}
C {devices/lab_pin.sym} -220 800 0 0 {name=lcd4g lab=vcas}
C {devices/lab_pin.sym} -180 800 0 0 {name=lcd4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MC1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 lab=ib1}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l26 lab=base1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 lab=vcas}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=base1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MC1X
W=6
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=ib1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l34 lab=cas1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=vcas}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB1X
W=6
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=wide1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MC2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l41 lab=ib2}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l42 lab=base2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l43 lab=vcas}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l45 lab=base2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l47 lab=iref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MC2X
W=6
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l49 lab=ib2}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l50 lab=cas2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l51 lab=vcas}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB2X
W=6
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l53 lab=wide2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l55 lab=iref}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MC3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l57 lab=ib3}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l58 lab=base3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l59 lab=vcas}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB3
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l61 lab=base3}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l63 lab=iref}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MC3X
W=6
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l65 lab=ib3}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l66 lab=cas3}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l67 lab=vcas}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB3X
W=6
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l69 lab=wide3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l71 lab=iref}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MKG
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l81 lab=iref}
C {devices/lab_pin.sym} 420 330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l83 lab=en_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MKP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l90 lab=cascode_pgate}
C {devices/lab_pin.sym} 780 300 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 820 300 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MIEP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l94 lab=en_n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MIEN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l97 lab=en_n}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 980 500 0 0 {name=l99 lab=en}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MSW1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 0 {name=lsw1d lab=cas1}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lsw1s lab=wide1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lsw1g lab=range_slow}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lsw1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MSW2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=lsw2d lab=cas2}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=lsw2s lab=wide2}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lsw2g lab=range_slow}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=lsw2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MSW3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=lsw3d lab=cas3}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=lsw3s lab=wide3}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=lsw3g lab=range_slow}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=lsw3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -100 0 0 {name=RSLOW L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=lslow1 lab=range}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=lslow2 lab=range_slow}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=lslow3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=CSLOW model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=lslow4 lab=range_slow}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=lslow5 lab=vss}
T {RSLOW and CSLOW (450 k, 1 pF) turn the wide legs on and off over about 0.45 us. A 4x bias
step in a few ns kicked the held integrator outputs by 55 mV at ff_hot, and the amplifiers
answer a slower step with less. By the first sample after the step the held outputs are
within 0.06 mV of their settled level.} 1960 20 0 0 0.2 0.2 {}
