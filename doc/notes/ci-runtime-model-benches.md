# CI time with the model benches

The clean-clone CI run of 9299630 took 1711 s on 8 cores, and its eight job slots were full from
the first bench to the last sample of decide: about 11,300 slot-seconds in 1455 s. The model
benches add about 1,500 slot-seconds (cal_yield's three offset seeds, noise and tank runs at three
corners, model_fit, phase_noise and the flow), which at full load is over three minutes of wall
time and would have taken CI past 30 minutes.

Three changes keep it near its old length. The detector-off pass of sweep steps every 75 ns
instead of 100 ns, which still leaves 48 ns for the tone fit. cal_yield runs its block simulations
side by side, because signoff queues it behind decide's 30 samples, where most slots are already
idle. The drawn core's configuration runs beside the whole circuit's instead of after it.

The offset bench's 30 samples cost about 40 CPU-minutes a corner, so they are recorded runs
(`make offset-corners`) and CI measures three seeds inside cal_yield.

It was not enough. The clean-clone CI run of db1875c took 2302 s: the whole circuit's rows 2002 s
and its two faults 274 s, with the drawn core's run inside that time. Every bench ran 15 to 20%
slower than in the run of 9299630 (one calibrate corner 1357 s against 1157 s, a decide sample
about 165 s against 135 s), and the last five decide samples took up to 289 s while cal_yield's
side-by-side runs held more processes than cores. signoff queues benches in the order of their
rows, so the model rows and decide's nominal corners run at the tail, behind the 30 samples. The
next steps are to run cal_yield's blocks one after another again and to cut the CPU of decide
and calibrate, which hold three quarters of the run.

