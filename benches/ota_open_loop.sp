* clair_ota open loop, biased by clair_bias
.include ../ip/clair_ota.sp
.include ../ip/clair_bias.sp

* Extra DC iterations because the choke's 1e12 H loop otherwise sends the
* slow corner into a source-stepping failure.
.option itl1=500

* The 1e12 H choke closes the loop from fb at DC only, so out rests one
* level shift above vx and the gain from 0.1 Hz up is the open-loop one.
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iref iref 0 200n
rref iref 0 1g
xbias vdd 0 iref vcm vbp vcn vcp vx vprp vprn 0 clair_bias
* the pseudo-resistor replicas of clair_pseudo as the replica currents' loads
xlp vprp vprp vx 0 sg13_hv_nmos w=19.2u l=2u ng=64
xln vprn vprn vx 0 sg13_hv_nmos w=19.2u l=2u ng=64
xota vdd 0 ap an out fb vbp vcn vcp clair_ota
vin ap vx dc 0 ac 1
lfb fb an 1e12
cac an vx 1
xload out 0 cap_cmim w=57.7u l=57.7u

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 20 0.1 100meg
let gain = db(v(out))
meas ac ota_gain_db find gain at=1
.endc
.end
