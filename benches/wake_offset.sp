ravdrive wake-up at the wake_count floor with the loop offsets of either sign, one waking slice
.include ../cells/ravdrive_slice.spice
.include offset_core.spice
.include stimulus.spice
.include sequencer.spice
.include wake_run.spice
.end
