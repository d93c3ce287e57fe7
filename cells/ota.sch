v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA, PMOS lvt input pair, bias mirrored from the ibias diode} -700 -640 0 0 0.4 0.4 {}
T {diode, 1 Ib, W/L 4 keeps vdd - ibias near 0.45 to 0.7 V} -60 -330 0 0 0.2 0.2 {}
T {tail, 2 units of the diode, 2 Ib} 140 -330 0 0 0.2 0.2 {}
T {input pair, 240 um2 each. The lvt Vth mismatch of about
11 mV um leaves the pair near 1 mV sigma.
W/L 10 keeps it in weak inversion for gm/Id} 140 -140 0 0 0.2 0.2 {}
T {mirror load, 50 um2 at W/L 0.5 in moderate inversion.
Its gm is close to the pair's, which keeps its share of
the offset under 1 mV. Same density as the second stage
so that stage1 rests at Vgs of MN6 with no systematic offset.
Every nfet of the signal path and its bias is lvt, which has about
20% less channel noise per gm than nfet_01v8} 140 60 0 0 0.2 0.2 {}
T {second stage, 4 Ib at the density of MN4.
L=2 rather than 10 keeps its gate small} 560 60 0 0 0.2 0.2 {}
T {second-stage load, 4 units of the diode, 4 Ib} 560 -330 0 0 0.2 0.2 {}
T {nulling device in triode. Its gate sits one MNB2 Vgs above a
replica of the stage1 level, and MNB2 runs at the density of MN6,
so Rz tracks 1/gm6 in both ranges. W/L 0.65 gives Rz of 4.2 to 4.9/gm6.
That is above (1 + CL/Cc)/gm6 of integrators 1 and 2, so the zero sits a
little under the second pole and gives the reset loops their margin. The lighter loops keep over 12 dB of gain margin} 740 -140 0 0 0.2 0.2 {}
T {Miller capacitor, 18.6 x 18.6 um, 0.7 pF. Sized for a crossover of 1.85 MHz
at 0.8 uA and ss_cold in integrator 1, the slowest loop, because more bias
current there kicks the held outputs past 50 mV at a RANGE step} 960 -280 0 0 0.2 0.2 {}
T {replica branch, 1 Ib, so that MNB2 needs no
sub-minimum width at the density of MN6} 1160 -330 0 0 0.2 0.2 {}
T {replica of the stage1 level, a copy of MN3} 1160 60 0 0 0.2 0.2 {}
T {power-down clamps} -260 -330 0 0 0.2 0.2 {}
T {en inverter} -460 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -700 -560 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -700 -530 0 0 {name=p2 lab=vinn}
C {devices/opin.sym} -600 -560 0 0 {name=p3 lab=vout}
C {devices/iopin.sym} -600 -530 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -700 -500 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -470 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPD
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPT
W=16
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1
W=48
L=5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l10 lab=diode}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l11 lab=vinn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP2
W=48
L=5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=vinp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN3
W=5
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=diode}
C {devices/lab_pin.sym} 220 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l19 lab=diode}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN4
W=5
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=stage1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 lab=diode}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN6
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=vout}
C {devices/lab_pin.sym} 620 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l27 lab=stage1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP7
W=32
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l30 lab=vout}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MNZ
W=1.3
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l33 lab=zero}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=null_gate}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CC model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l37 lab=zero}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l38 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPB
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l40 lab=null_gate}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MNB2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l43 lab=null_gate}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l44 lab=null_ref}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l45 lab=null_gate}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNB1
W=5
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l47 lab=null_ref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=null_ref}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MPU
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
C {devices/lab_pin.sym} -180 -430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l52 lab=ibias}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MNU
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
C {devices/lab_pin.sym} -180 -30 0 0 {name=l55 lab=stage1}
C {devices/lab_pin.sym} -180 30 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l57 lab=en_n}
C {devices/lab_pin.sym} -180 0 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MIP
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
C {devices/lab_pin.sym} -380 -430 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l60 lab=en_n}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MIN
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
C {devices/lab_pin.sym} -380 -30 0 0 {name=l63 lab=en_n}
C {devices/lab_pin.sym} -380 30 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} -420 0 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} -380 0 0 0 {name=l66 lab=vss}
