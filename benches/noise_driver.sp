ravdrive driver output noise with its inputs held at vm through the mixer's on-resistance
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_lpf.spice
.include ../cells/ravdrive_fbamp.spice
.include ../cells/ravdrive_core.spice
.include ../cells/ravdrive_mixer.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* bias lines as the bias block's mirrors give them, 40 uA for the driver and 20 uA for the feedback pair
idrive ib_drv 0 40u
ifeedback ib_fb 0 20u

* sequencer outputs settled, loop running
vprecharge precharge 0 0
vprechargeb prechargeb 0 {vdd}

* switch on-resistance
* One mixer with the lo held in the lo_0 phase and its inputs at vm carries 100 uA out of its positive output, so
* that the drop across the conducting switch gives its on-resistance at vm.
evm_mixer vm_mixer 0 vm 0 1
xmixer vdd 0 vm_mixer vm_mixer vm_mixer vm_mixer vdd 0 0 vdd 0 vdd 0 vdd switch_p switch_n ravdrive_mixer
itest switch_p 0 100u

* driver inputs held at vm through the on-resistance
* The resistors are noiseless, since the switches' own noise is added as 4kT times their on-resistance, and
* the control block sets them to the measured on-resistance.
etie_p tie_p 0 vm 0 1
etie_n tie_n 0 vm 0 1
vsignal_p source_p tie_p dc 0 ac 0.5
vsignal_n source_n tie_n dc 0 ac 0.5 180
rswitch_p source_p mx_p 50 noisy=0
rswitch_n source_n mx_n 50 noisy=0

xcore vdd 0 mx_p mx_n rf_p rf_n ib_drv ib_fb vm fb_p fb_n precharge prechargeb ravdrive_core
xload rf_p rf_n bench_load

* circuit temperature, for 4kT
btemperature kelvin 0 v=temper+273.15
rtemperature kelvin 0 1meg

.control
set num_threads=1

* KLU breaks .noise, so the default sparse solver is set here against any start-up file.
option sparse
op
let switch_resistance = (v(vm) - v(switch_p))/100u
let kelvin = v(kelvin)
write driver_op.raw switch_resistance kelvin
echo switch_resistance_ohm = $&switch_resistance
alter rswitch_p = $&switch_resistance
alter rswitch_n = $&switch_resistance

* driver output noise and gain around the lo
noise v(rf_p,rf_n) vsignal_p lin 41 895meg 935meg
setplot noise1
write driver_noise.raw onoise_spectrum
ac lin 41 895meg 935meg
let gain = v(rf_p) - v(rf_n)
write driver_gain.raw gain
.endc
.end
