* CLAIR bench fixture: driven copy of the pseudo cell for the rest levels of ap and an
* Both driven ends sit at vx and each input end is offset from them by vrest_p or
* vrest_n. A deck sets vx_copy, vprp_copy and vprn_copy from the amplifier's own vx and
* gates, and sweeps the offsets for the level where the current into each input end is
* zero. In the whole circuit the choke's current of about 1e-16 A is lost in rounding.
Vx_copy x_copy 0 dc 0.36
Vrest_p ap_copy x_copy dc 0
Vrest_n an_copy x_copy dc 0
Vprp_copy prp_copy 0 dc 0.7
Vprn_copy prn_copy 0 dc 0.7
Xpseudo_copy ap_copy x_copy an_copy x_copy x_copy prp_copy prn_copy 0 0 clair_pseudo
