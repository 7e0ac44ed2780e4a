v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 40 0 0 {name=p3 lab=a}
C {iopin.sym} -200 60 0 0 {name=p4 lab=b}
C {ipin.sym} -200 80 0 0 {name=p5 lab=en}
C {ipin.sym} -200 100 0 0 {name=p6 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 2 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 230 2 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 200 2 1 {name=l10 sig_type=std_logic lab=vssa}
T {lvt 40/0.15 and pfet 60/0.15: under 8 kOhm at 0.95 V, slow_cold} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 170 2 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 560 230 2 1 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 200 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 560 200 2 1 {name=l14 sig_type=std_logic lab=vdda}
T {Cs settles to 15 bits in 240 ns with the source resistance} 480 250 0 0 0.2 0.2 {}
