# SR latch hysteresis in the StrongARM

The first SR latch was two NAND gates fed straight from the StrongARM outputs. A NAND's input capacitance depends on the state of the latch (the gate about to switch adds its Miller charge), so the output that had to fall to change the decision was loaded more than the other. With no mismatch at all, the comparator kept its previous decision up to about 2 mV of input. Each output now drives an inverter of its own, which loads both sides alike in every state, and a NOR latch follows.
