* CLAIR feedback divider

.subckt clair_divider fb fa ft vx vss

* Eight to one, so Rn sees an eighth of the output swing. At dc the loop sets fa to vx and
* no current flows. 19 Mohm in all at tt in the kit's model keeps the ac current that the
* level shift drives into vx near 20 nApp at 0.4 Vpp, which moves vx by about 17 mVpp at tt.
* The 4.8 Mohm of the first cut moved it by 58 mVpp, and Rp rectified that.
xra fb fa vss rhigh w=0.5u l=5200u

* Rn's gate tap, 0.4 of the way up the lower leg. With vx's own swing, ft carries 0.53 to
* 0.64 of fa's swing, and Rn's replica moves its gate 1.28 times its source (body effect).
* With the tap at 0.5 and 0.3 of the leg the rectification's end level of out moved -12 to
* -17 mV and +6 to +10 mV, and at 0.4 it moves -9 to +1 mV (state bench, schematic).
xrb1 fa ft vss rhigh w=0.5u l=444u
xrb2 ft vx vss rhigh w=0.5u l=296u

* lead for the loop while settle is high
* With settle high the switch ties an to fa, and the divider's 2.1 Mohm at fa with the 20 pF
* on an put a pole near 3 kHz into the loop, which crossed near 12 kHz with 35.5 to 37.4
* degrees of margin. 0.87 pF (24 um square, 576 um2) across the upper leg puts a zero near
* that crossing and leaves 66 to 70 degrees at tt, ss and ff (stability bench, extracted
* core). A larger one lifts the loop gain above the zero and gives part of the margin back
* (2.3 pF: 55 degrees at ss). The top plate sits on fa, so the bottom plate's load falls on
* the level shift. fa has a DC path of a few Mohm, so the kit's 55 mohm plate resistance is
* kept.
xcff fa fb cap_cmim w=24u l=24u

.ends clair_divider
