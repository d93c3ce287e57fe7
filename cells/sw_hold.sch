v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holds an integrator output at VCM from EN low until
the eighth counted edge, against a second stage that
is starting (up to 4 Ib, 6.4 uA wide at 1.2 uA).
About 3 kOhm at VCM at ss_cold and 1.71 V, so the
output stays within 20 mV. nfet at L=0.5 keeps
its low vth with 0.855 V of body bias} 260 -340 0 0 0.3 0.3 {}
T {pfet_01v8_lvt at its least L of 0.35,
twice the nfet's width as in sw_tg} 260 -110 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 60 -260 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 -220 0 0 {name=p3 lab=g}
C {devices/ipin.sym} 60 -180 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} 60 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -220 0 0 {name=M1
W=2.5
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
C {devices/lab_pin.sym} 220 -250 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l2 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=M2
W=5
L=0.35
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
C {devices/lab_pin.sym} 220 -110 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
