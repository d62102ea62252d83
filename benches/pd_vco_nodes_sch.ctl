* Headroom inside the PD over the phase point's window (schematic device and node names: schematic
* and fault netlists): the tail node (the mirror MT1's drain), the lower pair's drain-source
* (X1, X2 over TAIL) and the four quad devices' drain-source (OUTP/OUTN over X1/X2).
let hx1 = v(xdut.x1)-v(xdut.tail)
let hx2 = v(xdut.x2)-v(xdut.tail)
let hq3 = v(outp)-v(xdut.x1)
let hq4 = v(outn)-v(xdut.x1)
let hq5 = v(outp)-v(xdut.x2)
let hq6 = v(outn)-v(xdut.x2)
meas tran h_tail min v(xdut.tail) from=$&ta to=$&tb
meas tran h_x1 min hx1 from=$&ta to=$&tb
meas tran h_x2 min hx2 from=$&ta to=$&tb
meas tran h_q3 min hq3 from=$&ta to=$&tb
meas tran h_q4 min hq4 from=$&ta to=$&tb
meas tran h_q5 min hq5 from=$&ta to=$&tb
meas tran h_q6 min hq6 from=$&ta to=$&tb
meas tran x1_lo min v(xdut.x1) from=$&ta to=$&tb
meas tran x1_hi max v(xdut.x1) from=$&ta to=$&tb
echo "RESULT $tag nodes=1 phase=$ph tail_min=$&h_tail lower_x1=$&h_x1 lower_x2=$&h_x2 quad3=$&h_q3 quad4=$&h_q4 quad5=$&h_q5 quad6=$&h_q6 x1_lo=$&x1_lo x1_hi=$&x1_hi"
