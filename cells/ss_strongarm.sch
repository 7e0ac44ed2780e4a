v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 60 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p5 lab=refp}
C {ipin.sym} -200 100 0 0 {name=p6 lab=refn}
C {ipin.sym} -200 120 0 0 {name=p7 lab=stb}
C {opin.sym} -200 140 0 0 {name=p8 lab=q}
C {opin.sym} -200 160 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 2 1 {name=l10 sig_type=std_logic lab=xa}
C {lab_pin.sym} 220 230 2 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 200 2 1 {name=l13 sig_type=std_logic lab=vssa}
T {lvt inputs 2/0.5: about 8 mV offset (sigma) in u, and a small kickback} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 170 2 1 {name=l14 sig_type=std_logic lab=xa}
C {lab_pin.sym} 560 230 2 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 200 0 0 {name=l16 sig_type=std_logic lab=refn}
C {lab_pin.sym} 560 200 2 1 {name=l17 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 170 2 1 {name=l18 sig_type=std_logic lab=xb}
C {lab_pin.sym} 900 230 2 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 200 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 900 200 2 1 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 170 2 1 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1240 230 2 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 200 0 0 {name=l24 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1240 200 2 1 {name=l25 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 2 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 230 2 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 200 0 0 {name=l28 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1580 200 2 1 {name=l29 sig_type=std_logic lab=vssa}
T {weak tail: slower tail swing, less kickback into the inputs} 1500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 2 1 {name=l30 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1920 230 2 1 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1880 200 0 0 {name=l32 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1920 200 2 1 {name=l33 sig_type=std_logic lab=vssa}
T {cross-coupled pair} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 1 {name=l34 sig_type=std_logic lab=ob}
C {lab_pin.sym} 220 490 2 1 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 460 0 0 {name=l36 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 460 2 1 {name=l37 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 540 460 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 430 2 1 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 490 2 1 {name=l39 sig_type=std_logic lab=oa}
C {lab_pin.sym} 520 460 0 0 {name=l40 sig_type=std_logic lab=ob}
C {lab_pin.sym} 560 460 2 1 {name=l41 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 460 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 430 2 1 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 490 2 1 {name=l43 sig_type=std_logic lab=ob}
C {lab_pin.sym} 860 460 0 0 {name=l44 sig_type=std_logic lab=oa}
C {lab_pin.sym} 900 460 2 1 {name=l45 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1220 460 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 430 2 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 490 2 1 {name=l47 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1200 460 0 0 {name=l48 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1240 460 2 1 {name=l49 sig_type=std_logic lab=vdda}
T {reset while the strobe is low} 1160 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 460 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 2 1 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 490 2 1 {name=l51 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1540 460 0 0 {name=l52 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1580 460 2 1 {name=l53 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1900 460 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 430 2 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 490 2 1 {name=l55 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1880 460 0 0 {name=l56 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1920 460 2 1 {name=l57 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 2 1 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 750 2 1 {name=l59 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=stb}
C {lab_pin.sym} 220 720 2 1 {name=l61 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 540 720 0 0 {name=MBap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 690 2 1 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 750 2 1 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 520 720 0 0 {name=l64 sig_type=std_logic lab=oa}
C {lab_pin.sym} 560 720 2 1 {name=l65 sig_type=std_logic lab=vdda}
T {equal loads on oa and ob whatever the latch holds} 480 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=MBan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 690 2 1 {name=l66 sig_type=std_logic lab=sa}
C {lab_pin.sym} 900 750 2 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 720 0 0 {name=l68 sig_type=std_logic lab=oa}
C {lab_pin.sym} 900 720 2 1 {name=l69 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1220 720 0 0 {name=MBbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 690 2 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 750 2 1 {name=l71 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1200 720 0 0 {name=l72 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1240 720 2 1 {name=l73 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=MBbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 2 1 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 750 2 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 720 0 0 {name=l76 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1580 720 2 1 {name=l77 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1900 720 0 0 {name=ML1pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 690 2 1 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 750 2 1 {name=l79 sig_type=std_logic lab=ML1_m}
C {lab_pin.sym} 1880 720 0 0 {name=l80 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 720 2 1 {name=l81 sig_type=std_logic lab=vdda}
T {SR latch holds q while the strobe is low} 1840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=ML1pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 2 1 {name=l82 sig_type=std_logic lab=ML1_m}
C {lab_pin.sym} 220 1010 2 1 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 980 0 0 {name=l84 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 980 2 1 {name=l85 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 540 980 0 0 {name=ML1na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 950 2 1 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 560 1010 2 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 980 0 0 {name=l88 sig_type=std_logic lab=sb}
C {lab_pin.sym} 560 980 2 1 {name=l89 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 980 0 0 {name=ML1nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 950 2 1 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 1010 2 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 980 0 0 {name=l92 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 980 2 1 {name=l93 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1220 980 0 0 {name=ML2pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 950 2 1 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1010 2 1 {name=l95 sig_type=std_logic lab=ML2_m}
C {lab_pin.sym} 1200 980 0 0 {name=l96 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1240 980 2 1 {name=l97 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 980 0 0 {name=ML2pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 950 2 1 {name=l98 sig_type=std_logic lab=ML2_m}
C {lab_pin.sym} 1580 1010 2 1 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540 980 0 0 {name=l100 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 980 2 1 {name=l101 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=ML2na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 2 1 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 1010 2 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 980 0 0 {name=l104 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1920 980 2 1 {name=l105 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=ML2nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 2 1 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 1270 2 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 1240 0 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 1240 2 1 {name=l109 sig_type=std_logic lab=vssa}
C {capa.sym} 540 1240 0 0 {name=Cwire_xa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 1210 2 1 {name=l110 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 1270 2 1 {name=l111 sig_type=std_logic lab=vssa}
C {capa.sym} 880 1240 0 0 {name=Cwire_xb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 1210 2 1 {name=l112 sig_type=std_logic lab=xb}
C {lab_pin.sym} 880 1270 2 1 {name=l113 sig_type=std_logic lab=vssa}
C {capa.sym} 1220 1240 0 0 {name=Cwire_oa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 1210 2 1 {name=l114 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1220 1270 2 1 {name=l115 sig_type=std_logic lab=vssa}
C {capa.sym} 1560 1240 0 0 {name=Cwire_ob m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1210 2 1 {name=l116 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1560 1270 2 1 {name=l117 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 1240 0 0 {name=Cwire_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 1210 2 1 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 1900 1270 2 1 {name=l119 sig_type=std_logic lab=vssa}
C {capa.sym} 200 1500 0 0 {name=Cwire_qb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1470 2 1 {name=l120 sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 1530 2 1 {name=l121 sig_type=std_logic lab=vssa}
