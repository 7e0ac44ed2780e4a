v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 40 0 0 {name=p3 lab=req}
C {ipin.sym} -300 60 0 0 {name=p4 lab=stb}
C {opin.sym} -300 80 0 0 {name=p5 lab=chop}
C {opin.sym} -300 100 0 0 {name=p6 lab=chop_b}
C {opin.sym} -300 120 0 0 {name=p7 lab=chd}
C {opin.sym} -300 140 0 0 {name=p8 lab=chx}
T {strobe delayed by about 80 ns, past the decision and the kickback} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MS1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 2 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 230 2 1 {name=l2 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=stb}
C {lab_pin.sym} 120 200 2 1 {name=l4 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MS1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 2 1 {name=l5 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 460 230 2 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 200 0 0 {name=l7 sig_type=std_logic lab=stb}
C {lab_pin.sym} 460 200 2 1 {name=l8 sig_type=std_logic lab=vssa}
T {small logic load} 380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=RDS W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 2 1 {name=l9 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 780 230 2 1 {name=l10 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 760 200 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {sets the delay with CDS} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=CDS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 2 1 {name=l12 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 1120 230 2 1 {name=l13 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MS2p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 2 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 230 2 1 {name=l15 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 1440 200 0 0 {name=l16 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 1480 200 2 1 {name=l17 sig_type=std_logic lab=vdda}
T {slow input edge, long channel} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MS2n L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 2 1 {name=l18 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 1820 230 2 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 200 0 0 {name=l20 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 1820 200 2 1 {name=l21 sig_type=std_logic lab=vssa}
T {small logic load} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 200 0 0 {name=MS3p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 170 2 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2160 230 2 1 {name=l23 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 2120 200 0 0 {name=l24 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 2160 200 2 1 {name=l25 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 2080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 200 0 0 {name=MS3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 170 2 1 {name=l26 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 2500 230 2 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2460 200 0 0 {name=l28 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 2500 200 2 1 {name=l29 sig_type=std_logic lab=vssa}
T {small logic load} 2420 250 0 0 0.2 0.2 {}
T {retiming on the delayed strobe, cleared by the request} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MCMpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 2 1 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 470 2 1 {name=l31 sig_type=std_logic lab=CM_p}
C {lab_pin.sym} 80 440 0 0 {name=l32 sig_type=std_logic lab=req}
C {lab_pin.sym} 120 440 2 1 {name=l33 sig_type=std_logic lab=vdda}
T {master, open while dstb is low} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 440 0 0 {name=MCMpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 410 2 1 {name=l34 sig_type=std_logic lab=CM_p}
C {lab_pin.sym} 460 470 2 1 {name=l35 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 420 440 0 0 {name=l36 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 460 440 2 1 {name=l37 sig_type=std_logic lab=vdda}
T {clock gate of the stack} 380 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MCMnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 2 1 {name=l38 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 800 470 2 1 {name=l39 sig_type=std_logic lab=CM_n}
C {lab_pin.sym} 760 440 0 0 {name=l40 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 800 440 2 1 {name=l41 sig_type=std_logic lab=vssa}
T {clock gate of the stack} 720 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 440 0 0 {name=MCMna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 410 2 1 {name=l42 sig_type=std_logic lab=CM_n}
C {lab_pin.sym} 1140 470 2 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 440 0 0 {name=l44 sig_type=std_logic lab=req}
C {lab_pin.sym} 1140 440 2 1 {name=l45 sig_type=std_logic lab=vssa}
T {latch, light load} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 440 0 0 {name=MIMp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 410 2 1 {name=l46 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 470 2 1 {name=l47 sig_type=std_logic lab=m}
C {lab_pin.sym} 1440 440 0 0 {name=l48 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1480 440 2 1 {name=l49 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 1400 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MIMn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 2 1 {name=l50 sig_type=std_logic lab=m}
C {lab_pin.sym} 1820 470 2 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 440 0 0 {name=l52 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1820 440 2 1 {name=l53 sig_type=std_logic lab=vssa}
T {small logic load} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 440 0 0 {name=MCKpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 410 2 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2160 470 2 1 {name=l55 sig_type=std_logic lab=CK_p}
C {lab_pin.sym} 2120 440 0 0 {name=l56 sig_type=std_logic lab=m}
C {lab_pin.sym} 2160 440 2 1 {name=l57 sig_type=std_logic lab=vdda}
T {master keeper} 2080 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 440 0 0 {name=MCKpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 410 2 1 {name=l58 sig_type=std_logic lab=CK_p}
C {lab_pin.sym} 2500 470 2 1 {name=l59 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 2460 440 0 0 {name=l60 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 2500 440 2 1 {name=l61 sig_type=std_logic lab=vdda}
T {clock gate of the stack} 2420 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MCKnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 2 1 {name=l62 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 120 710 2 1 {name=l63 sig_type=std_logic lab=CK_n}
C {lab_pin.sym} 80 680 0 0 {name=l64 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 120 680 2 1 {name=l65 sig_type=std_logic lab=vssa}
T {clock gate of the stack} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 680 0 0 {name=MCKna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 650 2 1 {name=l66 sig_type=std_logic lab=CK_n}
C {lab_pin.sym} 460 710 2 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 680 0 0 {name=l68 sig_type=std_logic lab=m}
C {lab_pin.sym} 460 680 2 1 {name=l69 sig_type=std_logic lab=vssa}
T {latch, light load} 380 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 680 0 0 {name=MCSpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 650 2 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 710 2 1 {name=l71 sig_type=std_logic lab=CS_p}
C {lab_pin.sym} 760 680 0 0 {name=l72 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 800 680 2 1 {name=l73 sig_type=std_logic lab=vdda}
T {slave, open while dstb is high} 720 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 680 0 0 {name=MCSpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 650 2 1 {name=l74 sig_type=std_logic lab=CS_p}
C {lab_pin.sym} 1140 710 2 1 {name=l75 sig_type=std_logic lab=s}
C {lab_pin.sym} 1100 680 0 0 {name=l76 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 1140 680 2 1 {name=l77 sig_type=std_logic lab=vdda}
T {clock gate of the stack} 1060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 680 0 0 {name=MCSnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 650 2 1 {name=l78 sig_type=std_logic lab=s}
C {lab_pin.sym} 1480 710 2 1 {name=l79 sig_type=std_logic lab=CS_n}
C {lab_pin.sym} 1440 680 0 0 {name=l80 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 1480 680 2 1 {name=l81 sig_type=std_logic lab=vssa}
T {clock gate of the stack} 1400 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=MCSna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 650 2 1 {name=l82 sig_type=std_logic lab=CS_n}
C {lab_pin.sym} 1820 710 2 1 {name=l83 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 680 0 0 {name=l84 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1820 680 2 1 {name=l85 sig_type=std_logic lab=vssa}
T {latch, light load} 1740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 680 0 0 {name=MISp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 650 2 1 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2160 710 2 1 {name=l87 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 2120 680 0 0 {name=l88 sig_type=std_logic lab=s}
C {lab_pin.sym} 2160 680 2 1 {name=l89 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 2080 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 680 0 0 {name=MISn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 650 2 1 {name=l90 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 2500 710 2 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2460 680 0 0 {name=l92 sig_type=std_logic lab=s}
C {lab_pin.sym} 2500 680 2 1 {name=l93 sig_type=std_logic lab=vssa}
T {small logic load} 2420 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 920 0 0 {name=MCLpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 890 2 1 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 950 2 1 {name=l95 sig_type=std_logic lab=CL_p}
C {lab_pin.sym} 80 920 0 0 {name=l96 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 120 920 2 1 {name=l97 sig_type=std_logic lab=vdda}
T {slave keeper} 40 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 920 0 0 {name=MCLpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 890 2 1 {name=l98 sig_type=std_logic lab=CL_p}
C {lab_pin.sym} 460 950 2 1 {name=l99 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 920 0 0 {name=l100 sig_type=std_logic lab=dstb}
C {lab_pin.sym} 460 920 2 1 {name=l101 sig_type=std_logic lab=vdda}
T {clock gate of the stack} 380 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 920 0 0 {name=MCLnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 890 2 1 {name=l102 sig_type=std_logic lab=s}
C {lab_pin.sym} 800 950 2 1 {name=l103 sig_type=std_logic lab=CL_n}
C {lab_pin.sym} 760 920 0 0 {name=l104 sig_type=std_logic lab=dstb_b}
C {lab_pin.sym} 800 920 2 1 {name=l105 sig_type=std_logic lab=vssa}
T {clock gate of the stack} 720 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 920 0 0 {name=MCLna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 890 2 1 {name=l106 sig_type=std_logic lab=CL_n}
C {lab_pin.sym} 1140 950 2 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 920 0 0 {name=l108 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 1140 920 2 1 {name=l109 sig_type=std_logic lab=vssa}
T {latch, light load} 1060 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 920 0 0 {name=MNCpa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 890 2 1 {name=l110 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 950 2 1 {name=l111 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 1440 920 0 0 {name=l112 sig_type=std_logic lab=s}
C {lab_pin.sym} 1480 920 2 1 {name=l113 sig_type=std_logic lab=vdda}
T {nand, light load} 1400 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 920 0 0 {name=MNCpb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 890 2 1 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 950 2 1 {name=l115 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 1780 920 0 0 {name=l116 sig_type=std_logic lab=req}
C {lab_pin.sym} 1820 920 2 1 {name=l117 sig_type=std_logic lab=vdda}
T {nand, light load} 1740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 920 0 0 {name=MNCna L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 890 2 1 {name=l118 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 2160 950 2 1 {name=l119 sig_type=std_logic lab=NC_m}
C {lab_pin.sym} 2120 920 0 0 {name=l120 sig_type=std_logic lab=s}
C {lab_pin.sym} 2160 920 2 1 {name=l121 sig_type=std_logic lab=vssa}
T {stacked, twice the inverter nfet} 2080 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 920 0 0 {name=MNCnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 890 2 1 {name=l122 sig_type=std_logic lab=NC_m}
C {lab_pin.sym} 2500 950 2 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2460 920 0 0 {name=l124 sig_type=std_logic lab=req}
C {lab_pin.sym} 2500 920 2 1 {name=l125 sig_type=std_logic lab=vssa}
T {stacked, twice the inverter nfet} 2420 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1160 0 0 {name=MICp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1130 2 1 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1190 2 1 {name=l127 sig_type=std_logic lab=c}
C {lab_pin.sym} 80 1160 0 0 {name=l128 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 120 1160 2 1 {name=l129 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 40 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1160 0 0 {name=MICn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1130 2 1 {name=l130 sig_type=std_logic lab=c}
C {lab_pin.sym} 460 1190 2 1 {name=l131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 1160 0 0 {name=l132 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 460 1160 2 1 {name=l133 sig_type=std_logic lab=vssa}
T {small logic load} 380 1210 0 0 0.2 0.2 {}
T {fold and sink chopper gates} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MDBp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 2 1 {name=l134 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1430 2 1 {name=l135 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 80 1400 0 0 {name=l136 sig_type=std_logic lab=c}
C {lab_pin.sym} 120 1400 2 1 {name=l137 sig_type=std_logic lab=vdda}
T {drives 2 fold and 2 sink switch gates} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1400 0 0 {name=MDBn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1370 2 1 {name=l138 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 460 1430 2 1 {name=l139 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 1400 0 0 {name=l140 sig_type=std_logic lab=c}
C {lab_pin.sym} 460 1400 2 1 {name=l141 sig_type=std_logic lab=vssa}
T {small logic load} 380 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=MDCp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 2 1 {name=l142 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 1430 2 1 {name=l143 sig_type=std_logic lab=chop}
C {lab_pin.sym} 760 1400 0 0 {name=l144 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 800 1400 2 1 {name=l145 sig_type=std_logic lab=vdda}
T {drives 2 fold and 2 sink switch gates} 720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=MDCn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1370 2 1 {name=l146 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1140 1430 2 1 {name=l147 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 1400 0 0 {name=l148 sig_type=std_logic lab=c_b}
C {lab_pin.sym} 1140 1400 2 1 {name=l149 sig_type=std_logic lab=vssa}
T {small logic load} 1060 1450 0 0 0.2 0.2 {}
T {input chopper, after the inner ones: two NOR gates with opposite edges, break before make} 0 1540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MD1p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 2 1 {name=l150 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1670 2 1 {name=l151 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 80 1640 0 0 {name=l152 sig_type=std_logic lab=c}
C {lab_pin.sym} 120 1640 2 1 {name=l153 sig_type=std_logic lab=vdda}
T {long channel sets the lag} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1640 0 0 {name=MD1n L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1610 2 1 {name=l154 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 460 1670 2 1 {name=l155 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 1640 0 0 {name=l156 sig_type=std_logic lab=c}
C {lab_pin.sym} 460 1640 2 1 {name=l157 sig_type=std_logic lab=vssa}
T {small logic load} 380 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1640 0 0 {name=MD2p L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1610 2 1 {name=l158 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 1670 2 1 {name=l159 sig_type=std_logic lab=cd}
C {lab_pin.sym} 760 1640 0 0 {name=l160 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 800 1640 2 1 {name=l161 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 720 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1640 0 0 {name=MD2n L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1610 2 1 {name=l162 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1140 1670 2 1 {name=l163 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 1640 0 0 {name=l164 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1140 1640 2 1 {name=l165 sig_type=std_logic lab=vssa}
T {small logic load} 1060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1640 0 0 {name=MD3p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1610 2 1 {name=l166 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 1670 2 1 {name=l167 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 1440 1640 0 0 {name=l168 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1480 1640 2 1 {name=l169 sig_type=std_logic lab=vdda}
T {short gap, one inverter} 1400 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1640 0 0 {name=MD3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1610 2 1 {name=l170 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 1820 1670 2 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 1640 0 0 {name=l172 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1820 1640 2 1 {name=l173 sig_type=std_logic lab=vssa}
T {small logic load} 1740 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1640 0 0 {name=MD4p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1610 2 1 {name=l174 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2160 1670 2 1 {name=l175 sig_type=std_logic lab=cdd}
C {lab_pin.sym} 2120 1640 0 0 {name=l176 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 2160 1640 2 1 {name=l177 sig_type=std_logic lab=vdda}
T {twice the nfet for even edges} 2080 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1640 0 0 {name=MD4n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1610 2 1 {name=l178 sig_type=std_logic lab=cdd}
C {lab_pin.sym} 2500 1670 2 1 {name=l179 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2460 1640 0 0 {name=l180 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 2500 1640 2 1 {name=l181 sig_type=std_logic lab=vssa}
T {small logic load} 2420 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1880 0 0 {name=MNDpa L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1850 2 1 {name=l182 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1910 2 1 {name=l183 sig_type=std_logic lab=ND_m}
C {lab_pin.sym} 80 1880 0 0 {name=l184 sig_type=std_logic lab=cd}
C {lab_pin.sym} 120 1880 2 1 {name=l185 sig_type=std_logic lab=vdda}
T {stacked, drives two 60 um switch gates} 40 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1880 0 0 {name=MNDpb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1850 2 1 {name=l186 sig_type=std_logic lab=ND_m}
C {lab_pin.sym} 460 1910 2 1 {name=l187 sig_type=std_logic lab=chd}
C {lab_pin.sym} 420 1880 0 0 {name=l188 sig_type=std_logic lab=cdd}
C {lab_pin.sym} 460 1880 2 1 {name=l189 sig_type=std_logic lab=vdda}
T {stacked, drives two 60 um switch gates} 380 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1880 0 0 {name=MNDna L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1850 2 1 {name=l190 sig_type=std_logic lab=chd}
C {lab_pin.sym} 800 1910 2 1 {name=l191 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 760 1880 0 0 {name=l192 sig_type=std_logic lab=cd}
C {lab_pin.sym} 800 1880 2 1 {name=l193 sig_type=std_logic lab=vssa}
T {drives two 60 um switch gates} 720 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1880 0 0 {name=MNDnb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1850 2 1 {name=l194 sig_type=std_logic lab=chd}
C {lab_pin.sym} 1140 1910 2 1 {name=l195 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 1880 0 0 {name=l196 sig_type=std_logic lab=cdd}
C {lab_pin.sym} 1140 1880 2 1 {name=l197 sig_type=std_logic lab=vssa}
T {drives two 60 um switch gates} 1060 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1880 0 0 {name=MNXpa L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1850 2 1 {name=l198 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 1910 2 1 {name=l199 sig_type=std_logic lab=NX_m}
C {lab_pin.sym} 1440 1880 0 0 {name=l200 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1480 1880 2 1 {name=l201 sig_type=std_logic lab=vdda}
T {stacked, drives two 60 um switch gates} 1400 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1880 0 0 {name=MNXpb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1850 2 1 {name=l202 sig_type=std_logic lab=NX_m}
C {lab_pin.sym} 1820 1910 2 1 {name=l203 sig_type=std_logic lab=chx}
C {lab_pin.sym} 1780 1880 0 0 {name=l204 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 1820 1880 2 1 {name=l205 sig_type=std_logic lab=vdda}
T {stacked, drives two 60 um switch gates} 1740 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1880 0 0 {name=MNXna L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 1850 2 1 {name=l206 sig_type=std_logic lab=chx}
C {lab_pin.sym} 2160 1910 2 1 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2120 1880 0 0 {name=l208 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 2160 1880 2 1 {name=l209 sig_type=std_logic lab=vssa}
T {drives two 60 um switch gates} 2080 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1880 0 0 {name=MNXnb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 1850 2 1 {name=l210 sig_type=std_logic lab=chx}
C {lab_pin.sym} 2500 1910 2 1 {name=l211 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2460 1880 0 0 {name=l212 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 2500 1880 2 1 {name=l213 sig_type=std_logic lab=vssa}
T {drives two 60 um switch gates} 2420 1930 0 0 0.2 0.2 {}
T {estimated wiring} 0 2180 0 0 0.4 0.4 {}
C {capa.sym} 100 2280 0 0 {name=Cwire_chop m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2250 2 1 {name=l214 sig_type=std_logic lab=chop}
C {lab_pin.sym} 100 2310 2 1 {name=l215 sig_type=std_logic lab=vssa}
C {capa.sym} 440 2280 0 0 {name=Cwire_chop_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 2250 2 1 {name=l216 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 440 2310 2 1 {name=l217 sig_type=std_logic lab=vssa}
C {capa.sym} 780 2280 0 0 {name=Cwire_chd m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 2250 2 1 {name=l218 sig_type=std_logic lab=chd}
C {lab_pin.sym} 780 2310 2 1 {name=l219 sig_type=std_logic lab=vssa}
C {capa.sym} 1120 2280 0 0 {name=Cwire_chx m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 2250 2 1 {name=l220 sig_type=std_logic lab=chx}
C {lab_pin.sym} 1120 2310 2 1 {name=l221 sig_type=std_logic lab=vssa}
C {capa.sym} 1460 2280 0 0 {name=Cwire_m_b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 2250 2 1 {name=l222 sig_type=std_logic lab=m_b}
C {lab_pin.sym} 1460 2310 2 1 {name=l223 sig_type=std_logic lab=vssa}
C {capa.sym} 1800 2280 0 0 {name=Cwire_s m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2250 2 1 {name=l224 sig_type=std_logic lab=s}
C {lab_pin.sym} 1800 2310 2 1 {name=l225 sig_type=std_logic lab=vssa}
C {capa.sym} 2140 2280 0 0 {name=Cwire_c m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2140 2250 2 1 {name=l226 sig_type=std_logic lab=c}
C {lab_pin.sym} 2140 2310 2 1 {name=l227 sig_type=std_logic lab=vssa}
C {capa.sym} 2480 2280 0 0 {name=Cwire_cd m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2480 2250 2 1 {name=l228 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2480 2310 2 1 {name=l229 sig_type=std_logic lab=vssa}
C {capa.sym} 2820 2280 0 0 {name=Cwire_ds1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2820 2250 2 1 {name=l230 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 2820 2310 2 1 {name=l231 sig_type=std_logic lab=vssa}
T {The request is retimed about 80 ns after the strobe rises. By then the quantizer has latched and the amplifier has} 0 2440 0 0 0.3 0.3 {}
T {settled from the comparators' kickback, because any summing-node difference left at the swap is carried across by the} 0 2470 0 0 0.3 0.3 {}
T {pair's gate capacitance. The strobe itself ends at the clock edge, 8 ns before ph2, which is too late. A low request clears at once.} 0 2500 0 0 0.3 0.3 {}
T {The fold and sink choppers move first while the gates still sit on the summing nodes, then the input chopper} 0 2530 0 0 0.3 0.3 {}
T {breaks and makes about 0.6 ns later. The gates float only in that short gap, when nothing inside the amplifier moves,} 0 2560 0 0 0.3 0.3 {}
T {so no step of the folding nodes is trapped on them. chd falls while chx rises, one inverter apart, so the} 0 2590 0 0 0.3 0.3 {}
T {feedthrough of the two switch pairs onto the summing nodes largely cancels.} 0 2620 0 0 0.3 0.3 {}
