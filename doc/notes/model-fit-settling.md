# model_fit read the core before it settled

The first model_fit read the drawn core's swing from 30 to 38 ns after the start. The buffer's
gate bias takes about 25 ns to come up after enable, and the swing still grew 0.5% in every 4 ns
of that window at tt (379.5, 384.5 and 386.5 mV over 26 to 38 ns). The window now starts at
50 ns, where successive 4 ns windows agree within 0.01% (387.6 to 387.7 mV), and the error at
tt went from 1.15% to 0.82%.
