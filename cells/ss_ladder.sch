v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=vrefn}
C {opin.sym} -200 40 0 0 {name=p3 lab=vthp}
C {opin.sym} -200 60 0 0 {name=p4 lab=vcm}
C {opin.sym} -200 80 0 0 {name=p5 lab=vthn}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 2 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 230 2 1 {name=l8 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 180 200 0 0 {name=l9 sig_type=std_logic lab=vssa}
T {60 equal units of about 2 kOhm, 10 uA from 1.2 V} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 2 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 230 2 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R3 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 2 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 600 230 2 1 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 200 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R4 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 2 1 {name=l16 sig_type=std_logic lab=n4}
C {lab_pin.sym} 800 230 2 1 {name=l17 sig_type=std_logic lab=n3}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R5 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 2 1 {name=l19 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1000 230 2 1 {name=l20 sig_type=std_logic lab=n4}
C {lab_pin.sym} 980 200 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R6 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 2 1 {name=l22 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1200 230 2 1 {name=l23 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1180 200 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R7 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 2 1 {name=l25 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1400 230 2 1 {name=l26 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1380 200 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R8 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 2 1 {name=l28 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1600 230 2 1 {name=l29 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1580 200 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R9 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 2 1 {name=l31 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1800 230 2 1 {name=l32 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1780 200 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R10 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 2 1 {name=l34 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2000 230 2 1 {name=l35 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1980 200 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R11 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 2 1 {name=l37 sig_type=std_logic lab=n11}
C {lab_pin.sym} 200 430 2 1 {name=l38 sig_type=std_logic lab=n10}
C {lab_pin.sym} 180 400 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R12 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 2 1 {name=l40 sig_type=std_logic lab=n12}
C {lab_pin.sym} 400 430 2 1 {name=l41 sig_type=std_logic lab=n11}
C {lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R13 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 2 1 {name=l43 sig_type=std_logic lab=n13}
C {lab_pin.sym} 600 430 2 1 {name=l44 sig_type=std_logic lab=n12}
C {lab_pin.sym} 580 400 0 0 {name=l45 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R14 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 2 1 {name=l46 sig_type=std_logic lab=n14}
C {lab_pin.sym} 800 430 2 1 {name=l47 sig_type=std_logic lab=n13}
C {lab_pin.sym} 780 400 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R15 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 2 1 {name=l49 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1000 430 2 1 {name=l50 sig_type=std_logic lab=n14}
C {lab_pin.sym} 980 400 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R16 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 2 1 {name=l52 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1200 430 2 1 {name=l53 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R17 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 2 1 {name=l55 sig_type=std_logic lab=n17}
C {lab_pin.sym} 1400 430 2 1 {name=l56 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1380 400 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=R18 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 2 1 {name=l58 sig_type=std_logic lab=n18}
C {lab_pin.sym} 1600 430 2 1 {name=l59 sig_type=std_logic lab=n17}
C {lab_pin.sym} 1580 400 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R19 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 2 1 {name=l61 sig_type=std_logic lab=n19}
C {lab_pin.sym} 1800 430 2 1 {name=l62 sig_type=std_logic lab=n18}
C {lab_pin.sym} 1780 400 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=R20 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 2 1 {name=l64 sig_type=std_logic lab=n20}
C {lab_pin.sym} 2000 430 2 1 {name=l65 sig_type=std_logic lab=n19}
C {lab_pin.sym} 1980 400 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R21 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 2 1 {name=l67 sig_type=std_logic lab=n21}
C {lab_pin.sym} 200 630 2 1 {name=l68 sig_type=std_logic lab=n20}
C {lab_pin.sym} 180 600 0 0 {name=l69 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R22 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 2 1 {name=l70 sig_type=std_logic lab=n22}
C {lab_pin.sym} 400 630 2 1 {name=l71 sig_type=std_logic lab=n21}
C {lab_pin.sym} 380 600 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R23 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 2 1 {name=l73 sig_type=std_logic lab=n23}
C {lab_pin.sym} 600 630 2 1 {name=l74 sig_type=std_logic lab=n22}
C {lab_pin.sym} 580 600 0 0 {name=l75 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R24 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 2 1 {name=l76 sig_type=std_logic lab=n24}
C {lab_pin.sym} 800 630 2 1 {name=l77 sig_type=std_logic lab=n23}
C {lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R25 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 2 1 {name=l79 sig_type=std_logic lab=n25}
C {lab_pin.sym} 1000 630 2 1 {name=l80 sig_type=std_logic lab=n24}
C {lab_pin.sym} 980 600 0 0 {name=l81 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R26 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 2 1 {name=l82 sig_type=std_logic lab=n26}
C {lab_pin.sym} 1200 630 2 1 {name=l83 sig_type=std_logic lab=n25}
C {lab_pin.sym} 1180 600 0 0 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R27 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 2 1 {name=l85 sig_type=std_logic lab=n27}
C {lab_pin.sym} 1400 630 2 1 {name=l86 sig_type=std_logic lab=n26}
C {lab_pin.sym} 1380 600 0 0 {name=l87 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R28 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 2 1 {name=l88 sig_type=std_logic lab=n28}
C {lab_pin.sym} 1600 630 2 1 {name=l89 sig_type=std_logic lab=n27}
C {lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R29 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 2 1 {name=l91 sig_type=std_logic lab=n29}
C {lab_pin.sym} 1800 630 2 1 {name=l92 sig_type=std_logic lab=n28}
C {lab_pin.sym} 1780 600 0 0 {name=l93 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R30 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 2 1 {name=l94 sig_type=std_logic lab=n30}
C {lab_pin.sym} 2000 630 2 1 {name=l95 sig_type=std_logic lab=n29}
C {lab_pin.sym} 1980 600 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R31 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 2 1 {name=l97 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 200 830 2 1 {name=l98 sig_type=std_logic lab=n30}
C {lab_pin.sym} 180 800 0 0 {name=l99 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R32 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 2 1 {name=l100 sig_type=std_logic lab=n32}
C {lab_pin.sym} 400 830 2 1 {name=l101 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R33 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 2 1 {name=l103 sig_type=std_logic lab=n33}
C {lab_pin.sym} 600 830 2 1 {name=l104 sig_type=std_logic lab=n32}
C {lab_pin.sym} 580 800 0 0 {name=l105 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=R34 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 2 1 {name=l106 sig_type=std_logic lab=n34}
C {lab_pin.sym} 800 830 2 1 {name=l107 sig_type=std_logic lab=n33}
C {lab_pin.sym} 780 800 0 0 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=R35 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 2 1 {name=l109 sig_type=std_logic lab=n35}
C {lab_pin.sym} 1000 830 2 1 {name=l110 sig_type=std_logic lab=n34}
C {lab_pin.sym} 980 800 0 0 {name=l111 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R36 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 2 1 {name=l112 sig_type=std_logic lab=n36}
C {lab_pin.sym} 1200 830 2 1 {name=l113 sig_type=std_logic lab=n35}
C {lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=R37 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 2 1 {name=l115 sig_type=std_logic lab=n37}
C {lab_pin.sym} 1400 830 2 1 {name=l116 sig_type=std_logic lab=n36}
C {lab_pin.sym} 1380 800 0 0 {name=l117 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=R38 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 2 1 {name=l118 sig_type=std_logic lab=n38}
C {lab_pin.sym} 1600 830 2 1 {name=l119 sig_type=std_logic lab=n37}
C {lab_pin.sym} 1580 800 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R39 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 2 1 {name=l121 sig_type=std_logic lab=n39}
C {lab_pin.sym} 1800 830 2 1 {name=l122 sig_type=std_logic lab=n38}
C {lab_pin.sym} 1780 800 0 0 {name=l123 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=R40 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 2 1 {name=l124 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2000 830 2 1 {name=l125 sig_type=std_logic lab=n39}
C {lab_pin.sym} 1980 800 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R41 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 2 1 {name=l127 sig_type=std_logic lab=n41}
C {lab_pin.sym} 200 1030 2 1 {name=l128 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 1000 0 0 {name=l129 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R42 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 2 1 {name=l130 sig_type=std_logic lab=n42}
C {lab_pin.sym} 400 1030 2 1 {name=l131 sig_type=std_logic lab=n41}
C {lab_pin.sym} 380 1000 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R43 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 2 1 {name=l133 sig_type=std_logic lab=n43}
C {lab_pin.sym} 600 1030 2 1 {name=l134 sig_type=std_logic lab=n42}
C {lab_pin.sym} 580 1000 0 0 {name=l135 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R44 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 2 1 {name=l136 sig_type=std_logic lab=n44}
C {lab_pin.sym} 800 1030 2 1 {name=l137 sig_type=std_logic lab=n43}
C {lab_pin.sym} 780 1000 0 0 {name=l138 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R45 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 2 1 {name=l139 sig_type=std_logic lab=n45}
C {lab_pin.sym} 1000 1030 2 1 {name=l140 sig_type=std_logic lab=n44}
C {lab_pin.sym} 980 1000 0 0 {name=l141 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R46 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 2 1 {name=l142 sig_type=std_logic lab=n46}
C {lab_pin.sym} 1200 1030 2 1 {name=l143 sig_type=std_logic lab=n45}
C {lab_pin.sym} 1180 1000 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=R47 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 970 2 1 {name=l145 sig_type=std_logic lab=n47}
C {lab_pin.sym} 1400 1030 2 1 {name=l146 sig_type=std_logic lab=n46}
C {lab_pin.sym} 1380 1000 0 0 {name=l147 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R48 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 2 1 {name=l148 sig_type=std_logic lab=n48}
C {lab_pin.sym} 1600 1030 2 1 {name=l149 sig_type=std_logic lab=n47}
C {lab_pin.sym} 1580 1000 0 0 {name=l150 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=R49 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 2 1 {name=l151 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 1800 1030 2 1 {name=l152 sig_type=std_logic lab=n48}
C {lab_pin.sym} 1780 1000 0 0 {name=l153 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=R50 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 2 1 {name=l154 sig_type=std_logic lab=n50}
C {lab_pin.sym} 2000 1030 2 1 {name=l155 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 1980 1000 0 0 {name=l156 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R51 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 2 1 {name=l157 sig_type=std_logic lab=n51}
C {lab_pin.sym} 200 1230 2 1 {name=l158 sig_type=std_logic lab=n50}
C {lab_pin.sym} 180 1200 0 0 {name=l159 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R52 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 2 1 {name=l160 sig_type=std_logic lab=n52}
C {lab_pin.sym} 400 1230 2 1 {name=l161 sig_type=std_logic lab=n51}
C {lab_pin.sym} 380 1200 0 0 {name=l162 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R53 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 2 1 {name=l163 sig_type=std_logic lab=n53}
C {lab_pin.sym} 600 1230 2 1 {name=l164 sig_type=std_logic lab=n52}
C {lab_pin.sym} 580 1200 0 0 {name=l165 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R54 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 2 1 {name=l166 sig_type=std_logic lab=n54}
C {lab_pin.sym} 800 1230 2 1 {name=l167 sig_type=std_logic lab=n53}
C {lab_pin.sym} 780 1200 0 0 {name=l168 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=R55 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 2 1 {name=l169 sig_type=std_logic lab=n55}
C {lab_pin.sym} 1000 1230 2 1 {name=l170 sig_type=std_logic lab=n54}
C {lab_pin.sym} 980 1200 0 0 {name=l171 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R56 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 2 1 {name=l172 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1200 1230 2 1 {name=l173 sig_type=std_logic lab=n55}
C {lab_pin.sym} 1180 1200 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=R57 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 2 1 {name=l175 sig_type=std_logic lab=n57}
C {lab_pin.sym} 1400 1230 2 1 {name=l176 sig_type=std_logic lab=n56}
C {lab_pin.sym} 1380 1200 0 0 {name=l177 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R58 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 2 1 {name=l178 sig_type=std_logic lab=n58}
C {lab_pin.sym} 1600 1230 2 1 {name=l179 sig_type=std_logic lab=n57}
C {lab_pin.sym} 1580 1200 0 0 {name=l180 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R59 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 2 1 {name=l181 sig_type=std_logic lab=n59}
C {lab_pin.sym} 1800 1230 2 1 {name=l182 sig_type=std_logic lab=n58}
C {lab_pin.sym} 1780 1200 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R60 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 2 1 {name=l184 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2000 1230 2 1 {name=l185 sig_type=std_logic lab=n59}
C {lab_pin.sym} 1980 1200 0 0 {name=l186 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 1370 2 1 {name=l187 sig_type=std_logic lab=vthp}
C {lab_pin.sym} 200 1430 2 1 {name=l188 sig_type=std_logic lab=vssa}
T {decoupling, 2.5 pF a tap: comparator kickback under 1 mV} 140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 1370 2 1 {name=l189 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 1430 2 1 {name=l190 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 1370 2 1 {name=l191 sig_type=std_logic lab=vthn}
C {lab_pin.sym} 600 1430 2 1 {name=l192 sig_type=std_logic lab=vssa}
