# Manual mode raised during the climb

Only the wait state of `latos_cal` looked at `man`. Raised later, it left the climb comparing the
envelope of `code_in` with itself, the split decisions froze the code, and `done` stayed high
after `man` fell. With the tank peak at code 12 and x = 0.22 a code, the new mode cases of the
testbench left the code at 8, 9, 10 or 14, up to 24.9% below the best code, and found the
calibrator still powered in manual mode: 663 of 1305 mode runs failed.

`man` high now clears the climb's registers at the next edge in every state, as `en` low does, so
the calibrator is off and `done` low within one clock. The release starts a fresh calibration with
the 64-clock wait. The registers sit in one struct with one cleared value, which also replaced the
two copies of the clear block. `cal_on` is bit 2 of the state code, so it comes straight from a
flip-flop and cannot glitch between the wait, the first sample and the steps. The testbench then
reports 0 failures in 2313 calibrations.
