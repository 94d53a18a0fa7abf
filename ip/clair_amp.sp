* CLAIR amplifier top
.include clair_ota.sp
.include clair_bias.sp
.include clair_caps.sp
.include clair_pseudo.sp
.include clair_trim.sp
.include clair_divider.sp

.subckt clair_amp vdd vss inp inn vcm iref code0 code1 code2 code3 code4 code5 code6 code7 settle out

Xota vdd vss ap an out fb vbp vcn vcp clair_ota
Xbias vdd vss iref vcm vbp vcn vcp vx vprp vprn settle clair_bias
Xcaps inp inn ap an out vcm clair_caps
Xpseudo ap vx an fa ft vprp vprn settle vss clair_pseudo
Xdivider fb fa ft vx vss clair_divider
Xtrim vdd vss inp inn vcm ap an code0 code1 code2 code3 code4 code5 code6 code7 clair_trim

* estimated wire loads
* The wires between the cells, until the macro is drawn and extracted. Every wire inside a
* cell comes from that cell's extraction. About 0.1 fF/um of Metal2 to substrate over the
* planned routes, and the two input nodes get equal loads because their routes are mirrored.
Xwire_ap ap vss cparasitic c=8f
Xwire_an an vss cparasitic c=8f
Xwire_out out vss cparasitic c=12f
Xwire_vx vx vss cparasitic c=6f
Xwire_fb fb vss cparasitic c=4f
Xwire_fa fa vss cparasitic c=4f
Xwire_inp inp vss cparasitic c=10f
Xwire_inn inn vss cparasitic c=10f

.ends clair_amp
