# Recorded runs

Runs too long for CI, or kept as evidence for the plan review, are make targets that write their
output here with `tee`. Each file is the plain output of its target, failures included, and is
rewritten whenever the target runs again. The two calibration records were made at tt with the
circuits of commit 31de759, before the comparator's latch was enlarged. The ring-down and loop
records do not involve the comparator. The crossings were run with the drawn core extracted. The
`sweep` crossings were run at commit a57b773, with the holds cleared while idle and the redrawn
bank. The `startup`, `osc_poles` and `decide` crossing records and `cal-crossing-fast_hot_low.txt`
predate both, and `startup` and `osc_poles` also the bank's unit MIM growing from 4.6 to 4.8 um. The 30-sample offset records were made with the offset deck's earlier form
(gear, to 3380 ns), which `offset-forms-tt.txt` compares with the present one. Each crossing record ends with every
figure of its runs (`make figures`), since the summary lines of `signoff sim` are cut short.

| File | Target | What it shows |
|---|---|---|
| `ringdown.txt` | `make ringdown` | the resonator model rings down with its own Q under the RF benches' integration settings (the `ringdown` bench) |
| `osc-loop.txt` | `make osc-loop` | poles of the oscillator's small-signal network at trim 0 and the three corners, bondwire mode damped (the `osc_poles` bench) |
| `crossings-BENCH.txt` | `make crossings` | `startup`, `osc_poles`, `sweep` and `decide` at ff, 70 C and 1.08 V, at ss, 0 C and 1.08 V with best-case passives, and at ff, 70 C and 1.32 V with worst-case passives (`benches/crossings.toml`) |
| `cal-crossing-fast_hot_low.txt` | `make cal-crossing` | `calibrate` at ff, 70 C and 1.08 V, the crossing with the lowest best-code amplitude in `sweep` |
| `cal-60ff-tt.txt` | `make cal-60ff` | calibration with 60 fF added to the tank, best code moved from 9 to 7 |
| `cal-peak84-tt.txt` | `make cal-peak84` | calibration with the tank peak moved near code 8.4 |
| `offset-forms-tt.txt` | `make offset-forms` | the offset sample that cal_yield runs against the deck as the 30-sample records had it, on seeds 1 to 4 at tt |
| `offset-CORNER.txt` | `make offset-corners` | the decision's thresholds (offset untrimmed, residual after swapping, dead band, bias) over 30 mismatch samples at tt, slow_cold and fast_hot (`benches/offset.toml`) |
