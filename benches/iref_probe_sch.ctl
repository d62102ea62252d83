* One code's operating point, with the cell's internal nodes (the drop across R, the K pair's
* gate and drain, the start-up's KICK node; schematic and fault netlists: the
* extracted netlist names its nets after the layout, so iref_probe_pex.ctl leaves them out).
echo "RESULT run=codes seed=$seed code=$code ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) i_vdd=$&i(vdd) vr=$&v(xdut.s2) vn1=$&v(xdut.n1) vn2=$&v(xdut.n2) vkick=$&v(xdut.kick)"
