ravdrive wake-up, en to ready and the gain from ready onwards, one waking slice
.include ../cells/ravdrive_slice.spice
.include ../cells/ravdrive_core.spice
.include stimulus.spice
.include sequencer.spice
.include wake_run.spice
.end
