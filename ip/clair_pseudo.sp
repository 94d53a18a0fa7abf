* CLAIR pseudo-resistors

.subckt clair_pseudo ap vx an fa settle vss

* One thick-oxide PMOS a side, gate, source and well on the driven end (vx or fa) and
* drain on ap or an. A stack of elements with their wells on interior nodes was dropped
* because each well's leakage to the substrate (about 0.5 pA at ff and 70 C for one
* element's well) must then flow through the high-resistance elements and pulls the
* middle of the stack to vss. Here the well leaks from a driven node instead.
* The element conducts exponentially one way, so the an side hangs from fa, which the
* divider holds to an eighth of the output swing (25 mV at 4 mVpp in). The divider also
* lowers the corner eight times, so 200 um of channel is enough where 800 um was needed.
xmp ap vx vx vx sg13_hv_pmos w=0.3u l=200u ng=1
xmn an fa fa fa sg13_hv_pmos w=0.3u l=200u ng=1

* settle switches
* Thick-oxide nmos across each pseudo-resistor, so ap and an reach vx and fa within a few
* tens of microseconds after power-up or electrode contact instead of hours (on-resistance
* about 30 kohm at tt and 0.2 Mohm at ss with settle at vdd). With settle low their gates sit
* about 0.35 V below both channel ends, which leaves only the leakage of two small n+
* junctions on ap and on an.
xsp ap settle vx vss sg13_hv_nmos w=2u l=1u ng=1
xsn an settle fa vss sg13_hv_nmos w=2u l=1u ng=1

.ends clair_pseudo
