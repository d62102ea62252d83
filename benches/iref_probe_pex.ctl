* One code's operating point at the pins only (the extracted netlist's internal nets carry layout names).
echo "RESULT run=codes seed=$seed code=$code ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) ivb=$&i(vvb) i_vdd=$&i(vdd)"
