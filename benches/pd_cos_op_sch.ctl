* Operating points of the cos-law hand amplitude (schematic device names: schematic runs only).
* 1) V2D = 0 (balance), V1D held at +a1 (the square's state: MQ3 and MQ6 conduct): the lower
*    pair's gate transconductance and current per device, and the load drops (each load carries
*    half the tail: R = (2*VDD - V(OUTP) - V(OUTN))/I_tail, the mean of the two loads).
* 2) V2D = 0, V1D = 0 (the quad's crossing: each quad device carries a quarter of the tail): the
*    quad's gm/Id there, n_q = Id/(gm*UT), the slope of its steering function tanh(V1d/(2*n_q*UT)).
* The sources' DC values are what op sees; the transient waveforms stay as drawn.
alter @v2d[dc] = 0
alter @v1d[dc] = $a1
op
let i_tail = -i(vdd)
let gm1 = @n.xdut.xml1.nsg13_hv_nmos[gm]
let gm2 = @n.xdut.xml2.nsg13_hv_nmos[gm]
let id1 = @n.xdut.xml1.nsg13_hv_nmos[ids]
let id2 = @n.xdut.xml2.nsg13_hv_nmos[ids]
echo "RESULT $tag op=lower i_tail=$&i_tail v_outp=$&v(outp) v_outn=$&v(outn) vdd=$&v(vdd) gm1=$&gm1 gm2=$&gm2 id1=$&id1 id2=$&id2"
alter @v1d[dc] = 0
op
let i_tail = -i(vdd)
let gmq3 = @n.xdut.xmq3.nsg13_hv_nmos[gm]
let gmq4 = @n.xdut.xmq4.nsg13_hv_nmos[gm]
let idq3 = @n.xdut.xmq3.nsg13_hv_nmos[ids]
let idq4 = @n.xdut.xmq4.nsg13_hv_nmos[ids]
echo "RESULT $tag op=quad i_tail=$&i_tail gmq3=$&gmq3 gmq4=$&gmq4 idq3=$&idq3 idq4=$&idq4"
