* CLAIR feedback capacitors

.subckt clair_caps inp inn ap an out vcm

* C1p base, four equal instances because one device may not exceed 5625 um2.
* 4 x 57.285u x 57.28u is 19.724 pF, which with the 128 trim units selected at
* mid-scale (128 x 2.150 fF) makes 20.000 pF.
xc1p1 ap inp cap_cmim w=57.285u l=57.28u
xc1p2 ap inp cap_cmim w=57.285u l=57.28u
xc1p3 ap inp cap_cmim w=57.285u l=57.28u
xc1p4 ap inp cap_cmim w=57.285u l=57.28u

* C1n base
xc1n1 an inn cap_cmim w=57.285u l=57.28u
xc1n2 an inn cap_cmim w=57.285u l=57.28u
xc1n3 an inn cap_cmim w=57.285u l=57.28u
xc1n4 an inn cap_cmim w=57.285u l=57.28u

* feedback, 200.2 fF for a gain of 100
xcfp ap vcm cap_cmim w=11.5u l=11.5u
xcfn an out cap_cmim w=11.5u l=11.5u

.ends clair_caps
