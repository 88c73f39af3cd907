* Bench crystal ringing down through a fixed series loss, trapezoidal integration

* The series loss sits inside the motional arm and the pins are left open, so
* C0 only adds in series with C1m and the loop decays at exactly (R1 + Rloss) / (2 L1).
.param r1=10 rloss=90

* crystal, pin A to ground
r1 pin_a motional_r {r1}
l1 motional_r motional_l 11m ic=100u
c1m motional_l motional_c 11f
rloss motional_c 0 {rloss}
c0 pin_a 0 3p
* DC path for the floating pin, far above any loss at 14.5 MHz
rdc pin_a 0 1e12

.options method=trap
.save v(motional_c)

.control
tran 0.2n 30u 0 0.4n uic
wrdata crystal_decay.txt v(motional_c)
.endc

.end
