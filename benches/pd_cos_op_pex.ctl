* Operating point of the cos-law hand amplitude on the extracted netlist, whose devices are named
* otherwise: only the load drop (V2D = 0, V1D held at +a1); the lower pair's gm and the quad's n
* come from the schematic run of the same corner (flow/block_gilbert_pd.py measure_view).
alter @v2d[dc] = 0
alter @v1d[dc] = $a1
op
let i_tail = -i(vdd)
echo "RESULT $tag op=lower i_tail=$&i_tail v_outp=$&v(outp) v_outn=$&v(outn) vdd=$&v(vdd)"
alter @v1d[dc] = 0
