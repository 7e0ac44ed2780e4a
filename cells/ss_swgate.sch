v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 40 0 0 {name=p3 lab=ph}
C {ipin.sym} -200 60 0 0 {name=p4 lab=en}
C {opin.sym} -200 80 0 0 {name=p5 lab=out}
C {opin.sym} -200 100 0 0 {name=p6 lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 230 2 1 {name=l8 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 180 200 0 0 {name=l9 sig_type=std_logic lab=ph}
C {lab_pin.sym} 220 200 2 1 {name=l10 sig_type=std_logic lab=vdda}
T {gate: out_b = NAND(ph, en), a static line with its gating phase} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 170 2 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 230 2 1 {name=l12 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 520 200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 200 2 1 {name=l14 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 170 2 1 {name=l15 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 900 230 2 1 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 200 0 0 {name=l17 sig_type=std_logic lab=ph}
C {lab_pin.sym} 900 200 2 1 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 2 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1240 230 2 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1200 200 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 200 2 1 {name=l22 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 490 2 1 {name=l24 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 460 0 0 {name=l25 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 220 460 2 1 {name=l26 sig_type=std_logic lab=vdda}
T {inverter: one switch NMOS gate; the NAND drives out_b and the PMOS gate itself} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 460 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 430 2 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 490 2 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 460 0 0 {name=l29 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 560 460 2 1 {name=l30 sig_type=std_logic lab=vssa}
C {capa.sym} 200 980 0 0 {name=Cwire_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 950 2 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 1010 2 1 {name=l52 sig_type=std_logic lab=vssa}
C {capa.sym} 540 980 0 0 {name=Cwire_out_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 950 2 1 {name=l53 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 540 1010 2 1 {name=l54 sig_type=std_logic lab=vssa}
