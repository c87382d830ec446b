# Buffer input coupling too small

The first cut of `tuned_buffer` biased a 48 um stage as a class A amplifier near 0.5 mA and took only a third of the core swing through a 13 fF coupling capacitor. The sweep reached 223 mV at the best code while drawing 0.95 mW, because the stage ran with its fundamental current well below its DC current.

We now run the stage in class AB. The replica diode sets a quiescent current of about 110 uA, and the coupling capacitor passes most of the core swing, so the gate swing sets the current. With a 7 um square coupling capacitor the sweep gave 363 mV from a 0.4 V sine through 500 ohm, but only 252 mV from the real `pierce_osc`, so the capacitor is now 9 um square (about 120 fF). With the real oscillator the sweep gives 435 mV at 0.74 mW at tt and 363 mV at slow_cold.
