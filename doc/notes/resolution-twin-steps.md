# Resolution taken from one side of a ladder size

`latos.measure.resolution` first grouped steps by their exact measured size. In a `decide` run at
tt the 1.5 mV step up measured 1.5005 mV and was right, while the step down measured 1.4987 mV and
was wrong, so the figure came out 1.5 mV although a step of that size had failed. Sizes within 5%
of each other now form one ladder size, which counts only when every step of it was decided right.
The tests hold both orders of such a pair.
