v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 40 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 60 0 0 {name=p4 lab=en}
C {ipin.sym} -200 80 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 100 0 0 {name=p6 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p7 lab=stb}
C {opin.sym} -200 140 0 0 {name=p8 lab=q}
C {opin.sym} -200 160 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MIEp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 1 {name=l10 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 230 2 1 {name=l11 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 180 200 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 200 2 1 {name=l13 sig_type=std_logic lab=vdda}
T {enable: ibias opens and the strobe is gated while en is low} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MIEn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 170 2 1 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 560 230 2 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 200 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 200 2 1 {name=l17 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 170 2 1 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 230 2 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 200 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 200 2 1 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 170 2 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1240 230 2 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1200 200 0 0 {name=l24 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1240 200 2 1 {name=l25 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MGSpa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 2 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 230 2 1 {name=l27 sig_type=std_logic lab=stbn}
C {lab_pin.sym} 1540 200 0 0 {name=l28 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1580 200 2 1 {name=l29 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MGSpb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 2 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 230 2 1 {name=l31 sig_type=std_logic lab=stbn}
C {lab_pin.sym} 1880 200 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 200 2 1 {name=l33 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MGSna L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 1 {name=l34 sig_type=std_logic lab=stbn}
C {lab_pin.sym} 220 490 2 1 {name=l35 sig_type=std_logic lab=MGS_m}
C {lab_pin.sym} 180 460 0 0 {name=l36 sig_type=std_logic lab=stb}
C {lab_pin.sym} 220 460 2 1 {name=l37 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 540 460 0 0 {name=MGSnb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 430 2 1 {name=l38 sig_type=std_logic lab=MGS_m}
C {lab_pin.sym} 560 490 2 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 460 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 460 2 1 {name=l41 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 880 460 0 0 {name=MISp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 430 2 1 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 490 2 1 {name=l43 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 860 460 0 0 {name=l44 sig_type=std_logic lab=stbn}
C {lab_pin.sym} 900 460 2 1 {name=l45 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 460 0 0 {name=MISn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 430 2 1 {name=l46 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 1240 490 2 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1200 460 0 0 {name=l48 sig_type=std_logic lab=stbn}
C {lab_pin.sym} 1240 460 2 1 {name=l49 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 460 0 0 {name=MB1 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 430 2 1 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 490 2 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 460 0 0 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 460 2 1 {name=l53 sig_type=std_logic lab=vssa}
T {ibias diode and 1:1 tail, 2 uA, saturated at 0.1 V} 1500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 460 0 0 {name=MB2 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 430 2 1 {name=l54 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1920 490 2 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 460 0 0 {name=l56 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1920 460 2 1 {name=l57 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=MP1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 2 1 {name=l58 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 750 2 1 {name=l59 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 180 720 0 0 {name=l60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 720 2 1 {name=l61 sig_type=std_logic lab=vssa}
T {lvt pair 8/1: 2.7 mV offset (sigma), low VGS at 0.6 V common mode} 140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 720 0 0 {name=MP2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 690 2 1 {name=l62 sig_type=std_logic lab=ap}
C {lab_pin.sym} 560 750 2 1 {name=l63 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 520 720 0 0 {name=l64 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 720 2 1 {name=l65 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 880 720 0 0 {name=RLa W=0.35 L=412 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 690 2 1 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 750 2 1 {name=l67 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 720 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {410 kOhm loads: gain near 9 at 1 uA a side} 820 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 720 0 0 {name=RLb W=0.35 L=412 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 690 2 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 750 2 1 {name=l70 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1200 720 0 0 {name=l71 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 0 0 {name=CLa model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 2 1 {name=l72 sig_type=std_logic lab=an}
C {lab_pin.sym} 1560 750 2 1 {name=l73 sig_type=std_logic lab=vssa}
T {50 fF: limits the noise bandwidth to about 7 MHz} 1500 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 720 0 0 {name=CLb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 690 2 1 {name=l74 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1900 750 2 1 {name=l75 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 980 0 0 {name=M1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 950 2 1 {name=l76 sig_type=std_logic lab=xa}
C {lab_pin.sym} 220 1010 2 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 980 0 0 {name=l78 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 980 2 1 {name=l79 sig_type=std_logic lab=vssa}
T {latch inputs 2/0.3: its offset is divided by the preamp gain} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 980 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 950 2 1 {name=l80 sig_type=std_logic lab=xb}
C {lab_pin.sym} 560 1010 2 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 980 0 0 {name=l82 sig_type=std_logic lab=an}
C {lab_pin.sym} 560 980 2 1 {name=l83 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 980 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 950 2 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 1010 2 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 980 0 0 {name=l86 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 900 980 2 1 {name=l87 sig_type=std_logic lab=vssa}
T {tail switch} 820 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 980 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 950 2 1 {name=l88 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1240 1010 2 1 {name=l89 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1200 980 0 0 {name=l90 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1240 980 2 1 {name=l91 sig_type=std_logic lab=vssa}
T {cross-coupled pair} 1160 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 980 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 950 2 1 {name=l92 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1580 1010 2 1 {name=l93 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1540 980 0 0 {name=l94 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1580 980 2 1 {name=l95 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1900 980 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 2 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 1010 2 1 {name=l97 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1880 980 0 0 {name=l98 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1920 980 2 1 {name=l99 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 2 1 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 1270 2 1 {name=l101 sig_type=std_logic lab=ob}
C {lab_pin.sym} 180 1240 0 0 {name=l102 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 1240 2 1 {name=l103 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 540 1240 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1210 2 1 {name=l104 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1270 2 1 {name=l105 sig_type=std_logic lab=oa}
C {lab_pin.sym} 520 1240 0 0 {name=l106 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 560 1240 2 1 {name=l107 sig_type=std_logic lab=vdda}
T {reset while the strobe is low} 480 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1240 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1210 2 1 {name=l108 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 1270 2 1 {name=l109 sig_type=std_logic lab=ob}
C {lab_pin.sym} 860 1240 0 0 {name=l110 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 900 1240 2 1 {name=l111 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1240 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1210 2 1 {name=l112 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1270 2 1 {name=l113 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1200 1240 0 0 {name=l114 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 1240 1240 2 1 {name=l115 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1240 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1210 2 1 {name=l116 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1270 2 1 {name=l117 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1540 1240 0 0 {name=l118 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 1580 1240 2 1 {name=l119 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1240 0 0 {name=MBap L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1210 2 1 {name=l120 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 1270 2 1 {name=l121 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1880 1240 0 0 {name=l122 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1920 1240 2 1 {name=l123 sig_type=std_logic lab=vdda}
T {equal loads on oa and ob whatever the latch holds} 1840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MBan L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 2 1 {name=l124 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 1530 2 1 {name=l125 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 1500 0 0 {name=l126 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 1500 2 1 {name=l127 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 540 1500 0 0 {name=MBbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1470 2 1 {name=l128 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1530 2 1 {name=l129 sig_type=std_logic lab=sb}
C {lab_pin.sym} 520 1500 0 0 {name=l130 sig_type=std_logic lab=ob}
C {lab_pin.sym} 560 1500 2 1 {name=l131 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 1500 0 0 {name=MBbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1470 2 1 {name=l132 sig_type=std_logic lab=sb}
C {lab_pin.sym} 900 1530 2 1 {name=l133 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1500 0 0 {name=l134 sig_type=std_logic lab=ob}
C {lab_pin.sym} 900 1500 2 1 {name=l135 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1500 0 0 {name=ML1pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1470 2 1 {name=l136 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1530 2 1 {name=l137 sig_type=std_logic lab=ML1_m}
C {lab_pin.sym} 1200 1500 0 0 {name=l138 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1240 1500 2 1 {name=l139 sig_type=std_logic lab=vdda}
T {SR latch holds q while the strobe is low} 1160 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=ML1pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1470 2 1 {name=l140 sig_type=std_logic lab=ML1_m}
C {lab_pin.sym} 1580 1530 2 1 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 1500 0 0 {name=l142 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 1500 2 1 {name=l143 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1500 0 0 {name=ML1na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1470 2 1 {name=l144 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 1530 2 1 {name=l145 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 1500 0 0 {name=l146 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1920 1500 2 1 {name=l147 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=ML1nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 2 1 {name=l148 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 1790 2 1 {name=l149 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 1760 0 0 {name=l150 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 1760 2 1 {name=l151 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 540 1760 0 0 {name=ML2pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 1730 2 1 {name=l152 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1790 2 1 {name=l153 sig_type=std_logic lab=ML2_m}
C {lab_pin.sym} 520 1760 0 0 {name=l154 sig_type=std_logic lab=sa}
C {lab_pin.sym} 560 1760 2 1 {name=l155 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 880 1760 0 0 {name=ML2pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1730 2 1 {name=l156 sig_type=std_logic lab=ML2_m}
C {lab_pin.sym} 900 1790 2 1 {name=l157 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1760 0 0 {name=l158 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 1760 2 1 {name=l159 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1760 0 0 {name=ML2na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1730 2 1 {name=l160 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 1790 2 1 {name=l161 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1200 1760 0 0 {name=l162 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1240 1760 2 1 {name=l163 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1760 0 0 {name=ML2nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1730 2 1 {name=l164 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 1790 2 1 {name=l165 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 1760 0 0 {name=l166 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 1760 2 1 {name=l167 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 1760 0 0 {name=Cwire_xa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 1730 2 1 {name=l168 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1900 1790 2 1 {name=l169 sig_type=std_logic lab=vssa}
C {capa.sym} 200 2020 0 0 {name=Cwire_xb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1990 2 1 {name=l170 sig_type=std_logic lab=xb}
C {lab_pin.sym} 200 2050 2 1 {name=l171 sig_type=std_logic lab=vssa}
C {capa.sym} 540 2020 0 0 {name=Cwire_oa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 1990 2 1 {name=l172 sig_type=std_logic lab=oa}
C {lab_pin.sym} 540 2050 2 1 {name=l173 sig_type=std_logic lab=vssa}
C {capa.sym} 880 2020 0 0 {name=Cwire_ob m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 1990 2 1 {name=l174 sig_type=std_logic lab=ob}
C {lab_pin.sym} 880 2050 2 1 {name=l175 sig_type=std_logic lab=vssa}
C {capa.sym} 1220 2020 0 0 {name=Cwire_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 1990 2 1 {name=l176 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 2050 2 1 {name=l177 sig_type=std_logic lab=vssa}
C {capa.sym} 1560 2020 0 0 {name=Cwire_qb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1990 2 1 {name=l178 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1560 2050 2 1 {name=l179 sig_type=std_logic lab=vssa}
C {capa.sym} 1900 2020 0 0 {name=Cwire_an m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 1990 2 1 {name=l180 sig_type=std_logic lab=an}
C {lab_pin.sym} 1900 2050 2 1 {name=l181 sig_type=std_logic lab=vssa}
C {capa.sym} 200 2280 0 0 {name=Cwire_ap m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2250 2 1 {name=l182 sig_type=std_logic lab=ap}
C {lab_pin.sym} 200 2310 2 1 {name=l183 sig_type=std_logic lab=vssa}
C {capa.sym} 540 2280 0 0 {name=Cwire_ptail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 2250 2 1 {name=l184 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 540 2310 2 1 {name=l185 sig_type=std_logic lab=vssa}
C {capa.sym} 880 2280 0 0 {name=Cwire_nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 2250 2 1 {name=l186 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 2310 2 1 {name=l187 sig_type=std_logic lab=vssa}
C {capa.sym} 1220 2280 0 0 {name=Cwire_stbi m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1220 2250 2 1 {name=l188 sig_type=std_logic lab=stbi}
C {lab_pin.sym} 1220 2310 2 1 {name=l189 sig_type=std_logic lab=vssa}
