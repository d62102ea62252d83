* vco_jitter: both noise sources at rms $amp per sample, samples $tstep apart (trnoise, white only)
alter @ina[trnoise] = [ $amp $tstep 0 0 ]
alter @inb[trnoise] = [ $amp $tstep 0 0 ]
