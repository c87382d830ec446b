# Recorded runs

Runs too long for CI, or kept as evidence for the plan review, are make targets that write their
output here with `tee`. Each file is the plain output of its target, failures included, and is
rewritten whenever the target runs again. The two calibration records were made at tt with the
circuits of commit 31de759, before the comparator's latch was enlarged. The ring-down and loop
records do not involve the comparator.

| File | Target | What it shows |
|---|---|---|
| `ringdown.txt` | `make ringdown` | the resonator model rings down with its own Q under the RF benches' integration settings |
| `osc-loop.txt` | `make osc-loop` | poles of the oscillator's small-signal network at fast_hot with trim 0, bondwire mode damped |
| `cal-60ff-tt.txt` | `make cal-60ff` | calibration with 60 fF added to the tank, best code moved from 9 to 7 |
| `cal-peak84-tt.txt` | `make cal-peak84` | calibration with the tank peak moved near code 8.4 |
