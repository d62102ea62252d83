* Capacitances at node X1 in switch state B (ML1 on, MQ4 steering it; pd_states.ctl leaves
* that operating point), for the hand estimate of the lower pair's edge charge (flow/measure.py):
* ML1's gate-drain overlap couples the V2 step into X1; every capacitance at X1 is discharged by
* the swing of X1 between the switch states. Schematic device names: schematic runs only.
let q = @n.xdut.xml1.nsg13_hv_nmos[cjd]
echo "RESULT $tag cap=xml1.cjd value=$&q"
let q = @n.xdut.xml1.nsg13_hv_nmos[cgdol]
echo "RESULT $tag cap=xml1.cgdol value=$&q"
let q = @n.xdut.xml1.nsg13_hv_nmos[cdd]
echo "RESULT $tag cap=xml1.cdd value=$&q"
let q = @n.xdut.xml1.nsg13_hv_nmos[cjs]
echo "RESULT $tag cap=xml1.cjs value=$&q"
let q = @n.xdut.xml1.nsg13_hv_nmos[cgsol]
echo "RESULT $tag cap=xml1.cgsol value=$&q"
let q = @n.xdut.xml1.nsg13_hv_nmos[css]
echo "RESULT $tag cap=xml1.css value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[cjd]
echo "RESULT $tag cap=xmq3.cjd value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[cgdol]
echo "RESULT $tag cap=xmq3.cgdol value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[cdd]
echo "RESULT $tag cap=xmq3.cdd value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[cjs]
echo "RESULT $tag cap=xmq3.cjs value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[cgsol]
echo "RESULT $tag cap=xmq3.cgsol value=$&q"
let q = @n.xdut.xmq3.nsg13_hv_nmos[css]
echo "RESULT $tag cap=xmq3.css value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[cjd]
echo "RESULT $tag cap=xmq4.cjd value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[cgdol]
echo "RESULT $tag cap=xmq4.cgdol value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[cdd]
echo "RESULT $tag cap=xmq4.cdd value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[cjs]
echo "RESULT $tag cap=xmq4.cjs value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[cgsol]
echo "RESULT $tag cap=xmq4.cgsol value=$&q"
let q = @n.xdut.xmq4.nsg13_hv_nmos[css]
echo "RESULT $tag cap=xmq4.css value=$&q"
* X1 conducts, X2 is the node left floating up by its off device: their difference is the swing
let vx_on = v(xdut.x1)
let vx_off = v(xdut.x2)
echo "RESULT $tag vx_on=$&vx_on vx_off=$&vx_off"
