* A 200 ns, 20 nA current pulse into OUTP at t=0: the symmetric cell's operating point is the
* balanced (metastable) state, and a frequency bench must not wait for numerical noise to leave
* it. The start-up bench (vco_startup.spice) has no kick.
IKICK 0 outp pulse(0 20n 0 1n 1n 200n 1)
