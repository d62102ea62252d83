* vco_jitter's noise sources, ngspice trrandom type 2: Gaussian samples held for TS, drawn from the
* generator that setseed seeds (reproducible run to run). Across the charging sources: VDD to each
* timing plate. Zero amplitude until the deck sets it (alter, vco_jitter_trrandom.ctl).
INA vdd xdut.@VCO_JIT_NODE_A@ dc 0 trrandom(2 1 0 0 0)
INB vdd xdut.@VCO_JIT_NODE_B@ dc 0 trrandom(2 1 0 0 0)
