# Logic testbench failed on the model's envelope lean

With the model's tank at each corner and its peak moved to random codes, the logic's testbench
failed 40 of 1000 calibrations by losing more than 3% of amplitude. The logic had climbed the
envelope correctly every time. The model's envelope peaks 0.55 to 0.65 codes below the amplitude,
so when the amplitude peaks just above a code, the envelope's best code is the one below it. The
testbench now judges the logic on the envelope it climbs, with the same 3% limit, and prints the
amplitude misses apart (`amplitude_misses`, 39 in the clean-clone CI run of db1875c). The
amplitude misses belong to the detector, which the `detector_target` row and the pending list
carry.
