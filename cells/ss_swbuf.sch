v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p100 lab=vdda}
C {iopin.sym} -200 -160 0 0 {name=p101 lab=vssa}
C {ipin.sym} -160 -100 0 0 {name=p102 lab=in}
C {opin.sym} 600 -100 0 0 {name=p103 lab=out}
C {opin.sym} 600 -60 0 0 {name=p104 lab=out_b}
C {lab_pin.sym} 600 -60 0 0 {name=p23 sig_type=std_logic lab=out_b}
C {lab_pin.sym} -200 -200 0 0 {name=p1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -160 0 0 {name=p2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -160 -100 0 1 {name=p3 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 -100 0 0 {name=p4 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=p5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -100 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -70 0 1 {name=p7 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 120 -100 0 1 {name=p8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=p9 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 80 100 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 130 0 1 {name=p11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 100 0 1 {name=p12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -100 0 0 {name=p14 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 -70 0 1 {name=p15 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -100 0 1 {name=p16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p17 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 100 0 0 {name=p18 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 420 130 0 1 {name=p19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 100 0 1 {name=p20 sig_type=std_logic lab=vssa}
T {first stage drives the PMOS gates of two to four switches, P twice N} 40 -250 0 0 0.2 0.2 {}
T {second stage drives their NMOS gates; 1 ns edges at slow_cold into about 120 fF} 340 -250 0 0 0.2 0.2 {}
C {capa.sym} 250 200 0 0 {name=Cwire_out_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 170 0 1 {name=p21 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 250 230 0 1 {name=p22 sig_type=std_logic lab=vssa}
C {capa.sym} 500 200 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 170 0 1 {name=p24 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 230 0 1 {name=p25 sig_type=std_logic lab=vssa}
T {estimated wire loads} 190 260 0 0 0.2 0.2 {}
