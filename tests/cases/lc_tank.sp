* Lossless LC tank at the bench crystal's loaded frequency, rung from 1 V
L1 tank 0 11m
C1 tank 0 10.98052f ic=1
.options method=trap

* step and stop come from the command line (ngspice -D step=... -D stop=...)
.control
save v(tank)
tran $step $stop 0 $step uic
wrdata lc_tank.txt v(tank)
.endc
.end
