CLAIR linear range
* 4 mVpp differential through the electrodes, first at 10 Hz, then at 1 Hz. out is written
* over each read window to thd_10hz.txt and thd_1hz.txt, and benches/thd_post.py prints
* THD, gain and swing from them.
* out still drifts slowly after the settle release, and a Fourier sum over whole periods
* reads that drift as second harmonic. The post script therefore fits an offset and a linear
* drift jointly with the fundamental, 2nd and 3rd harmonics by least squares over whole
* periods, so the read windows can start early.
* The tones are changed by alter, because a reset would undo the alters of mim_esr.sp.
.include ../ip/clair_amp.sp
.include fixture.sp
.include mim_esr.sp

* operating point with settle high, released after 1 us as on the tester (see hold.sp)
.param settle_level=vdd
.param t_settle=1u

Vdm_p sp vcm_src dc 0 sin(0 1m 10)
Vdm_n sn vcm_src dc 0 sin(0 -1m 10)

.options method=gear
.control
set num_threads=1

* 10 Hz. thd_post.py holds the read windows. Each record starts a little ahead of its
* window, because the first point saved falls after tstart.
tran 20u 0.3 0.09 50u
wrdata thd_10hz.txt v(out)

* 1 Hz
alter @vdm_p[sin] = [ 0 1m 1 ]
alter @vdm_n[sin] = [ 0 -1m 1 ]
tran 200u 2 0.9 1m
wrdata thd_1hz.txt v(out)
.endc
.end
