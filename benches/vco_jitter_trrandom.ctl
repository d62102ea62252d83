* vco_jitter: both noise sources at rms $amp, a new sample every $tstep (trrandom type 2, mean 0)
alter @ina[trrandom] = [ 2 $tstep 0 $amp 0 ]
alter @inb[trrandom] = [ 2 $tstep 0 $amp 0 ]
