* vco_jitter's noise sources, ngspice trnoise (white, linearly interpolated between samples TS
* apart). ngspice 45 draws its Gaussians from a pool seeded by the process id at start-up, which
* setseed does not reseed: two runs with the same setseed differ (measured), so this form is a
* printed cross-check of the seeded trrandom form, not a fixed-seed figure. Across the charging
* sources: VDD to each timing plate; zero amplitude until the deck sets it (vco_jitter_trnoise.ctl).
INA vdd xdut.@VCO_JIT_NODE_A@ dc 0 trnoise(0 0 0 0)
INB vdd xdut.@VCO_JIT_NODE_B@ dc 0 trnoise(0 0 0 0)
