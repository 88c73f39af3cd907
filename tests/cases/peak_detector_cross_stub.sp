* Stand-ins for the detector in the crossing bench: VPK follows the envelope, VTH holds still
.param vdd=1.8
BVPK vpk 0 V = {vpk_offset} + {vpk_slope} * v(env)
BVTH vth 0 V = 0.6
