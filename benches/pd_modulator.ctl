* Balanced-modulator spectrum by coherent single-bin DFTs of V(OUTP)-V(OUTN) over a window of
* whole periods of both tones: fc = 100 kHz carrier on V1, fm = 12.5 kHz on V2 (fc = 8 fm), window
* 80..240 us = 2 periods of fm, 16 of fc. meas avg integrates over the simulator's own time points,
* so no resampling is involved. Prints the amplitude (V peak) at fm, fc, fc-+fm, 3fc-fm, 3fc, 3fc+fm.
tran 10n 240u 0 20n
let vd = v(outp)-v(outn)
foreach fk 12.5e3 100e3 87.5e3 112.5e3 287.5e3 300e3 312.5e3
  let vc = vd*cos(2*pi*$fk*time)
  let vs = vd*sin(2*pi*$fk*time)
  meas tran ac avg vc from=80u to=240u
  meas tran as avg vs from=80u to=240u
  let amp = 2*sqrt(ac*ac+as*as)
  echo "RESULT $tag f=$fk amp=$&amp"
end
