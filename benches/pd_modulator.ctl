* Balanced-modulator spectrum by coherent single-bin DFTs of V(OUTP)-V(OUTN) over a window of
* whole periods of both tones: fm on V2, the carrier fc = 1/per on V1, with fc = 8*fm; window
* 1/fm..3/fm = 2 periods of fm, 16 of fc. meas avg integrates over the simulator's own time points,
* so no resampling is involved. Prints the amplitude (V peak) at m*fm for m = 1 (fm), then
* n*fc - fm, n*fc, n*fc + fm for n = 1..5 (m = 8n-1, 8n, 8n+1): the odd n carry the sidebands of
* A_n = sin(n*pi/2)/(n*pi/4), the even n none in a balanced cell (ref 000 eq. 9-34/9-35).
let fm_v = @MOD_FM@
let t1_v = 1/fm_v
let t2_v = 3/fm_v
set fm = "$&fm_v"
set t1 = "$&t1_v"
set t2 = "$&t2_v"
tran 10n $t2 0 20n
let vd = v(outp)-v(outn)
foreach m 1 7 8 9 15 16 17 23 24 25 31 32 33 39 40 41
  let fk = $m*$fm
  let vc = vd*cos(2*pi*fk*time)
  let vs = vd*sin(2*pi*fk*time)
  meas tran ac avg vc from=$t1 to=$t2
  meas tran as avg vs from=$t1 to=$t2
  let amp = 2*sqrt(ac*ac+as*as)
  echo "RESULT $tag f=$&fk amp=$&amp"
end
