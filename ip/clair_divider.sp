* CLAIR feedback divider

.subckt clair_divider fb fa ft vx vss

* Eight to one, so Rn sees an eighth of the output swing. At dc the loop sets fa to vx and
* no current flows. 19 Mohm in all at tt in the kit's model keeps the ac current that the
* level shift drives into vx near 20 nApp at 0.4 Vpp, which moves vx by about 17 mVpp at tt.
* The 4.8 Mohm of the first cut moved it by 58 mVpp, and Rp rectified that.
* Forty equal straight units, 35 above fa and 5 below it, so that the ratio and the tap are
* counts of units and do not move with the sheet resistance. The layout spreads the lower
* leg's units among the upper leg's along one row, so a gradient along it reaches both alike.
* 148.5 um a unit keeps 5940 um of rhigh in all, 19.2 Mohm at tt.

* upper leg, fb to fa
xu1 fb u1 vss rhigh w=0.5u l=148.5u
xu2 u1 u2 vss rhigh w=0.5u l=148.5u
xu3 u2 u3 vss rhigh w=0.5u l=148.5u
xu4 u3 u4 vss rhigh w=0.5u l=148.5u
xu5 u4 u5 vss rhigh w=0.5u l=148.5u
xu6 u5 u6 vss rhigh w=0.5u l=148.5u
xu7 u6 u7 vss rhigh w=0.5u l=148.5u
xu8 u7 u8 vss rhigh w=0.5u l=148.5u
xu9 u8 u9 vss rhigh w=0.5u l=148.5u
xu10 u9 u10 vss rhigh w=0.5u l=148.5u
xu11 u10 u11 vss rhigh w=0.5u l=148.5u
xu12 u11 u12 vss rhigh w=0.5u l=148.5u
xu13 u12 u13 vss rhigh w=0.5u l=148.5u
xu14 u13 u14 vss rhigh w=0.5u l=148.5u
xu15 u14 u15 vss rhigh w=0.5u l=148.5u
xu16 u15 u16 vss rhigh w=0.5u l=148.5u
xu17 u16 u17 vss rhigh w=0.5u l=148.5u
xu18 u17 u18 vss rhigh w=0.5u l=148.5u
xu19 u18 u19 vss rhigh w=0.5u l=148.5u
xu20 u19 u20 vss rhigh w=0.5u l=148.5u
xu21 u20 u21 vss rhigh w=0.5u l=148.5u
xu22 u21 u22 vss rhigh w=0.5u l=148.5u
xu23 u22 u23 vss rhigh w=0.5u l=148.5u
xu24 u23 u24 vss rhigh w=0.5u l=148.5u
xu25 u24 u25 vss rhigh w=0.5u l=148.5u
xu26 u25 u26 vss rhigh w=0.5u l=148.5u
xu27 u26 u27 vss rhigh w=0.5u l=148.5u
xu28 u27 u28 vss rhigh w=0.5u l=148.5u
xu29 u28 u29 vss rhigh w=0.5u l=148.5u
xu30 u29 u30 vss rhigh w=0.5u l=148.5u
xu31 u30 u31 vss rhigh w=0.5u l=148.5u
xu32 u31 u32 vss rhigh w=0.5u l=148.5u
xu33 u32 u33 vss rhigh w=0.5u l=148.5u
xu34 u33 u34 vss rhigh w=0.5u l=148.5u
xu35 u34 fa vss rhigh w=0.5u l=148.5u

* lower leg, fa to vx
* Rn's gate tap ft sits two units above vx, 0.4 of the leg. With vx's own swing, ft carries
* 0.53 to 0.64 of fa's swing, and Rn's replica moves its gate 1.28 times its source (body
* effect). With the tap at 0.5 and 0.3 of the leg the rectification's end level of out moved
* -12 to -17 mV and +6 to +10 mV, and at 0.4 it moves -9 to +1 mV (state bench, schematic).
xl1 fa l1 vss rhigh w=0.5u l=148.5u
xl2 l1 l2 vss rhigh w=0.5u l=148.5u
xl3 l2 ft vss rhigh w=0.5u l=148.5u
xl4 ft l4 vss rhigh w=0.5u l=148.5u
xl5 l4 vx vss rhigh w=0.5u l=148.5u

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
