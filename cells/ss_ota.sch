v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vssa}
C {iopin.sym} -300 40 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 60 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p5 lab=inn}
C {opin.sym} -300 100 0 0 {name=p6 lab=outp}
C {opin.sym} -300 120 0 0 {name=p7 lab=outn}
C {ipin.sym} -300 140 0 0 {name=p8 lab=cmsp}
C {ipin.sym} -300 160 0 0 {name=p9 lab=cmsn}
C {ipin.sym} -300 180 0 0 {name=p10 lab=vcm}
C {ipin.sym} -300 200 0 0 {name=p11 lab=ph1}
C {ipin.sym} -300 220 0 0 {name=p12 lab=ph1_b}
C {ipin.sym} -300 240 0 0 {name=p13 lab=ph2}
C {ipin.sym} -300 260 0 0 {name=p14 lab=ph2_b}
C {ipin.sym} -300 280 0 0 {name=p15 lab=chop}
C {ipin.sym} -300 300 0 0 {name=p16 lab=chop_b}
C {ipin.sym} -300 320 0 0 {name=p17 lab=chd}
C {ipin.sym} -300 340 0 0 {name=p18 lab=chx}
C {ipin.sym} -300 360 0 0 {name=p19 lab=pre}
T {bias from ib_ota} 0 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MB0 L=2 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 2 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 490 2 1 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 460 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 460 2 1 {name=l4 sig_type=std_logic lab=vssa}
T {ib_ota diode, 2 units of 2 uA} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=MB1 L=2 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 2 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 490 2 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 460 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 460 2 1 {name=l8 sig_type=std_logic lab=vssa}
T {4 uA into MPB} 400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 460 0 0 {name=MPB L=0.5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 430 2 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 490 2 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 460 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 460 2 1 {name=l12 sig_type=std_logic lab=vdda}
T {output pfet unit, 2 units} 760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 460 0 0 {name=MPB2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 430 2 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 490 2 1 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1160 460 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 460 2 1 {name=l16 sig_type=std_logic lab=vdda}
T {2 uA for the ncas bias} 1120 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 460 0 0 {name=MNB2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 430 2 1 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1560 490 2 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 460 0 0 {name=l19 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1560 460 2 1 {name=l20 sig_type=std_logic lab=vssa}
T {low W/L sets the ncas gate} 1480 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 460 0 0 {name=MB3 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 430 2 1 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1920 490 2 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 460 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1920 460 2 1 {name=l24 sig_type=std_logic lab=vssa}
T {2 uA for the pcas bias} 1840 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 460 0 0 {name=MPB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 430 2 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 490 2 1 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2240 460 0 0 {name=l27 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2280 460 2 1 {name=l28 sig_type=std_logic lab=vdda}
T {low W/L sets the pcas gate} 2200 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 460 0 0 {name=MPB4 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 430 2 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 490 2 1 {name=l30 sig_type=std_logic lab=bmid}
C {lab_pin.sym} 2600 460 0 0 {name=l31 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2640 460 2 1 {name=l32 sig_type=std_logic lab=vdda}
T {2 uA into the cmfb replica, a copy of MPR} 2560 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 720 0 0 {name=MCMR L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 690 2 1 {name=l33 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 120 750 2 1 {name=l34 sig_type=std_logic lab=scmr}
C {lab_pin.sym} 80 720 0 0 {name=l35 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 120 720 2 1 {name=l36 sig_type=std_logic lab=vssa}
T {replica of MCM} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 720 0 0 {name=RCMR W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 690 2 1 {name=l37 sig_type=std_logic lab=scmr}
C {lab_pin.sym} 460 750 2 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 720 0 0 {name=l39 sig_type=std_logic lab=vssa}
T {as RCM} 400 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 460 0 0 {name=MPB4C L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 430 2 1 {name=l353 sig_type=std_logic lab=bmid}
C {lab_pin.sym} 3000 490 2 1 {name=l354 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2960 460 0 0 {name=l355 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3000 460 2 1 {name=l356 sig_type=std_logic lab=vdda}
T {holds MPB4 at the drain voltage of MPR} 2920 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 720 0 0 {name=MB4 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 690 2 1 {name=l357 sig_type=std_logic lab=rsense}
C {lab_pin.sym} 840 750 2 1 {name=l358 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 720 0 0 {name=l359 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 720 2 1 {name=l360 sig_type=std_logic lab=vssa}
T {ib_ota unit, drain held at the diode voltage} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 720 0 0 {name=MPR L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 690 2 1 {name=l361 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 750 2 1 {name=l362 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 1160 720 0 0 {name=l363 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1200 720 2 1 {name=l364 sig_type=std_logic lab=vdda}
T {as MPB4} 1120 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 720 0 0 {name=MPRC L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 690 2 1 {name=l365 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 1560 750 2 1 {name=l366 sig_type=std_logic lab=rsense}
C {lab_pin.sym} 1520 720 0 0 {name=l367 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1560 720 2 1 {name=l368 sig_type=std_logic lab=vdda}
T {as MPB4C} 1480 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 720 0 0 {name=MRA L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 690 2 1 {name=l369 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 1920 750 2 1 {name=l370 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1880 720 0 0 {name=l371 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1920 720 2 1 {name=l372 sig_type=std_logic lab=vssa}
T {sense pair, 2 uA a side} 1840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 720 0 0 {name=MRB L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 690 2 1 {name=l373 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 750 2 1 {name=l374 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2240 720 0 0 {name=l375 sig_type=std_logic lab=rsense}
C {lab_pin.sym} 2280 720 2 1 {name=l376 sig_type=std_logic lab=vssa}
T {sense pair, 2 uA a side} 2200 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 720 0 0 {name=MRD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 690 2 1 {name=l377 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 750 2 1 {name=l378 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2600 720 0 0 {name=l379 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2640 720 2 1 {name=l380 sig_type=std_logic lab=vdda}
T {load as MPR, balances the pair} 2560 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 720 0 0 {name=MRT L=2 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 690 2 1 {name=l381 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 3000 750 2 1 {name=l382 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2960 720 0 0 {name=l383 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3000 720 2 1 {name=l384 sig_type=std_logic lab=vssa}
T {pair tail, 2 units} 2920 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 720 0 0 {name=MRC L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 690 2 1 {name=l385 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3360 750 2 1 {name=l386 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3320 720 0 0 {name=l387 sig_type=std_logic lab=rsense}
C {lab_pin.sym} 3360 720 2 1 {name=l388 sig_type=std_logic lab=vdda}
T {gate capacitance sets the rsense loop pole, sized at slow_cold} 3280 770 0 0 0.2 0.2 {}
T {input pair and folded cascode} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 980 0 0 {name=M1 L=2.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 950 2 1 {name=l40 sig_type=std_logic lab=fp}
C {lab_pin.sym} 120 1010 2 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 980 0 0 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 120 980 2 1 {name=l43 sig_type=std_logic lab=vssa}
T {250 um2 for 0.5 mV offset sigma} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 980 0 0 {name=M2 L=2.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 950 2 1 {name=l44 sig_type=std_logic lab=fn}
C {lab_pin.sym} 480 1010 2 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 980 0 0 {name=l46 sig_type=std_logic lab=g2}
C {lab_pin.sym} 480 980 2 1 {name=l47 sig_type=std_logic lab=vssa}
T {250 um2 for 0.5 mV offset sigma} 400 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=MT L=2 W=2.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 950 2 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 1010 2 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 980 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 980 2 1 {name=l51 sig_type=std_logic lab=vssa}
T {tail, 12 uA} 760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 980 0 0 {name=MPFP L=1 W=3 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 950 2 1 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 1010 2 1 {name=l53 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1160 980 0 0 {name=l54 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1200 980 2 1 {name=l55 sig_type=std_logic lab=vdda}
T {fold source 12 uA, set by the cmfb} 1120 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 980 0 0 {name=MPFN L=1 W=3 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 950 2 1 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 1010 2 1 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1520 980 0 0 {name=l58 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1560 980 2 1 {name=l59 sig_type=std_logic lab=vdda}
T {fold source 12 uA, set by the cmfb} 1480 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 980 0 0 {name=MPCP L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 2 1 {name=l60 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1920 1010 2 1 {name=l61 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1880 980 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1920 980 2 1 {name=l63 sig_type=std_logic lab=vdda}
T {pcas} 1840 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 980 0 0 {name=MPCN L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 950 2 1 {name=l64 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2280 1010 2 1 {name=l65 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2240 980 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2280 980 2 1 {name=l67 sig_type=std_logic lab=vdda}
T {pcas} 2200 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 980 0 0 {name=MNCP L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 950 2 1 {name=l68 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2640 1010 2 1 {name=l69 sig_type=std_logic lab=np}
C {lab_pin.sym} 2600 980 0 0 {name=l70 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2640 980 2 1 {name=l71 sig_type=std_logic lab=vssa}
T {ncas} 2560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=MNCN L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 2 1 {name=l72 sig_type=std_logic lab=xn}
C {lab_pin.sym} 120 1270 2 1 {name=l73 sig_type=std_logic lab=nn}
C {lab_pin.sym} 80 1240 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 1240 2 1 {name=l75 sig_type=std_logic lab=vssa}
T {ncas} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1240 0 0 {name=MSP L=2 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1210 2 1 {name=l76 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 1270 2 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 1240 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 1240 2 1 {name=l79 sig_type=std_logic lab=vssa}
T {sink 6 uA} 400 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1240 0 0 {name=MSN L=2 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1210 2 1 {name=l80 sig_type=std_logic lab=sn}
C {lab_pin.sym} 840 1270 2 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 1240 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 1240 2 1 {name=l83 sig_type=std_logic lab=vssa}
T {sink 6 uA} 760 1290 0 0 0.2 0.2 {}
T {class-AB output} 0 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MNOP L=0.5 W=17.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 2 1 {name=l84 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 1530 2 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 1500 0 0 {name=l86 sig_type=std_logic lab=xp}
C {lab_pin.sym} 120 1500 2 1 {name=l87 sig_type=std_logic lab=vssa}
T {output nfet, xp stays near 0.64 V at 16 uA} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1500 0 0 {name=MNON L=0.5 W=17.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1470 2 1 {name=l88 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 1530 2 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 1500 0 0 {name=l90 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 1500 2 1 {name=l91 sig_type=std_logic lab=vssa}
T {output nfet, xp stays near 0.64 V at 16 uA} 400 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1500 0 0 {name=MPOP L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1470 2 1 {name=l92 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 1530 2 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 1500 0 0 {name=l94 sig_type=std_logic lab=gp}
C {lab_pin.sym} 840 1500 2 1 {name=l95 sig_type=std_logic lab=vdda}
T {16 uA from MPB, for gain margin in the hold} 760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1500 0 0 {name=MPON L=0.5 W=5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1470 2 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 1530 2 1 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1160 1500 0 0 {name=l98 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1200 1500 2 1 {name=l99 sig_type=std_logic lab=vdda}
T {16 uA from MPB, for gain margin in the hold} 1120 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1500 0 0 {name=CLSP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 1470 2 1 {name=l100 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1540 1530 2 1 {name=l101 sig_type=std_logic lab=gp}
T {level shifter, 3x the pfet gate} 1480 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1500 0 0 {name=CLSN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1470 2 1 {name=l102 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1900 1530 2 1 {name=l103 sig_type=std_logic lab=gn}
T {level shifter, 3x the pfet gate} 1840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1500 0 0 {name=MRP0 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1470 2 1 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 1530 2 1 {name=l105 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 2240 1500 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 1500 2 1 {name=l107 sig_type=std_logic lab=vssa}
T {triode chain, about 0.5 MOhm from vbp, so the level shift settles within a few cycles} 2200 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1760 0 0 {name=MRP1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1730 2 1 {name=l124 sig_type=std_logic lab=rp0}
C {lab_pin.sym} 1200 1790 2 1 {name=l125 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1160 1760 0 0 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 1760 2 1 {name=l127 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1760 0 0 {name=MRN0 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1730 2 1 {name=l128 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 1790 2 1 {name=l129 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 1520 1760 0 0 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 1760 2 1 {name=l131 sig_type=std_logic lab=vssa}
T {triode chain, about 0.5 MOhm from vbp, so the level shift settles within a few cycles} 1480 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2020 0 0 {name=MRN1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1990 2 1 {name=l148 sig_type=std_logic lab=rn0}
C {lab_pin.sym} 480 2050 2 1 {name=l149 sig_type=std_logic lab=gn}
C {lab_pin.sym} 440 2020 0 0 {name=l150 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 2020 2 1 {name=l151 sig_type=std_logic lab=vssa}
T {split compensation} 0 2180 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2280 0 0 {name=CCFP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 2250 2 1 {name=l152 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 2310 2 1 {name=l153 sig_type=std_logic lab=cp}
T {2/3 of Cc to the cascode source} 40 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2280 0 0 {name=CCFN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 2250 2 1 {name=l154 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 2310 2 1 {name=l155 sig_type=std_logic lab=cn}
T {2/3 of Cc to the cascode source} 400 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2280 0 0 {name=CCMP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 2250 2 1 {name=l156 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 2310 2 1 {name=l157 sig_type=std_logic lab=xp}
T {1/3 of Cc, direct Miller} 760 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 2280 0 0 {name=CCMN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 2250 2 1 {name=l158 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 2310 2 1 {name=l159 sig_type=std_logic lab=xn}
T {1/3 of Cc, direct Miller} 1120 2330 0 0 0.2 0.2 {}
T {switched-capacitor cmfb} 0 2440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2540 0 0 {name=MCM L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2510 2 1 {name=l160 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 120 2570 2 1 {name=l161 sig_type=std_logic lab=scm}
C {lab_pin.sym} 80 2540 0 0 {name=l162 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 2540 2 1 {name=l163 sig_type=std_logic lab=vssa}
T {cm control, 2 uA} 40 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 2540 0 0 {name=RCM W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 2510 2 1 {name=l164 sig_type=std_logic lab=scm}
C {lab_pin.sym} 460 2570 2 1 {name=l165 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 2540 0 0 {name=l166 sig_type=std_logic lab=vssa}
T {100 kOhm keeps the cm loop below the ncm pole} 400 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2540 0 0 {name=MPCM L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2510 2 1 {name=l167 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 2570 2 1 {name=l168 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 800 2540 0 0 {name=l169 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 840 2540 2 1 {name=l170 sig_type=std_logic lab=vdda}
T {one fold unit} 760 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 2540 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 2510 2 1 {name=l171 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 1180 2570 2 1 {name=l172 sig_type=std_logic lab=cmc}
T {cm sense} 1120 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 2540 0 0 {name=CCN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 2510 2 1 {name=l173 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 1540 2570 2 1 {name=l174 sig_type=std_logic lab=cmc}
T {cm sense} 1480 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2540 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2510 2 1 {name=l175 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1900 2570 2 1 {name=l176 sig_type=std_logic lab=bp}
T {refresh, twice CCP, for a quick cold start} 1840 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 2540 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 2510 2 1 {name=l177 sig_type=std_logic lab=an}
C {lab_pin.sym} 2260 2570 2 1 {name=l178 sig_type=std_logic lab=bn}
T {refresh, twice CCN, for a quick cold start} 2200 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 2540 0 0 {name=MS1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2510 2 1 {name=l179 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2640 2570 2 1 {name=l180 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2600 2540 0 0 {name=l181 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2640 2540 2 1 {name=l182 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 2800 0 0 {name=MS1PP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2770 2 1 {name=l183 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 2830 2 1 {name=l184 sig_type=std_logic lab=ap}
C {lab_pin.sym} 80 2800 0 0 {name=l185 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 120 2800 2 1 {name=l186 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 2800 0 0 {name=MS2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2770 2 1 {name=l187 sig_type=std_logic lab=bp}
C {lab_pin.sym} 480 2830 2 1 {name=l188 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 440 2800 0 0 {name=l189 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 480 2800 2 1 {name=l190 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 2800 0 0 {name=MS3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 2770 2 1 {name=l191 sig_type=std_logic lab=ap}
C {lab_pin.sym} 840 2830 2 1 {name=l192 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 800 2800 0 0 {name=l193 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 840 2800 2 1 {name=l194 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2800 0 0 {name=MS3PP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 2770 2 1 {name=l195 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 1200 2830 2 1 {name=l196 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1160 2800 0 0 {name=l197 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1200 2800 2 1 {name=l198 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 2800 0 0 {name=MS4P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 2770 2 1 {name=l199 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1560 2830 2 1 {name=l200 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1520 2800 0 0 {name=l201 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1560 2800 2 1 {name=l202 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2800 0 0 {name=MS1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 2770 2 1 {name=l203 sig_type=std_logic lab=an}
C {lab_pin.sym} 1920 2830 2 1 {name=l204 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1880 2800 0 0 {name=l205 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1920 2800 2 1 {name=l206 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2260 2800 0 0 {name=MS1NP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2770 2 1 {name=l207 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2280 2830 2 1 {name=l208 sig_type=std_logic lab=an}
C {lab_pin.sym} 2240 2800 0 0 {name=l209 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 2280 2800 2 1 {name=l210 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 2800 0 0 {name=MS2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2770 2 1 {name=l211 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2640 2830 2 1 {name=l212 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2600 2800 0 0 {name=l213 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2640 2800 2 1 {name=l214 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3060 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3030 2 1 {name=l215 sig_type=std_logic lab=an}
C {lab_pin.sym} 120 3090 2 1 {name=l216 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 80 3060 0 0 {name=l217 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 120 3060 2 1 {name=l218 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 460 3060 0 0 {name=MS3NP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 3030 2 1 {name=l219 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 480 3090 2 1 {name=l220 sig_type=std_logic lab=an}
C {lab_pin.sym} 440 3060 0 0 {name=l221 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 480 3060 2 1 {name=l222 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 3060 0 0 {name=MS4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 3030 2 1 {name=l223 sig_type=std_logic lab=bn}
C {lab_pin.sym} 840 3090 2 1 {name=l224 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 800 3060 0 0 {name=l225 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 840 3060 2 1 {name=l226 sig_type=std_logic lab=vssa}
T {choppers and cmfb preset} 0 3760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3860 0 0 {name=CHI1 L=0.15 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3830 2 1 {name=l301 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 3890 2 1 {name=l302 sig_type=std_logic lab=g1}
C {lab_pin.sym} 80 3860 0 0 {name=l303 sig_type=std_logic lab=chd}
C {lab_pin.sym} 120 3860 2 1 {name=l304 sig_type=std_logic lab=vssa}
T {input chopper, direct; W=60 keeps the gate pole clear of the crossing at 0.9 V, slow_cold} 40 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 3860 0 0 {name=CHI2 L=0.15 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 3830 2 1 {name=l305 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 3890 2 1 {name=l306 sig_type=std_logic lab=g2}
C {lab_pin.sym} 440 3860 0 0 {name=l307 sig_type=std_logic lab=chd}
C {lab_pin.sym} 480 3860 2 1 {name=l308 sig_type=std_logic lab=vssa}
T {input chopper, direct; W=60 keeps the gate pole clear of the crossing at 0.9 V, slow_cold} 400 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 3860 0 0 {name=CHI3 L=0.15 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 3830 2 1 {name=l309 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 3890 2 1 {name=l310 sig_type=std_logic lab=g2}
C {lab_pin.sym} 800 3860 0 0 {name=l311 sig_type=std_logic lab=chx}
C {lab_pin.sym} 840 3860 2 1 {name=l312 sig_type=std_logic lab=vssa}
T {input chopper, crossed; W=60 keeps the gate pole clear of the crossing at 0.9 V, slow_cold} 760 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 3860 0 0 {name=CHI4 L=0.15 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 3830 2 1 {name=l313 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 3890 2 1 {name=l314 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1160 3860 0 0 {name=l315 sig_type=std_logic lab=chx}
C {lab_pin.sym} 1200 3860 2 1 {name=l316 sig_type=std_logic lab=vssa}
T {input chopper, crossed; W=60 keeps the gate pole clear of the crossing at 0.9 V, slow_cold} 1120 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 3860 0 0 {name=CHF1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 3830 2 1 {name=l317 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1560 3890 2 1 {name=l318 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1520 3860 0 0 {name=l319 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1560 3860 2 1 {name=l320 sig_type=std_logic lab=vdda}
T {fold chopper, direct; W=10 gives about 200 ohm at 1.4 V} 1480 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3860 0 0 {name=CHF2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3830 2 1 {name=l321 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1920 3890 2 1 {name=l322 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1880 3860 0 0 {name=l323 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1920 3860 2 1 {name=l324 sig_type=std_logic lab=vdda}
T {fold chopper, direct; W=10 gives about 200 ohm at 1.4 V} 1840 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 3860 0 0 {name=CHF3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 3830 2 1 {name=l325 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2280 3890 2 1 {name=l326 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2240 3860 0 0 {name=l327 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 2280 3860 2 1 {name=l328 sig_type=std_logic lab=vdda}
T {fold chopper, crossed; W=10 gives about 200 ohm at 1.4 V} 2200 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 3860 0 0 {name=CHF4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 3830 2 1 {name=l329 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2640 3890 2 1 {name=l330 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2600 3860 0 0 {name=l331 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 2640 3860 2 1 {name=l332 sig_type=std_logic lab=vdda}
T {fold chopper, crossed; W=10 gives about 200 ohm at 1.4 V} 2560 3910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4120 0 0 {name=CHS1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4090 2 1 {name=l333 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 4150 2 1 {name=l334 sig_type=std_logic lab=np}
C {lab_pin.sym} 80 4120 0 0 {name=l335 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 120 4120 2 1 {name=l336 sig_type=std_logic lab=vssa}
T {sink chopper, direct; W=5 is plenty at 0.3 V} 40 4170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4120 0 0 {name=CHS2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 4090 2 1 {name=l337 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 4150 2 1 {name=l338 sig_type=std_logic lab=nn}
C {lab_pin.sym} 440 4120 0 0 {name=l339 sig_type=std_logic lab=chop_b}
C {lab_pin.sym} 480 4120 2 1 {name=l340 sig_type=std_logic lab=vssa}
T {sink chopper, direct; W=5 is plenty at 0.3 V} 400 4170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 4120 0 0 {name=CHS3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 4090 2 1 {name=l341 sig_type=std_logic lab=sp}
C {lab_pin.sym} 840 4150 2 1 {name=l342 sig_type=std_logic lab=nn}
C {lab_pin.sym} 800 4120 0 0 {name=l343 sig_type=std_logic lab=chop}
C {lab_pin.sym} 840 4120 2 1 {name=l344 sig_type=std_logic lab=vssa}
T {sink chopper, crossed; W=5 is plenty at 0.3 V} 760 4170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 4120 0 0 {name=CHS4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 4090 2 1 {name=l345 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1200 4150 2 1 {name=l346 sig_type=std_logic lab=np}
C {lab_pin.sym} 1160 4120 0 0 {name=l347 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1200 4120 2 1 {name=l348 sig_type=std_logic lab=vssa}
T {sink chopper, crossed; W=5 is plenty at 0.3 V} 1120 4170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 4120 0 0 {name=MPRE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 4090 2 1 {name=l349 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 4150 2 1 {name=l350 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1520 4120 0 0 {name=l351 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1560 4120 2 1 {name=l352 sig_type=std_logic lab=vssa}
T {cmc preset to the replica level, held off by the integrator; minimum size} 1480 4170 0 0 0.2 0.2 {}
