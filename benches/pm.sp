* pm: loop gain of each integrator's amplifier with its switched loads, in the integrate, hold and
* reset states, at one range setting (.param range)
.include loops.spice
.param range=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* states: 1 phase 1, 2 phase 2, 3 phase 1 in reset, 4 phase 2 in reset
foreach state 1 2 3 4
  if $state = 1
    alterparam s1=1
    alterparam s2=0
    alterparam sr=0
  end
  if $state = 2
    alterparam s1=0
    alterparam s2=1
    alterparam sr=0
  end
  if $state = 3
    alterparam s1=1
    alterparam s2=0
    alterparam sr=1
  end
  if $state = 4
    alterparam s1=0
    alterparam s2=1
    alterparam sr=1
  end
  reset
  foreach k 1 2 3
    alter vz$k acmag=1
    ac dec 40 1k 1g
    wrdata pm_s{$state}_i{$k}_v.dat v(sum$k) v(inn$k)
    alter vz$k acmag=0
    alter iz$k acmag=1
    ac dec 40 1k 1g
    wrdata pm_s{$state}_i{$k}_c.dat i(vz$k)
    alter iz$k acmag=0
  end
end
.endc
.end
