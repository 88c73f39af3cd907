DC transfer of gm_dac alone, every code with OUT 0.30 V below VDD
.include drivers.spice

.param iref=3u
.param code=31

* supply and the reference current, sunk from IREF through a 1:1 NMOS mirror
Vdd vdd 0 {vdd}
Iref vdd nref {iref}
XMSINK1 nref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMSINK2 iref nref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* code lines, bit k of code
Vc4 c4src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vc3 c3src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc2 c2src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc1 c1src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc0 c0src 0 {vdd * (code - 2 * floor(code / 2))}
Xc4 c4src code4 vdd 0 logic_driver
Xc3 c3src code3 vdd 0 logic_driver
Xc2 c2src code2 vdd 0 logic_driver
Xc1 c1src code1 vdd 0 logic_driver
Xc0 c0src code0 vdd 0 logic_driver

Xdac vdd 0 iref code4 code3 code2 code1 code0 out gm_dac

* OUT 0.30 V below VDD, the headroom that the macro leaves at ss_cold at code 31, the DAC current read through Vout
Vout vdd out 0.30

.control
set prev = 0
set smallest = 1
foreach step_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $step_code
  reset
  op
  let now = -i(vout)
  if $step_code > 0
    let rise = now - $prev
    if rise < $smallest
      set smallest = "$&rise"
    end
  end
  set prev = "$&now"
end
let full_scale_ua = now * 1e6
let min_step_ua = $smallest * 1e6
print full_scale_ua min_step_ua
.endc
.end
