v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input NOR with en_n, pfets 0.84 in series
as in the latch} 240 -620 0 0 0.25 0.25 {}
T {en low holds ckb low, as if clk stayed high, so the latch parks in phase 1
(p1 and p1e high, p2 and p2e low) and the phases stop in shutdown} 240 -980 0 0 0.25 0.25 {}
T {NOR latch, pfets 0.84 in series
to match the nfet edges} 840 -620 0 0 0.25 0.25 {}
T {Delay inverters at L=2.4, about 2.7 ns a stage at tt. All six set the gap (13.6 to 19.2 ns
over the corners), and the last two also set the lead of p1e over p1 (4.3 to 6.1 ns).} 240 -140 0 0 0.25 0.25 {}
T {p1b and p1 drivers 1/2 for about 40 fF
(four sw_tg, three sw_n, wiring)} 2040 -140 0 0 0.25 0.25 {}
T {minimum NAND, p1e
rises only after p1} 2940 -140 0 0 0.25 0.25 {}
T {p1e pfet 0.84 so that p1e
rises after p1, drives three sw_n} 3540 -140 0 0 0.25 0.25 {}
T {p1eb minimum,
unloaded} 3840 -140 0 0 0.25 0.25 {}
T {phase 2, sized as phase 1} 240 360 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -700 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 60 -740 0 0 {name=p12 lab=en}
C {devices/opin.sym} 60 -660 0 0 {name=p2 lab=p1}
C {devices/opin.sym} 60 -620 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} 60 -580 0 0 {name=p4 lab=p1e}
C {devices/opin.sym} 60 -540 0 0 {name=p5 lab=p1eb}
C {devices/opin.sym} 60 -500 0 0 {name=p6 lab=p2}
C {devices/opin.sym} 60 -460 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} 60 -420 0 0 {name=p8 lab=p2e}
C {devices/opin.sym} 60 -380 0 0 {name=p9 lab=p2eb}
C {devices/iopin.sym} 60 -340 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 60 -300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MP1
W=0.84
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 sig_type=std_logic lab=ckb_top}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN1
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP2
W=0.84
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MP3
W=0.84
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
C {devices/lab_pin.sym} 920 -530 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l19 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MP4
W=0.84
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
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l21 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l22 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l23 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MN3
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MP5
W=0.84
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
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l35 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MP6
W=0.84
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
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l37 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l38 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l39 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l41 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l45 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l46 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP7
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l50 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l51 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN7
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l53 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 280 100 0 0 {name=l54 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP8
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 620 30 0 1 {name=l59 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN8
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l61 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 580 100 0 0 {name=l62 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 620 130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP9
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l66 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l67 sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 920 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN9
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 920 70 0 1 {name=l69 sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 880 100 0 0 {name=l70 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 920 130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP10
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l74 sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l75 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN10
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1220 70 0 1 {name=l77 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l78 sig_type=std_logic lab=d1c}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP11
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l83 sig_type=std_logic lab=d1d}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN11
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=l85 sig_type=std_logic lab=d1d}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l86 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP12
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l90 sig_type=std_logic lab=d1d}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l91 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MN12
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1820 70 0 1 {name=l93 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l94 sig_type=std_logic lab=d1d}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP13
W=2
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l98 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l99 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MN13
W=1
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
C {devices/lab_pin.sym} 2120 70 0 1 {name=l101 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l102 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP14
W=0.84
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l106 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l107 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN14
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l109 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l110 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP15
W=2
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l114 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l115 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MN15
W=1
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
C {devices/lab_pin.sym} 2720 70 0 1 {name=l117 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l118 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP16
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
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l122 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l123 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MN16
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
C {devices/lab_pin.sym} 3020 70 0 1 {name=l125 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l126 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l127 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP17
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
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l130 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l131 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=MN17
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
C {devices/lab_pin.sym} 3320 70 0 1 {name=l133 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l134 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 3320 130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP18
W=0.84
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l138 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l139 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MN18
W=0.84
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
C {devices/lab_pin.sym} 3620 70 0 1 {name=l141 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l142 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3620 130 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MP19
W=0.84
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
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l146 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l147 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=MN19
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
C {devices/lab_pin.sym} 3920 70 0 1 {name=l149 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l150 sig_type=std_logic lab=n1e}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MP20
W=0.84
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
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l154 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l155 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MN20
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
C {devices/lab_pin.sym} 4220 70 0 1 {name=l157 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l158 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 4220 130 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP21
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l162 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 530 0 1 {name=l163 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 320 500 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN21
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l165 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 280 600 0 0 {name=l166 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP22
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 620 470 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l170 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 620 530 0 1 {name=l171 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 620 500 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN22
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l173 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l174 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 620 630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP23
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l178 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 920 530 0 1 {name=l179 sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 920 500 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN23
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 920 570 0 1 {name=l181 sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 880 600 0 0 {name=l182 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 920 630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP24
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1220 470 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l186 sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l187 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN24
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l189 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l190 sig_type=std_logic lab=d2c}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MP25
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1520 470 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l194 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l195 sig_type=std_logic lab=d2d}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN25
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1520 570 0 1 {name=l197 sig_type=std_logic lab=d2d}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l198 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MP26
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1820 470 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l202 sig_type=std_logic lab=d2d}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l203 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN26
W=0.42
L=2.4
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
C {devices/lab_pin.sym} 1820 570 0 1 {name=l205 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l206 sig_type=std_logic lab=d2d}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MP27
W=2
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
C {devices/lab_pin.sym} 2120 470 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l210 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l211 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MN27
W=1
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
C {devices/lab_pin.sym} 2120 570 0 1 {name=l213 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l214 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MP28
W=0.84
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
C {devices/lab_pin.sym} 2420 470 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l218 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l219 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN28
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
C {devices/lab_pin.sym} 2420 570 0 1 {name=l221 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l222 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=MP29
W=2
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
C {devices/lab_pin.sym} 2720 470 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l226 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l227 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MN29
W=1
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
C {devices/lab_pin.sym} 2720 570 0 1 {name=l229 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l230 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MP30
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
C {devices/lab_pin.sym} 3020 470 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l234 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l235 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MN30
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
C {devices/lab_pin.sym} 3020 570 0 1 {name=l237 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l238 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l239 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 500 0 0 {name=MP31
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
C {devices/lab_pin.sym} 3320 470 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l242 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l243 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=MN31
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
C {devices/lab_pin.sym} 3320 570 0 1 {name=l245 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l246 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 500 0 0 {name=MP32
W=0.84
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
C {devices/lab_pin.sym} 3620 470 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l250 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l251 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MN32
W=0.84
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
C {devices/lab_pin.sym} 3620 570 0 1 {name=l253 sig_type=std_logic lab=p2e}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l254 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 500 0 0 {name=MP33
W=0.84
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
C {devices/lab_pin.sym} 3920 470 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 500 0 0 {name=l258 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3920 530 0 1 {name=l259 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 3920 500 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 600 0 0 {name=MN33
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
C {devices/lab_pin.sym} 3920 570 0 1 {name=l261 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l262 sig_type=std_logic lab=n2e}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 600 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MP34
W=0.84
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
C {devices/lab_pin.sym} 4220 470 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l266 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l267 sig_type=std_logic lab=p2eb}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MN34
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
C {devices/lab_pin.sym} 4220 570 0 1 {name=l269 sig_type=std_logic lab=p2eb}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l270 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MPEN
W=0.84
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=lpens sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=lpeng sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 -770 0 1 {name=lpend sig_type=std_logic lab=ckb_top}
C {devices/lab_pin.sym} 320 -800 0 1 {name=lpenb sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=MNEN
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
C {devices/lab_pin.sym} 470 -430 0 1 {name=lnend sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 430 -400 0 0 {name=lneng sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 470 -370 0 1 {name=lnens sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -400 0 1 {name=lnenb sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPI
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
C {devices/lab_pin.sym} 620 -830 0 1 {name=lpis sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=lpig sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -770 0 1 {name=lpid sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 620 -800 0 1 {name=lpib sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MNI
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=lnid sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 580 -700 0 0 {name=lnig sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -670 0 1 {name=lnis sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -700 0 1 {name=lnib sig_type=std_logic lab=vss}
