* ss_quantizer: 1.5-bit quantizer at +0.3 and -0.3 of vref

* hi when outp - outn > vthp - vthn, lo when outn - outp > vthp - vthn
.subckt ss_quantizer vdda vssa outp outn vthp vthn stb hi lo
xhi vdda vssa outp outn vthp vthn stb hi hi_b ss_strongarm
xlo vdda vssa outn outp vthp vthn stb lo lo_b ss_strongarm

* estimated wiring
cwire_hi hi vssa 10f
cwire_lo lo vssa 10f
.ends ss_quantizer
