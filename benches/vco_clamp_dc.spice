* The VCO's clamp device alone (its w and l from the cell netlist, VCO_CLAMP_W/L, by
* flow/bench_args.py), diode-connected with source and bulk on ground, forced with currents over
* the clamp's range: V against I gives n and I0 of its weak-inversion law
* V = n*UT*ln(I/I0), the hand analysis's dV (flow/block_vco.py). One DC sweep per corner.
.lib cornerMOShv.lib @MOS@
.temp @TEMP@
XM d d 0 0 sg13_hv_nmos w=@VCO_CLAMP_W@ l=@VCO_CLAMP_L@ ng=1 m=1
ID 0 d dc 1n
.control
set num_threads=1
foreach ival 5e-9 1e-8 2e-8 4e-8 8e-8 1.6e-7 3.2e-7
  alter id dc = $ival
  op
  echo "RESULT run=clamp i=$ival v=$&v(d)"
end
quit
.endc
.end
