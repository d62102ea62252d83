* The repeat point's internal waveforms (schematic node names), for the report's sizing of the terms
* that part the simulated f from the hand law: clamp swing at D1/D2, follower outputs, switch
* sources S1/S2 (the timing capacitor's plates).
wrdata wave.txt v(xdut.s1) v(xdut.s2) v(xdut.d1) v(xdut.d2) v(outp) v(outn)
echo "RESULT run=wave i=$ival file=wave.txt"
