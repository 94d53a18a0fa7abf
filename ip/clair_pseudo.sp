* CLAIR pseudo-resistors

.subckt clair_pseudo ap vx an out settle vss

* One thick-oxide PMOS a side, gate, source and well on the driven end (vx or out) and
* drain on ap or an. A stack of elements with their wells on interior nodes was dropped
* because each well's leakage to the substrate (about 0.5 pA at ff and 70 C for one
* element's well) must then flow through the high-resistance elements and pulls the
* middle of the stack to vss. Here the well leaks from a driven node instead.
* The channel at Vgs = 0 sets the resistance, and its length is the lever: 0.3u by 800u
* gives about 3e13 ohm at ff and 70 C (0.03 Hz with Cf) and about 7e14 ohm at tt. The
* drain junction on ap or an caps it near 4e13 ohm when hot, so a longer channel buys
* little there.
xmp ap vx vx vx sg13_hv_pmos w=0.3u l=800u ng=1
xmn an out out out sg13_hv_pmos w=0.3u l=800u ng=1

* settle switches
* Thick-oxide nmos across each pseudo-resistor, so ap and an reach vx and out within a few
* tens of microseconds after power-up or electrode contact instead of hours (on-resistance
* about 30 kohm at tt and 0.6 Mohm at ss with settle at vdd). With settle low their gates sit
* about 0.35 V below both channel ends, which leaves only the leakage of two small n+
* junctions on ap and on an.
xsp ap settle vx vss sg13_hv_nmos w=2u l=1u ng=1
xsn an settle out vss sg13_hv_nmos w=2u l=1u ng=1

.ends clair_pseudo
