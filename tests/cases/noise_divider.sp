divider of two 10 kohm resistors at 27 C for the noise reader tests; writes divider_noise.raw
vin in 0 dc 0 ac 1
rtop in out 10k
rbottom out 0 10k
.control
set num_threads=1
option sparse
noise v(out) vin dec 10 1meg 10meg
setplot noise1
write divider_noise.raw onoise_spectrum
.endc
.end
