v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vssa}
C {iopin.sym} -300 40 0 0 {name=p3 lab=ib_ota}
C {iopin.sym} -300 60 0 0 {name=p4 lab=ib_sar}
T {constant-gm core} 0 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MN1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 2 1 {name=l1 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 120 490 2 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 460 0 0 {name=l3 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 120 460 2 1 {name=l4 sig_type=std_logic lab=vssa}
T {unit, near weak inversion} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=MN2 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 2 1 {name=l5 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 480 490 2 1 {name=l6 sig_type=std_logic lab=src}
C {lab_pin.sym} 440 460 0 0 {name=l7 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 480 460 2 1 {name=l8 sig_type=std_logic lab=vssa}
T {8 units} 400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 460 0 0 {name=R1 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 430 2 1 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 820 490 2 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 460 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {sets 2 uA at tt} 760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 460 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 430 2 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 490 2 1 {name=l13 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1160 460 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1200 460 2 1 {name=l15 sig_type=std_logic lab=vdda}
T {pmos unit, 2 uA} 1120 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 460 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 430 2 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 490 2 1 {name=l17 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1520 460 0 0 {name=l18 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1560 460 2 1 {name=l19 sig_type=std_logic lab=vdda}
T {pmos unit, 2 uA} 1480 510 0 0 0.2 0.2 {}
T {outputs} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=MPO1 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 690 2 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 750 2 1 {name=l21 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 80 720 0 0 {name=l22 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 120 720 2 1 {name=l23 sig_type=std_logic lab=vdda}
T {two units, 4 uA} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 720 0 0 {name=MPO2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 690 2 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 750 2 1 {name=l25 sig_type=std_logic lab=ib_sar}
C {lab_pin.sym} 440 720 0 0 {name=l26 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 480 720 2 1 {name=l27 sig_type=std_logic lab=vdda}
T {one unit, 2 uA} 400 770 0 0 0.2 0.2 {}
T {start-up} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MSU0 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 2 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1010 2 1 {name=l29 sig_type=std_logic lab=su0}
C {lab_pin.sym} 80 980 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 980 2 1 {name=l31 sig_type=std_logic lab=vdda}
T {weak pull-up, under 1 uA at fast_hot} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 980 0 0 {name=MSU1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 950 2 1 {name=l32 sig_type=std_logic lab=su0}
C {lab_pin.sym} 480 1010 2 1 {name=l33 sig_type=std_logic lab=su1}
C {lab_pin.sym} 440 980 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 980 2 1 {name=l35 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 820 980 0 0 {name=MSU2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 950 2 1 {name=l36 sig_type=std_logic lab=su1}
C {lab_pin.sym} 840 1010 2 1 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 800 980 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 840 980 2 1 {name=l39 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1180 980 0 0 {name=MSD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 950 2 1 {name=l40 sig_type=std_logic lab=st}
C {lab_pin.sym} 1200 1010 2 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1160 980 0 0 {name=l42 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1200 980 2 1 {name=l43 sig_type=std_logic lab=vssa}
T {core copy pulls st low once running} 1120 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 980 0 0 {name=MSK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 950 2 1 {name=l44 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1560 1010 2 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 980 0 0 {name=l46 sig_type=std_logic lab=st}
C {lab_pin.sym} 1560 980 2 1 {name=l47 sig_type=std_logic lab=vssa}
T {kick: pulls vpb low while st is high} 1480 1030 0 0 0.2 0.2 {}
T {estimated wiring} 0 1140 0 0 0.4 0.4 {}
C {capa.sym} 100 1240 0 0 {name=Cwire_vnb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1210 2 1 {name=l48 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 100 1270 2 1 {name=l49 sig_type=std_logic lab=vssa}
C {capa.sym} 460 1240 0 0 {name=Cwire_vpb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1210 2 1 {name=l50 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 460 1270 2 1 {name=l51 sig_type=std_logic lab=vssa}
C {capa.sym} 820 1240 0 0 {name=Cwire_src m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 1210 2 1 {name=l52 sig_type=std_logic lab=src}
C {lab_pin.sym} 820 1270 2 1 {name=l53 sig_type=std_logic lab=vssa}
C {capa.sym} 1180 1240 0 0 {name=Cwire_st m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1180 1210 2 1 {name=l54 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 1270 2 1 {name=l55 sig_type=std_logic lab=vssa}
