slice stand-in for the slice deck's stop, the deck's control section is appended by the test
* rf_p - rf_n is a carrier whose amplitude settles from 1 + swing with time constant settle, and the common mode less
* vm settles from 10 mV above its final 10 mV with a 50 ns time constant.
.param flo=915meg
.param swing=0.1
.param settle=80n
.param vdd=1.8
.csparam lo_frequency={flo}

.subckt stand_in
vvm vm 0 0.55
vip ip 0 0.625
vin in 0 0.475
vqp qp 0 0.55
vqn qn 0 0.55
vmxp mx_p 0 sin(0.55 0.05 {flo})
vmxn mx_n 0 sin(0.55 -0.05 {flo})
.ends

.subckt stand_in_copy
xslice stand_in
.ends

vdd vdd 0 {vdd}
rdd vdd 0 1k
vsrcp srcp 0 0.65
vsrcn srcn 0 0.55
bamplitude amplitude 0 v = 0.125*(1 + swing*exp(-time/settle))
bcommon common 0 v = 0.56 + 0.01*exp(-time/50n)
brfp rf_p 0 v = v(common) + v(amplitude)*cos(2*pi*{flo}*time + 0.3)
brfn rf_n 0 v = v(common) - v(amplitude)*cos(2*pi*{flo}*time + 0.3)
xcopy stand_in_copy
