* noise: output noise density of each integrator in its integrate state, narrow range, for the
* in-band noise estimate (ngspice has no periodic noise analysis)
.include loops.spice
.param range=0

* Integrators 1 and 3 integrate in state 1 and integrator 2 in state 2. KLU is left off because
* it breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam s1=1
alterparam s2=0
reset
alter vsig acmag=1
noise v(v1) vsig dec 20 1k 100meg
setplot noise1
wrdata noise_i1.dat onoise_spectrum
noise v(v3) vsig dec 20 1k 100meg
setplot noise3
wrdata noise_i3.dat onoise_spectrum
alterparam s1=0
alterparam s2=1
reset
alter vsig acmag=1
noise v(v2) vsig dec 20 1k 100meg
setplot noise5
wrdata noise_i2.dat onoise_spectrum
.endc
.end
