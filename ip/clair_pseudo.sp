* CLAIR pseudo-resistors

.subckt clair_pseudo ap vx an fa ft vprp vprn settle vss

* elements
* Thick-oxide nmos in weak inversion with its gate held by a replica, so the conductance at
* zero bias is the replica's current over 142 V at every corner (about 4e-13 S, f_hp near
* 0.03 Hz), far above the 1e-15 S that the PSP card adds across every channel. An n+ junction
* on ap or an leaks a few fA, which moves the node by a few mV at this conductance. With the
* gate and bulk fixed the element conducts exponentially one way and rectifies any swing
* across it. Rn's replica therefore rides on ft, so that Rn's gate follows part of fa's
* swing, which cancels most of the second-order term of its current.
xmp ap vprp vx vss sg13_hv_nmos w=0.3u l=200u ng=1
xmn an vprn fa vss sg13_hv_nmos w=0.3u l=200u ng=1

* gate replicas
* 64 fingers of the element's width at 2 um carry 142 V times the element's zero-bias
* conductance at the same Vgs, within 5 % at tt, ss and ff. Shorter fingers track worse
* (1 um: 20 %).
xrp vprp vprp vx vss sg13_hv_nmos w=19.2u l=2u ng=64
xrn vprn vprn ft vss sg13_hv_nmos w=19.2u l=2u ng=64

* settle switches
* Thick-oxide nmos across each element, so ap and an reach vx and fa within about 20 us
* after power-up or electrode contact (on-resistance 0.76 Mohm at ss with settle at vdd).
* Narrow, because their drain junctions carry most of the leakage on ap and an: 0.5 um
* halves it against the 2 um of the first cut.
xsp ap settle vx vss sg13_hv_nmos w=0.5u l=1u ng=1
xsn an settle fa vss sg13_hv_nmos w=0.5u l=1u ng=1

.ends clair_pseudo
