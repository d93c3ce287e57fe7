* noise: .noise spectra of the frozen ladder in both clock states, narrow range
.include loops.spice
.param range=0

* c12 and c23 sample an integrating output. The probes read the noise across each of them less
* the noise across the Ci that feeds it, which the ladder already carries as charge. They are
* noiseless and only read nodes.
e_c12_cap c12_cap 0 xi2.plate xi2.f12_bot 1
e_c12 c12_extra c12_cap v1 sum1 1
e_c23_cap c23_cap 0 xi3.plate xi3.f23_bot 1
e_c23 c23_extra c23_cap v2 sum2 1

* The sweep reaches 10 GHz because the switches' kT/C spreads that far. KLU is left off because it
* breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* state 1: integrators 1 and 3 integrate, 2 holds
alterparam s1=1
alterparam s2=0
reset
alter vsig acmag=1
noise v(v1,sum1) vsig dec 20 1 10g
setplot noise1
wrdata noise_ci1.dat onoise_spectrum
noise v(v3,sum3) vsig dec 20 1 10g
setplot noise3
wrdata noise_ci3.dat onoise_spectrum
noise v(c12_extra) vsig dec 20 1 10g
setplot noise5
wrdata noise_c12.dat onoise_spectrum
noise v(sum2,vcm) vsig dec 20 1 10g
setplot noise7
wrdata noise_ota2.dat onoise_spectrum
noise v(vaa,vcm) vsig dec 20 1 10g
setplot noise9
wrdata noise_aa.dat onoise_spectrum

* state 2: integrator 2 integrates, 1 and 3 hold
alterparam s1=0
alterparam s2=1
reset
alter vsig acmag=1
noise v(v2,sum2) vsig dec 20 1 10g
setplot noise11
wrdata noise_ci2.dat onoise_spectrum
noise v(c23_extra) vsig dec 20 1 10g
setplot noise13
wrdata noise_c23.dat onoise_spectrum
noise v(sum1,vcm) vsig dec 20 1 10g
setplot noise15
wrdata noise_ota1.dat onoise_spectrum
noise v(sum3,vcm) vsig dec 20 1 10g
setplot noise17
wrdata noise_ota3.dat onoise_spectrum
noise v(v3,vcm) vsig dec 20 1 10g
setplot noise19
wrdata noise_out.dat onoise_spectrum
.endc
.end
