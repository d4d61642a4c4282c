carrier of known amplitude for the raw reader and gain tests; writes carrier.raw
vp p 0 sin(0.6 0.125 915meg 0 0 30)
vn n 0 sin(0.6 -0.125 915meg 0 0 30)
rp p 0 1k
rn n 0 1k
.control
set num_threads=1
tran 5p 25n
let rfp = v(p)
let rfn = v(n)
write carrier.raw rfp rfn
.endc
.end
