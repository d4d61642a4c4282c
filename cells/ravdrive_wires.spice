.subckt ravdrive_wires vss ip in qp qn mx_p mx_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b

* estimated wire loads of the blocks not yet drawn
* about 0.1 fF/um for met1 and met2 at minimum width over substrate, with the routes of a 150 um slice. Each net's
* route is the block's that drives it, so the core's outputs (rf_p, rf_n, vm, fb_p, fb_n) carry the extracted
* capacitance of the drawn core's cells instead.
cip ip vss 12f
cin in vss 12f
cqp qp vss 12f
cqn qn vss 12f
cmxp mx_p vss 10f
cmxn mx_n vss 10f
clo0 lo0 vss 8f
clo0b lo0b vss 8f
clo90 lo90 vss 8f
clo90b lo90b vss 8f
clo180 lo180 vss 8f
clo180b lo180b vss 8f
clo270 lo270 vss 8f
clo270b lo270b vss 8f
.ends
