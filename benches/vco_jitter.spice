* vco period jitter (stretch row vco_jitter): transient noise sized from the kit's own device noise.
* At each control current of VCO_JIT_CURRENTS (the corner's I(f) for the f of spec/runs.csv
* vco_jit_f, read off this view's vco_sweep by flow/block_vco.py bench_args, so a point lands near
* its target f at every corner, not just at tt; the f that comes out is printed):
*  1. noise off: the transient with both noise sources at zero amplitude (same sample time, same
*     step), VCO_JIT_PERIODS_OFF periods of the lowest expected f: the numerical jitter floor, the
*     measured f and the timing plate's ramp (its mid-ramp voltage for step 2);
*  2. .noise: the VCO held in one state, plate A at its mid-ramp voltage through RHOLD (1 ohm) and
*     VHOLD, switch A off, the other side on; HSENSE reads VHOLD's current as a voltage (1 V/A), so
*     with ITEST (1 A ac into plate A) as the input, inoise_spectrum is the short-circuit noise
*     current into the timing plate in A/rtHz: every device of the cell with the kit's noise
*     models (the charging source and the ICTL mirror chain feeding it, the off switch, the on side
*     through C). The density injected is its mean weighted by the half-period integrator
*     |sinc(pi*f*T/2)|^2 over the integrator's main lobe, from the record's lowest frequency
*     f/VCO_JIT_PERIODS to 2*f (on the log grid the sum of S*w*f over that of w*f is the ratio of
*     the integrals). It is nearly white there, hence white sources: the flicker corner, near
*     1 kHz, lies at the band's low end, and the 1/f part the band takes in (the period's slow
*     wander over the record) is injected as white of the same weighted density (flow/block_vco.py
*     prints the density against the spectrum's white level over f/10..f);
*  3. noise on: INA and INB, across the charging sources (VDD to each plate), inject white current
*     noise of that one-sided density S: rms per sample sqrt(S/(2*TS)) (sampled noise, measured on
*     an integrating capacitor to hold to 2*rms^2*TS for both ngspice forms). TS is the transient's
*     max step, T_slow/VCO_JIT_STEPS_PER_PERIOD (about T/70 at tt): the noise is flat to far past
*     the half-period integrator's main lobe (2*f), all that a plate integrating its current on C
*     responds to (the held samples' sinc^2 is 0.3 % down at 2*f). Fixed seed (setseed before the
*     sources are set), VCO_JIT_PERIODS + 2 periods of the measured f.
* The sources (VCO_JIT_SOURCE): trrandom, Gaussian samples from the generator setseed seeds, for the
* figure; trnoise, ngspice's white transient noise, whose Gaussian pool ngspice 45 seeds from the
* process id whatever setseed says (two runs differ), as a printed cross-check.
* The differential output V(OUTP)-V(OUTN) of both transients goes to files; flow/block_vco.py takes
* the periods between its rising zero crossings from the VCO_JIT_FIRST-th on.
* Step and tolerance: with reltol 1e-4 (the other VCO benches) the floor was 3-4 ns at 300 steps per
* period, a quarter of the noise jitter; at reltol 1e-6 the step control tightens the regenerative
* edges only and the floor is 0.2 ns at 100 steps per period for the same cost (tt, 40 nA).
* The sources and the hold reach the plates by the DUT's own node names (xdut.<node>), which
* bench_args reads from the timing capacitor's instance in the netlist (schematic S1/S2, extracted
* plate nodes): ideal elements live in the bench, never in the cell.
*@default VCO_JIT_SOURCE=trrandom
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include vco_common.inc
.include vco_kick.inc
.include vco_jitter_@VCO_JIT_SOURCE@.inc
* the hold of step 2: 1 ohm while the .noise runs, 1e15 ohm in the transients (it then leaks a few
* fA at most, against an I1 of 20 nA and up); noisy=0: the hold adds no noise of its own
RHOLD xdut.@VCO_JIT_NODE_A@ hold 1e15 noisy=0
VHOLD hold 0 dc 0
HSENSE isense 0 VHOLD 1
ITEST 0 xdut.@VCO_JIT_NODE_A@ dc 0 ac 1
.control
set num_threads=1
option reltol=@VCO_JIT_RELTOL@
foreach ival @VCO_JIT_CURRENTS@
  alter ictl dc = $ival
  let fg = $ival * @VCO_F_PER_A_MIN@
  let tstep = 1/(fg*@VCO_JIT_STEPS_PER_PERIOD@)
  let tstop = (@VCO_JIT_FIRST@ + @VCO_JIT_PERIODS_OFF@ + 1)/fg
  set tstep = "$&tstep"
  * 1. noise off
  alter rhold = 1e15
  set amp = 0
  @CTL:vco_jitter_@VCO_JIT_SOURCE@.ctl@
  tran $tstep $&tstop 0 $tstep
  meas tran tra when v(outp)=v(outn) rise=@VCO_JIT_FIRST@
  meas tran trb when v(outp)=v(outn) rise=@VCO_JIT_PERIODS_OFF@
  meas tran pmax max v(xdut.@VCO_JIT_NODE_A@) from=tra to=trb
  meas tran pmin min v(xdut.@VCO_JIT_NODE_A@) from=tra to=trb
  let fest = (@VCO_JIT_PERIODS_OFF@ - @VCO_JIT_FIRST@)/(trb - tra)
  let vmid = (pmax + pmin)/2
  set fest = "$&fest"
  set vmid = "$&vmid"
  let vd = v(outp)-v(outn)
  wrdata jit_off_$ival vd
  * 2. .noise, plate A held at mid-ramp
  alter vhold dc = $vmid
  alter rhold = 1
  op
  let ih = i(vhold)
  set ihold = "$&ih"
  let f1 = $fest/@VCO_JIT_PERIODS@
  let f2 = 2*$fest
  noise v(isense) itest dec 20 $&f1 $&f2
  * noise makes two plots, the spectra and then the totals (current): back to the spectra
  setplot previous
  let fr = real(frequency)
  let x = pi*fr/(2*$fest)
  let w = (sin(x)/x)^2
  let s = inoise_spectrum^2
  let seff = mean(s*w*fr)/mean(w*fr)
  set seff = "$&seff"
  wrdata jit_noise_$ival s
  alter rhold = 1e15
  * 3. noise on; the seed before the sources are set (a source draws when it is set up)
  let na = sqrt($seff/(2*$tstep))
  set amp = "$&na"
  setseed @VCO_JIT_SEED@
  @CTL:vco_jitter_@VCO_JIT_SOURCE@.ctl@
  let tstop = (@VCO_JIT_FIRST@ + @VCO_JIT_PERIODS@ + 1)/$fest
  tran $tstep $&tstop 0 $tstep
  let vd = v(outp)-v(outn)
  wrdata jit_on_$ival vd
  echo "RESULT run=jitter source=@VCO_JIT_SOURCE@ i=$ival f_est=$fest vmid=$vmid i_hold=$ihold s_i=$seff na=$amp ts=$tstep seed=@VCO_JIT_SEED@ file_off=jit_off_$ival file_on=jit_on_$ival file_noise=jit_noise_$ival"
end
quit
.endc
.end
