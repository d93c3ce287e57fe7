* range_step: RANGE stepped up and back down with the bias and the three integrators in place,
* the clock frozen in phase 2
.include loops.spice
.param range=0

.control
set num_threads=1
save v1 v2 v3 iref range_q range_qb vdd

* phase 2, no reset
alterparam s1=0
alterparam s2=1
alterparam sr=0
reset
op
let high_v = v(vdd)
set high = "$&high_v"

* RANGE and its complement switch together, up at 2 us and back down at 12 us, 2 ns edges
alter @vrange[pwl] = [ 0 0 2u 0 2.002u $high 12u $high 12.002u 0 ]
alter @vrangeb[pwl] = [ 0 $high 2u $high 2.002u 0 12u 0 12.002u $high ]
tran 1n 22u 0 5n
set wr_singlescale
set wr_vecnames
wrdata range_step.dat v(range_q) v(iref) v(v1) v(v2) v(v3)

* levels just ahead of each step
let ref_narrow = -1
let ref_wide = -1
meas tran ref_narrow find v(iref) at=1.99u > /dev/null
meas tran ref_wide find v(iref) at=11.99u > /dev/null
let measured = (ref_narrow gt 0)*(ref_wide gt 0)
foreach k 1 2 3
  let v{$k}_narrow = 0
  let v{$k}_wide = 0
  let v{$k}_end = 0
  meas tran v{$k}_narrow find v(v{$k}) at=1.99u > /dev/null
  meas tran v{$k}_wide find v(v{$k}) at=11.99u > /dev/null
  meas tran v{$k}_end find v(v{$k}) at=21.99u > /dev/null
  let measured = measured*(v{$k}_narrow gt 0)*(v{$k}_wide gt 0)*(v{$k}_end gt 0)
end

* windows after the step up and after the step down. The first sample after a step is taken
* 0.92 us later in the wide range and 3.7 us later in the narrow one, what is left of a phase
* after the gaps, so the residue is judged from there on.
let up = (time ge 2u)*(time lt 12u)
let down = time ge 12u
let late_up = (time ge 2.92u)*(time lt 12u)
let late_down = time ge 15.7u

* reference gate excursion from its level before each step
let ref_step = up*abs(v(iref) - ref_narrow) + down*abs(v(iref) - ref_wide)
let ref_dip_mv = measured*1e3*vecmax(ref_step) + (1 - measured)*999

* integrator outputs, peak excursion and what is left at the first sample
let kick_mv = 0
let kick_left_mv = 0
foreach k 1 2 3
  let step_k = up*abs(v(v{$k}) - v{$k}_narrow) + down*abs(v(v{$k}) - v{$k}_wide)
  let left_k = late_up*abs(v(v{$k}) - v{$k}_wide) + late_down*abs(v(v{$k}) - v{$k}_end)
  let peak_k = 1e3*vecmax(step_k)
  let rest_k = 1e3*vecmax(left_k)
  let kick_mv = (kick_mv + peak_k + abs(kick_mv - peak_k))/2
  let kick_left_mv = (kick_left_mv + rest_k + abs(kick_left_mv - rest_k))/2
end
let kick_mv = measured*kick_mv + (1 - measured)*999
let kick_left_mv = measured*kick_left_mv + (1 - measured)*999
print ref_dip_mv kick_mv kick_left_mv
.endc
.end
