v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8_lvt at ss_cold, Vsb 0.855 V, W 0.42:
vth 0.84 V at L=0.15, 0.74 at 0.35,
0.71 at 0.5, 0.68 at 0.8.
L=0.5 keeps the low threshold, W=0.5
gives 28 kOhm at VCM (12.6 ns with 0.45 pF)
and about 2 fF of gate} 260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 60 -260 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 -220 0 0 {name=p3 lab=g}
C {devices/iopin.sym} 60 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
