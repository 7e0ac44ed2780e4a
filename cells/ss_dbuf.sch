v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p100 lab=vccd}
C {iopin.sym} -200 -160 0 0 {name=p101 lab=vssd}
C {ipin.sym} -160 -100 0 0 {name=p102 lab=a}
C {opin.sym} 600 -100 0 0 {name=p103 lab=y}
C {lab_pin.sym} -200 -200 0 0 {name=p1 sig_type=std_logic lab=vccd}
C {lab_pin.sym} -200 -160 0 0 {name=p2 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -160 -100 0 1 {name=p3 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 -100 0 0 {name=p4 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=p5 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 80 -100 0 0 {name=p6 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -70 0 1 {name=p7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -100 0 1 {name=p8 sig_type=std_logic lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=p9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 100 0 0 {name=p10 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 130 0 1 {name=p11 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 120 100 0 1 {name=p12 sig_type=std_logic lab=vssd}
T {first stage: a third of the output stage, a small gate for the bridge} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p13 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 380 -100 0 0 {name=p14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -70 0 1 {name=p15 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 -100 0 1 {name=p16 sig_type=std_logic lab=vccd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p17 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 100 0 0 {name=p18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 130 0 1 {name=p19 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 420 100 0 1 {name=p20 sig_type=std_logic lab=vssd}
T {output stage: 100 fF in about 0.3 ns at slow_cold, P twice N for equal edges} 340 -250 0 0 0.2 0.2 {}
C {capa.sym} 250 200 0 0 {name=Cwire_mid m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 170 0 1 {name=p21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 250 230 0 1 {name=p22 sig_type=std_logic lab=vssd}
T {estimated wire load between the stages} 190 260 0 0 0.2 0.2 {}
